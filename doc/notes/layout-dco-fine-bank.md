# DCO fine bank layout

The fine bank is drawn by layout/dco_fine_bank.tcl, which `make layout` runs in Magic. It is one long row, 457 um by 11.5 um, with the cells in code order from BIN0 at the left to THERM6 at the right. Every cell holds its MIM units in two rows (EP units above, EN units below) and its four MOS at its right end.

- One MIM unit (`dco_fine_unit`, 1.28 um square on a 2.48 um Metal5 plate) is drawn by `sg13g2::cap_cmim_draw` and placed 254 times. The units of a cell sit at a 3.2 um pitch, and the cells are 4.5 um further apart.
- EP and EN are TopMetal1 strips, 1.64 um wide, over the whole row, and they form the top plates' connection. Each unit drops from its plate to its cell's Metal4 bus (one for AP, one for AN) through a single Via4.
- The switch, pull-down and keepers are kit PCells of one finger each, turned so that their width runs along the bank. One Metal2 strap for each plate joins the device rows just left of the gate contacts and goes up to the Metal4 bus.
- The gate line of each cell is a Metal2 strip that ends at the lower edge of the cell, where it carries the port label. VKP and VKN are ntap strips in their own NWells, one under each keeper row. VSS is a ptap strip between the NMOS rows, tied to a Metal5 bar that runs between the two plate rows.
- Each cell has a Metal5 trim tab on both plates, 4.0 um long, under the emitter strips (see below).
- The sizes are Tcl variables at the top of the script. The unit pitch follows the unit size, so a new unit size is a one-line change and a rerun.

## Ports

| Port | Layer | Place |
|---|---|---|
| EP, EN | TopMetal1 | left end of the emitter strips |
| VKP, VKN, VSS | Metal1 | left end of the rails |
| THERM6 to THERM0, BIN3 to BIN0 | Metal2 | lower edge, at the right end of each cell |

## Devices

Magic extracts each finger of a multi-finger PCell as a device of its own, so a cell of 16 units drawn with 16 switch fingers would give 16 switches. Every MOS is therefore drawn as one finger as wide as the cell's units together (16 um for the switch of a thermometer cell, 2.4 um for its pull-down and keepers), with the lengths unchanged. The schematic now writes each MOS the same way (`w={units*1u}`, `ng=1`, no `m`) with the drawing's junction areas. In `signoff sim signoff/dco_fine_bank.toml fine_bank --schematic` at typ the figures of the schematic did not move with this change.

Magic writes no Vmim for the generator's 1.28 um unit, because the cut needs 0.36 um of contact round it and the generator draws the contact 0.2 um inside the MIM edge. The script widens the contact to 0.02 um inside the edge, and the kit's deck then finds one Vmim in each unit.

| Device | Schematic | Extracted |
|---|---|---|
| MOS | 44 | 44 |
| cap_cmim | 22 (254 units through m) | 254 |
| npn13G2 | 0 | 0 |
| Resistor | 0 | 0 |

## Sign-off

`signoff run signoff/dco_fine_bank.toml` ends SIGNOFF PASS: DRC 0 in the kit's KLayout deck, LVS match and the step spread row at every corner. The extraction holds 249 wire capacitors, 349 fF in all.

| Load | Extracted |
|---|---|
| EP to VSS and the rails | 23.6 fF |
| EN to VSS and the rails | 23.5 fF |
| EP to EN | 15.1 fF |
| EP to its plates, in parallel with the MIMs | 32.9 fF |
| AP of a thermometer cell | 16.1 fF |
| AN of a thermometer cell | 14.5 fF |
| AP, AN of BIN0 | 2.33 fF, 1.92 fF |

The fine_bank testbench reads the differential capacitance at 4.8 GHz between EP and EN, biased at 0.12 V, for every code, and `python3 -m tidra.bank` takes the step spread from it. Figures from the extracted layout come from the `signoff run` above and those of the schematic from `signoff sim ... --schematic`.

