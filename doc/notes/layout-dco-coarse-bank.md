# DCO coarse bank layout

The coarse bank is drawn by layout/dco_coarse_bank.tcl, which `make layout` runs in Magic. The bank runs along y, with the five cells stacked from COARSE0 at the bottom to COARSE4 at the top, and it is mirrored about its vertical centre line. Each side holds, from the outside in, the TopMetal1 collector strap (CP, CN), one column of MIM units, the keeper in its n-well with the well tap, and, on the CP side only, the pull-down and the ground tap. The switches sit on the centre line. The bank is 28.9 um wide and 147.7 um long (4,266 um2).

- One MIM unit (`sg13g2::cap_cmim_draw`, 3.5 um square) is drawn once and placed 62 times at a 4.2 um pitch. The Metal5 plates of a cell's units merge into one bottom plate.
- Each cell has a TopMetal1 sheet over its top plates that spans exactly its unit pitches and joins the strap.
- Every unit has its own AP riser and AN riser in Metal4, from a tab on its plate to the switch. The AP risers are 3 um apart along the switch, and each AN riser lies midway between two of them. A cell's plate wiring therefore grows with its units.
- The gate line of each cell runs across the bank in Metal3 and carries the COARSEk label. VSS is labelled on the ground tap.
- The well taps reach the collector straps only beyond the two ends of the bank, through a TopMetal1 finger and a via stack at each end. Inside the bank each keeper source meets its well tap through a short Metal4 riser.
- A grounded Metal5 line, 0.2 um wide, runs across the bank in the middle of every 2 um gap between cells and beyond both end cells.

The sizes sit at the top of the script, and the wiring follows them.

## Devices

Magic extracts each finger of a multi-finger PCell as a device of its own, and a four-finger test device came out as four MOS. We therefore draw the pull-down and both keepers as one finger of the cell's whole width (0.3 um and 0.15 um a unit), and the switch as two fingers of 3 um a unit, the fewest that fit along a cell. Every junction area then grows with the units, which a multi-finger device of two fingers a unit would not give. The switch's Metal1 strips are cut back to the 0.16 um contact width. The schematic is unchanged, because LVS compares W times m and L.

| Device | Schematic | Extracted |
|---|---|---|
| MOS | 20 (124 with m) | 25 |
| cap_cmim | 10 (62 with m) | 62 |
| HBT | 0 | 0 |
| Resistor | 0 | 0 |

The five extra MOS are the second switch fingers. Two rules needed more than the PCell gives. A one-finger PCell 0.3 um wide or less failed M1.b, V1.b and M2.b, since its gate contact sits too close to the S/D contacts, so the script moves the poly contact 0.18 um further out (`gate_to_polycont 0.40`). The gate pad and the short strips of those devices were then under the Metal2 and Metal1 minimum areas, and the script lengthens both.

## Sign-off

`signoff run signoff/dco_coarse_bank.toml` ends SIGNOFF PASS, with DRC 0 in the kit's KLayout deck, an LVS match (30 merged devices and 8 ports) and the step-spread row at every corner. The layout fault (tests/faults/layout_coarse_switch_via.patch, a missing Via1 on every switch's middle strip) is caught by LVS.

The `coarse_bank` bench reads the differential capacitance at 4.8 GHz code by code, with the collectors biased at 0.9 V through the coil. Figures from `signoff sim signoff/dco_coarse_bank.toml coarse_bank --corner X`, with `--schematic` for the schematic columns.

| Corner | Step spread, extracted | Step spread, schematic | Mean step, extracted | Mean step, schematic | Code 0, extracted | Code 31, extracted |
|---|---|---|---|---|---|---|
| typ | 0.90 % | 0.010 % | 7.30 fF | 7.62 fF | 89.3 fF | 315.7 fF |
| slow | 0.69 % | 0.009 % | 8.13 fF | 8.46 fF | 91.9 fF | 343.9 fF |
| fast | 0.93 % | 0.011 % | 6.47 fF | 6.75 fF | 86.8 fF | 287.2 fF |

The extracted columns are from `signoff run signoff/dco_coarse_bank.toml` on the drawing described here. The worst step falls at a different code at each corner (11 at typ, 15 at slow, 27 at fast). At typ the schematic gives 59.2 fF at code 0 and 295.4 fF at code 31.

## Collector wiring

Magic's extraction (parasitics "c") puts the following on the collectors. The plate coupling grows with the units and is part of each cell's switched capacitance.

| Net | To ground | To the plates | To the gate lines | To the other collector |
|---|---|---|---|---|
| CP | 20.0 fF | 20.2 fF | 1.4 fF | 0 |
| CN | 18.6 fF | 22.0 fF | 1.4 fF | 0 |

