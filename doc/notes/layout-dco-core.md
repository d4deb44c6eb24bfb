# DCO core layout

The core is drawn by layout/dco_core.tcl, which `make layout` runs in Magic. The pair is mirrored about the vertical centre line. Each side holds, from the top down, the TopMetal2 collector strap (CP, CN), the HBT, C1 and one half of C2, with the de-Q resistor and its LP or LN terminal at the bottom edge. The base resistor and the base capacitor sit on the outer side next to the HBT, and VB runs across the top in Metal1 under the collector straps. The base capacitor plates join in a Metal5 ground ring round the lower half, which carries the VSS label and two substrate ties.

- The collector strip of each HBT is stacked from Metal1 to TopMetal2 over its whole 14.75 um length. TopMetal1 then runs down into the C1 top plate in two 7.2 um legs on either side of the emitter strap, and TopMetal2 carries the port.
- The emitter strip is stacked to Metal5, which runs straight down into the C1 bottom plate. The C2 half below shares that bottom plate.
- C2 is two halves of opposite orientation. Each top plate crosses the centre gap in TopMetal1 to a Metal5 pad on the far bottom plate, and the two straps are at different heights, so nothing crosses.
- The sizes are Tcl variables at the top of the script, and the wiring follows them, so a new de-Q or base resistor is a one-line change and a rerun.

## Devices

The HBTs and the four rppd resistors come from the kit's KLayout PCells, which the script runs through `klayout -b -r` and reads with `gds readonly true`. The kit's library cell in sg13g2_pr.gds is Nx = 1 only, and eight Nx = 1 devices do not equal one Nx = 8 device in the model (the base-collector and substrate capacitances scale with Nx to a power below one). Magic's own rppd generator leaves out EXTBlock, so its resistors were not extracted as devices. The MIMs come from `sg13g2::cap_cmim` with its 30 um limit lifted, because C1 is 31.6 um square, and the kit's KLayout deck accepts it.

The schematic now holds C2 as two halves of 24.11 um square (XC2A with its top plate on EP, XC2B on EN), the area of the former 34.1 um capacitor. Their larger perimeter adds about 11 fF (0.6 %) to C2.

| Device | Schematic | Extracted |
|---|---|---|
| npn13G2, Nx = 8 | 2 | 2 |
| cap_cmim | 6 | 6 |
| rppd | 4 | 4 |
| MOS | 0 | 0 |

## Sign-off

`signoff run signoff/dco_core.toml` gives DRC 0 in the kit's KLayout deck and an LVS match. The only rule that needed a change was M5.f: Metal5 wider than 5 um must keep 0.6 um from other Metal5 over a 10 um run. The collector Metal5 was first drawn 0.25 um from the emitter strap and now starts 0.6 um from it. The area is 11,314 um2 (132 um by 85.7 um).

The run ends SIGNOFF FAIL, on the amplitude row alone, which the design misses at slow with the schematic core too.

| Corner | Core | Band 31 | Band 16 | Band 0 | fullscale_amplitude |
|---|---|---|---|---|---|
| typ | schematic | 0.944 V | 1.191 V | 1.394 V | 0.944 V |
| typ | extracted | 0.922 V | 1.173 V | 1.383 V | 0.922 V |
| slow | schematic | 0.463 V | 0.758 V | 1.127 V | 0.463 V |
| slow | extracted | 0.431 V | 0.730 V | 1.104 V | 0.431 V |
| fast | schematic | 1.250 V | 1.404 V | 1.556 V | 1.250 V |
| fast | extracted | 1.232 V | 1.395 V | 1.549 V | 1.232 V |

The figures come from the dco_core testbench (benches/dco_core.sp) at bias code 15 with the fine bank at code 64, run by `signoff run signoff/dco_core.toml` for the extracted core and by `signoff sim ... --schematic` for the schematic. The testbench takes the tank from spice/dco.sp, so until its emitter estimate is cut, the extracted core carries the emitter plate loads twice. A band number is the coarse code on the control lines, where a high line turns its units on, so band 31 is the lowest and band 0 the highest. The lowest band at slow misses the row with either core, so the row can only pass after a redesign of the core or its bias.

## Tank loads

Magic's extraction (parasitics "c") gives these wiring capacitances on the tank nodes. Both sides agree within 0.1 fF.

| Between | Capacitance |
|---|---|
| CP and VSS | 12.0 fF |
| CP and EP (parallel to C1) | 12.5 fF |
| CP and EN | 1.8 fF |
| CP and the base (BP) | 1.9 fF |
| CP and VB | 1.1 fF |
| EP and VSS | 24.4 fF |
| EP and EN | 7.2 fF |
| EP and the base (BP) | 1.5 fF |