| Corner | Netlist | Step spread | Mean step | Code 0 | Code 127 |
|---|---|---|---|---|---|
| typ | extracted | 3.66 % | 0.788 fF | 112.1 fF | 212.2 fF |
| typ | schematic | 0.79 % | 0.810 fF | 65.9 fF | 168.9 fF |
| slow | extracted | 5.85 % | 0.883 fF | 115.4 fF | 227.6 fF |
| slow | schematic | 0.89 % | 0.914 fF | 68.2 fF | 184.3 fF |
| fast | extracted | 3.61 % | 0.692 fF | 108.8 fF | 196.7 fF |
| fast | schematic | 0.52 % | 0.705 fF | 63.7 fF | 153.3 fF |

The drawing adds 43 to 46 fF at every code, mostly on the emitter strips, and takes 2 to 3 % off the mean step.

With the fine-unit fault applied to both the schematic and the script (1.81 um units, so a 3.73 um pitch), the drawing stays DRC-clean and matches its schematic, and the mean step at typ is 1.86 fF.

## What failed

The first drawings missed the spread row at typ (the spread of each is given in brackets, from the fine_bank testbench on its extracted layout), in each case at the carries into the thermometer cells (code 15 to 16 and every 16 codes after it).

- Plates of a cell were first one Metal5 sheet over the whole device area, with the cells 0.6 um apart. The AP and AN sheets of a cell coupled by 9 fF across their gap, and neighbouring cells coupled too, so a cell's step depended on its neighbours' codes (42 %).
- With one plate a unit and a grounded Metal5 shield between every two units, the neighbours no longer mattered, but the shields took a quarter off the mean step, which the band overlap cannot afford (22.5 %).
- Without shields, and the cells at the unit pitch, the mean step was back within 4 % of the schematic. What was left is a load that every cell carries once, whatever its units: its straps, its gate line near the plate rows, the ends of its rows and buses, and the plates that face the next cell. At 1.0 fF on AP and 0.8 fF on AN it took about 0.05 fF off every cell's step (32.7 %). Moving the cells 2 um further apart removed most of the coupling between cells but not the fixed load (24.1 %).

The fix is the trim tab. A Metal5 tab on each plate, under the emitter strip, adds plate-to-emitter capacitance, which adds to the cell's step by a fixed amount. With 1.2 um tabs the spread was 19.4 %. For 4.0 um tabs the cells are now 4.5 um further apart, and the spread was 8.0 %, at the last cell, whose tabs passed the end of the emitter strips. The strips now run on beyond them, which gives 3.7 % at typ.

## Effect on the DCO

The dco_tune testbench was run with this extracted bank through `signoff sim` and a copy of signoff/tidra.toml that gives dco_fine_bank its layout key. The tank wire-load estimate in spice/dco.sp was cut for these runs by the emitter wire part, which the bank now carries with its own emitter strips: 6 fF from each of Cw_ep and Cw_en (120 um at 42 aF/um, plus a quarter) and the whole of Cw_ee. The rest of Cw_ep and Cw_en is the C1 and C2 bottom plates, which belong to the core. The same copy was also run at typ with `--schematic`, so that the bank's own share shows apart from the cut estimate.

| Figure | CI run of de24b60, schematic | Cut estimate, schematic bank | Cut estimate, extracted bank |
|---|---|---|---|
| f_low_ghz | 4.418 | 4.419 | 4.409 |
| f_high_ghz | 5.161 | 5.161 | 5.141 |
| overlap_pct | 26.43 | 25.95 | 20.71 |
| fine_step_khz | 267.5 | 264.5 | 258.5 |
| fine_step_min_khz | 249.9 | 235.6 | 233.0 |
| code_memory_pct | 0.567 | 0.575 | 0.614 |

At slow the extracted bank gives 4.186 to 4.909 GHz, a largest fine step of 284.9 kHz and a band overlap of 17.14 %, against 4.194 to 4.924 GHz, 285 kHz and 23.1 % in the CI run of de24b60. The overlap then misses its limit of 20 %. At fast it gives 4.657 to 5.375 GHz, 238.0 kHz and 27.54 %, against 4.668 to 5.408 GHz, 252 kHz and 32.2 %.

The bank takes 5.2 points of overlap at typ. Its own step is 2.7 % smaller than in the schematic, and the drawing adds about 45 fF across the emitters at every code (the strips' 15 fF across and 24 fF to ground on each side, and the tabs), which lowers the leverage of the whole fine bank on the tank by a few percent more. We take these two together to explain the loss. They were not separated by a run.