We found the share of each part by leaving it out of a scratch copy of the drawing and extracting again. About 12 fF a side is the strap and the sheets, and about 7 fF is the well, its tap, the keeper sources and the ties at the ends. The tap's Metal1 lies over the well, which is the collector's own node, so it adds only about 0.5 fF. The tank wire-load estimate in spice/dco.sp counts 80 um of collector along the bank, about 5.4 fF from each collector to the substrate and 4.9 fF across. The drawn bank carries that share itself, and the straps are 26 um apart, so nothing of the estimate's coupling across remains in the bank.

## What the extraction moved

The binary weights in the schematic are exact, because a cell is its units with the kit's m. In the drawing every capacitance that is fixed for each cell, instead of growing with the units, adds the same amount e to every cell's weight. The step from 15 to 16 then moves by about 3e, and e must stay below about 0.1 fF for the 5 % row.

- A TopMetal1 finger from the strap to the well tap in every cell added a fixed 0.3 to 0.5 fF from each collector to that cell's plates. The first drawing gave a step spread of 18.4 % at typ. The taps are now tied only at the ends of the bank (6.7 %).
- The plates of neighbouring cells coupled by 0.25 fF. That load counted only while the neighbour was on, so the steps depended on the code. The grounded Metal5 line between cells removes it, and its width and the gap balance the fixed collector coupling that remains. A 0.4 um line in a 1.2 um gap overloaded the plates (6.9 %).
- The PCell's Metal2 along the switch strips coupled the two plates of an off cell by 2.1 fF a unit, which was most of the off capacitance. With Metal1 strips, a via stack only at each riser and the columns moved closer to the switch, the coupling is 1.1 fF a unit, code 0 fell from 112.5 fF to 96.1 fF and the mean step rose from 6.59 fF to 7.12 fF at typ.

The off capacitance is still 30 fF above the schematic's at code 0 (typ), from the plate coupling in the switch, the plates' load to ground and the collectors' load to ground, so the mean step is 4 % below the schematic's.

## DCO tuning with the drawn bank

These runs used the drawing from before the off-state changes below (code 0 at 96.1 fF at typ) and have not been repeated since. We ran `dco_tune` at each corner with the extracted bank in place of its schematic and every other block from its schematic. The runs used a copy of the project configuration with the bank's layout key, and a copy of the DCO netlist whose tank wire load had the bank's share taken out (collector to substrate 10 fF to 4.6 fF on each side, across 8 fF to 3.1 fF). The schematic figures are from the CI run of de24b60, and the drawn ones from the extracted bank.

| Figure | typ, schematic | typ, drawn | slow, schematic | slow, drawn | fast, schematic | fast, drawn |
|---|---|---|---|---|---|---|
| f_low | 4.418 GHz | 4.384 GHz | 4.194 GHz | 4.164 GHz | 4.668 GHz | 4.629 GHz |
| f_high | 5.161 GHz | 5.050 GHz | 4.924 GHz | 4.823 GHz | 5.408 GHz | 5.286 GHz |
| band_overlap | 26.43 % | 28.60 % | 23.12 % | 27.47 % | 32.24 % | 35.78 % |
| fine_step | 267.5 kHz | 260.9 kHz | 285.3 kHz | 280.5 kHz | 251.6 kHz | 248.0 kHz |
| fine_monotonic | 249.9 kHz | 230.7 kHz | 263.1 kHz | 259.9 kHz | 240.5 kHz | 208.0 kHz |
| code_memory | 0.567 % | 0.577 % | 3.675 % | 3.204 % | 2.402 % | 0.612 % |

The top of the range falls by 100 to 122 MHz and the bottom by 30 to 39 MHz, because the bank's off capacitance grew more than its on capacitance. The band overlap grows because each coarse step is 7 % smaller. At typ and fast every row holds, and at fast `range_low_margin` (at most 4.633 GHz) is now met. At slow the drawn bank misses `range_high` (at least 4.896 GHz) by 73 MHz, which the schematic meets, and `range_high_margin` (at least 4.970 GHz) by 147 MHz, which the schematic already misses by 46 MHz.

About 26 fF of the 37 fF added at code 0 is the plates' off-state load (the coupling across each switch and the plates' capacitance to ground), about 8 fF is collector wiring that spice/dco.sp already counts, and about 3 fF is collector wiring beyond that share. The section below takes 6.8 fF off at typ.

## Off-state capacitance

The fixed capacitance of the off cells on the collectors narrows the DCO's tuning range, so we cut it while keeping the step-spread row. Each try was drawn in a scratch copy of the script and measured with `signoff sim signoff/dco_coarse_bank.toml coarse_bank --corner typ` on the extracted bank, pointed at the scratch drawing. The changes we kept are:

- The switch's Metal1 strips are cut back to the contact width (0.16 um), which widens the gap between the AP and AN strips from 0.25 um to 0.35 um. In COARSE4 the coupling across the off switch fell from 17.6 fF to 13.4 fF.
- The strap is 1.64 um wide and ends at the plate column, and the sheets start at its outer edge. About 1.7 fF of TopMetal1 over bare substrate came off each collector.
- The AN riser of each unit runs midway between two AP risers instead of 0.7 um below its own, and the keeper supply track sits 0.8 um lower to make room. The coupling across the COARSE4 switch fell to 12.2 fF, and the step spread fell below 1 %.
- The Metal1 pads under the via stacks on the switch strips are 0.22 um wide instead of 0.3 um. The coupling across the COARSE4 switch is now 11.9 fF.

Each try starts from the kept rows above it. Figures are from the extracted bank at typ.

| Try | Code 0 | Mean step | Step spread | Kept |
|---|---|---|---|---|
| Drawing before these changes | 96.1 fF | 7.12 fF | 2.35 % | |
| Switch strips cut to the contact width | 91.7 fF | 7.26 fF | 2.86 % | yes |
| Strap 1.7 um wide, sheets still from the outer edge | 91.7 fF | 7.25 fF | 3.75 % | no |
| Tap Metal1 left out, to measure its share | 91.5 fF | 7.25 fF | 2.83 % | no |
| TopMetal2 strap over the sheets, sheets over the MIM only | 93.0 fF | 7.19 fF | 3.95 % | no |
| Strap 1.64 um wide against the plates, sheets from its outer edge | 90.9 fF | 7.24 fF | 2.30 % | yes |
| Tap diffusion 0.3 um wide instead of 0.6 um | 91.4 fF | 7.24 fF | 2.30 % | no |
| AN riser midway between AP risers | 89.6 fF | 7.29 fF | 0.88 % | yes |
| Ground tap 0.25 um farther from the switch | 89.6 fF | 7.29 fF | 0.90 % | no |
| Pull-down and ground tap under the CP plates, switch 2.7 um inward | 90.8 fF | 7.30 fF | 0.97 % | no |
| The same, switch 1.7 um inward | 89.6 fF | 7.30 fF | 0.96 % | no |
| The same, switch 1.0 um inward | 89.4 fF | 7.30 fF | 0.92 % | no |
| N-well 0.4 um narrower | 89.8 fF | 7.28 fF | 0.71 % | no |
| Metal4 risers 0.2 um wide instead of 0.3 um | 89.5 fF | 7.29 fF | 0.79 % | no |
| Metal1 pads on the switch strips 0.22 um wide | 89.3 fF | 7.30 fF | 0.90 % | yes |
| Shields kept off the wells, with substrate ties of their own | 89.1 fF | 7.30 fF | 0.87 % | no |
| Strap over the plates' outer margin, sheets from the plate edge | 88.6 fF | 7.26 fF | 1.24 % | no |

The rejected tries, in short:

- The TopMetal2 strap added 2.8 fF a side more load to ground than the TopMetal1 it replaced, although the sheets lie below it.
- With the pull-down under the plates, the plates' load to ground fell (AP of COARSE4 from 14.3 fF to 10.5 fF), but a switch 2.7 um inward sat 0.5 um from the CN well and the coupling from CN to the AP plates tripled. Farther out the gain was 0.2 fF, which does not pay for moving three columns.
- A narrower n-well moves part of each riser's load from the well, which is the collector, to the substrate.
- The risers carry each unit's current, so 0.13 fF does not pay for half as much again of riser resistance.
- Shields kept off the wells gave 0.17 fF for twelve extra substrate ties.
- The strap over the plates' outer margin took 0.7 fF off code 0 but 2.0 fF off code 31, so the span between them shrank.

The drawing before these changes gave the following, from `signoff run signoff/dco_coarse_bank.toml`. The figures for the present drawing are in the sign-off table above.

| Corner | Step spread | Mean step | Code 0 | Code 31 |
|---|---|---|---|---|
| typ | 2.35 % | 7.12 fF | 96.1 fF | 316.7 fF |
| slow | 2.83 % | 7.93 fF | 98.9 fF | 344.8 fF |
| fast | 2.28 % | 6.29 fF | 93.3 fF | 288.2 fF |

Code 0 fell by 6.8 fF at typ, 7.0 fF at slow and 6.5 fF at fast, and the mean step rose by 2.5 to 2.9 %. What remains above the schematic is mostly fixed by the kit's rules. The switch strips are as far apart as the PCell's contacts allow without larger junctions, the plates' Metal5 already has the minimum 0.6 um enclosure of the MIM, and the strap's outer edge runs the whole length of the bank.

Magic's rules for this kit carry no capacitance between the n-well and the substrate. Each keeper well is tied to its collector and covers about 460 um2, so the collectors carry a junction capacitance that none of the extracted figures here include.