The core now carries the plate loads that the tank wire-load estimate in spice/dco.sp holds on the emitters. The C1 and C2 bottom plates and the emitter straps inside the core extract as 24.4 fF to VSS on each emitter, against the 17 fF of plates in the estimate. Once the core's layout key is in the top-level configuration, Cw_ep and Cw_en should drop from 22 fF to 6 fF (the 120 um emitter run outside the core, rounded up as before). Cw_ee and the collector loads (Cw_cp, Cw_cn, Cw_cc) stay, because the collector runs to the coil and along the coarse bank are outside the core. The 12.0 fF on each collector and the 12.5 fF across C1 are new loads that the estimate did not hold.

Wire resistance is not extracted. The narrowest part of each tank path is the PCell's own collector strip (Metal1, 0.44 um by 14.75 um) and the single row of Via1 cuts along it. Every other part of the collector and emitter path is at least 1.5 um wide, with full via arrays over the strip length.

## Frequency

The dco_tune testbench was run with the extracted core in place of the schematic, from a scratch copy of the top-level configuration with the core's layout key and a scratch copy of spice/dco.sp with Cw_ep and Cw_en at 6 fF. The schematic figures come from the same tree with the real configuration (`signoff sim signoff/tidra.toml dco_tune --corner CORNER -j 1`), one corner at a time.

| Figure | typ, schematic | typ, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| f_low | 4.4174 GHz | 4.3846 GHz | 4.1930 GHz | 4.1648 GHz | 4.6667 GHz | 4.6297 GHz |
| f_high | 5.1585 GHz | 5.1072 GHz | 4.9222 GHz | 4.8771 GHz | 5.4034 GHz | 5.3446 GHz |
| Least band overlap | 25.70 % | 24.91 % | 22.19 % | 22.29 % | 31.30 % | 30.77 % |
| Largest fine step | 261.5 kHz | 263.4 kHz | 280.8 kHz | 280.6 kHz | 245.9 kHz | 245.9 kHz |
| Least fine step | 232.6 kHz | 233.0 kHz | 258.7 kHz | 259.8 kHz | 206.0 kHz | 206.0 kHz |
| Code memory | 0.58 % | 0.58 % | 3.19 % | 3.72 % | 0 % | 0.61 % |

The drawn core lowers the bottom of the range by 0.7 to 0.8 % and the top by 0.9 to 1.1 %, while the least overlap moves by at most 0.8 points and the fine steps by at most 2 kHz. At slow the top of the range falls below the specification's 4.896 GHz, and at fast the bottom now meets the project's 4.633 GHz margin by 3 MHz. The tank must be retuned for the drawn core before its layout key goes into the top-level configuration.

## Headroom at slow and cold

At ss, 1.14 V and -40 C, full scale, the dco_core testbench on the schematic core (`signoff sim signoff/dco_core.toml dco_core --corner slow --at temp=-40 --schematic`) gives VB at 0.996 V, so VDD - VB is 0.144 V. That meets the 0.1 V that the design review asks for, so the sizes were drawn as they were. The amplitude there is 0.230, 0.401 and 0.640 V in bands 31, 16 and 0.

## Simulation cost

One band of the dco_core testbench at typ (40 ns, 10,027 time points in every case) was run by hand from the signoff run folders, once with each core. The machine was shared with other runs, and two pairs of runs differed by more than the two cores did.

| Run | Schematic core | Extracted core |
|---|---|---|
| First pair, before the last layout change | 2.45 ms a step | 2.72 ms a step |
| Second pair, back to back | 3.04 ms a step | 3.01 ms a step |

The extracted core adds 42 wiring capacitors and no devices, so its cost a step is that of the schematic within the scatter of these runs.

## Failures met while drawing

- The testbench first stopped at exactly 40 ns and failed on its last point with a timestep too small in the core HBT. The stop time is now 40.0037 ns.
- `load dco_core` read the previous run's file and then refused to place devices on their own copies. The script deletes the old file first.
- Magic's rppd extracted as no device (no EXTBlock). The resistors now come from the KLayout PCell.
- The first clean drawing had 19.1 fF from each collector to its emitter. The collector Metal3 and Metal4 sat 0.25 um from the emitter strip, and TopMetal1 covered the emitter strap. With those layers 0.6 um away and TopMetal1 in two legs beside the strap, the coupling is 12.5 fF, and the collector load to VSS rose from 11.6 to 12.0 fF.
