# DCO coarse bank layout

The coarse bank is drawn by layout/dco_coarse_bank.tcl, which `make layout` runs in Magic. The bank runs along y, with the five cells stacked from COARSE0 at the bottom to COARSE4 at the top, and it is mirrored about its vertical centre line. Each side holds, from the outside in, the TopMetal1 collector strap (CP, CN), one column of MIM units, the keeper in its n-well with the well tap, and, on the CP side only, the pull-down and the ground tap. The switches sit on the centre line. The bank is 32.6 um wide and 147.7 um long (4,815 um2).

- One MIM unit (`sg13g2::cap_cmim_draw`, 3.5 um square) is drawn once and placed 62 times at a 4.2 um pitch. The Metal5 plates of a cell's units merge into one bottom plate.
- Each cell has a TopMetal1 sheet over its top plates that spans exactly its unit pitches and joins the strap.
- Every unit has its own AP riser and AN riser in Metal4, from a tab on its plate to the switch, spaced 3 um apart along the switch. A cell's plate wiring therefore grows with its units.
- The gate line of each cell runs across the bank in Metal3 and carries the COARSEk label. VSS is labelled on the ground tap.
- The well taps reach the collector straps only beyond the two ends of the bank, through a TopMetal1 finger and a via stack at each end. Inside the bank each keeper source meets its well tap through a short Metal4 riser.
- A grounded Metal5 line, 0.2 um wide, runs across the bank in the middle of every 2 um gap between cells and beyond both end cells.

The sizes sit at the top of the script, and the wiring follows them.

## Devices

Magic extracts each finger of a multi-finger PCell as a device of its own, and a four-finger test device came out as four MOS. We therefore draw the pull-down and both keepers as one finger of the cell's whole width (0.3 um and 0.15 um a unit), and the switch as two fingers of 3 um a unit, the fewest that fit along a cell. Every junction area then grows with the units, which a multi-finger device of two fingers a unit would not give. The schematic is unchanged, because LVS compares W times m and L.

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
| typ | 2.35 % | 0.010 % | 7.12 fF | 7.62 fF | 96.1 fF | 316.7 fF |
| slow | 2.83 % | 0.009 % | 7.93 fF | 8.46 fF | 98.9 fF | 344.8 fF |
| fast | 2.28 % | 0.011 % | 6.29 fF | 6.75 fF | 93.3 fF | 288.2 fF |

The worst step is always 15 to 16, where four cells turn off and one turns on. At typ the schematic gives 59.2 fF at code 0 and 295.4 fF at code 31.

## Collector wiring

Magic's extraction (parasitics "c") puts the following on the collectors. The plate coupling grows with the units and is part of each cell's switched capacitance.

| Net | To ground | To the plates | To the gate lines | To the other collector |
|---|---|---|---|---|
| CP | 21.6 fF | 20.7 fF | 1.4 fF | 0 |
| CN | 20.2 fF | 22.2 fF | 1.4 fF | 0 |

By the area and perimeter figures of Magic's extraction rules, about 9 fF of the capacitance to ground is the strap and about 12 fF the Metal1 of the well tap, which runs the whole length of the bank. The tank wire-load estimate in spice/dco.sp counts 80 um of collector along the bank, about 5.4 fF from each collector to the substrate and 4.9 fF across. The drawn bank carries that share itself, and the straps are 32 um apart, so nothing of the estimate's coupling across remains in the bank.

## What the extraction moved

The binary weights in the schematic are exact, because a cell is its units with the kit's m. In the drawing every capacitance that is fixed for each cell, instead of growing with the units, adds the same amount e to every cell's weight. The step from 15 to 16 then moves by about 3e, and e must stay below about 0.1 fF for the 5 % row.

- A TopMetal1 finger from the strap to the well tap in every cell added a fixed 0.3 to 0.5 fF from each collector to that cell's plates. The first drawing gave a step spread of 18.4 % at typ. The taps are now tied only at the ends of the bank (6.7 %).
- The plates of neighbouring cells coupled by 0.25 fF. That load counted only while the neighbour was on, so the steps depended on the code. The grounded Metal5 line between cells removes it, and its width and the gap balance the fixed collector coupling that remains. A 0.4 um line in a 1.2 um gap overloaded the plates (6.9 %).
- The PCell's Metal2 along the switch strips coupled the two plates of an off cell by 2.1 fF a unit, which was most of the off capacitance. With Metal1 strips, a via stack only at each riser and the columns moved closer to the switch, the coupling is 1.1 fF a unit, code 0 fell from 112.5 fF to 96.1 fF and the mean step rose from 6.59 fF to 7.12 fF at typ.

The off capacitance is still 37 fF above the schematic's at code 0, from the plate coupling in the switch and the plates' load to ground, so the mean step is 7 % below the schematic's.

## DCO tuning with the drawn bank

We ran `dco_tune` at each corner with the extracted bank in place of its schematic and every other block from its schematic. The runs used a copy of the project configuration with the bank's layout key, and a copy of the DCO netlist whose tank wire load had the bank's share taken out (collector to substrate 10 fF to 4.6 fF on each side, across 8 fF to 3.1 fF). The schematic figures are from the CI run of de24b60, and the drawn ones from the extracted bank.

| Figure | typ, schematic | typ, drawn | slow, schematic | slow, drawn | fast, schematic | fast, drawn |
|---|---|---|---|---|---|---|
| f_low | 4.418 GHz | 4.384 GHz | 4.194 GHz | 4.164 GHz | 4.668 GHz | 4.629 GHz |
| f_high | 5.161 GHz | 5.050 GHz | 4.924 GHz | 4.823 GHz | 5.408 GHz | 5.286 GHz |
| band_overlap | 26.43 % | 28.60 % | 23.12 % | 27.47 % | 32.24 % | 35.78 % |
| fine_step | 267.5 kHz | 260.9 kHz | 285.3 kHz | 280.5 kHz | 251.6 kHz | 248.0 kHz |
| fine_monotonic | 249.9 kHz | 230.7 kHz | 263.1 kHz | 259.9 kHz | 240.5 kHz | 208.0 kHz |
| code_memory | 0.567 % | 0.577 % | 3.675 % | 3.204 % | 2.402 % | 0.612 % |

The top of the range falls by 100 to 122 MHz and the bottom by 30 to 39 MHz, because the bank's off capacitance grew more than its on capacitance. The band overlap grows because each coarse step is 7 % smaller. At typ and fast every row holds, and at fast `range_low_margin` (at most 4.633 GHz) is now met. At slow the drawn bank misses `range_high` (at least 4.896 GHz) by 73 MHz, which the schematic meets, and `range_high_margin` (at least 4.970 GHz) by 147 MHz, which the schematic already misses by 46 MHz.

About 26 fF of the 37 fF added at code 0 is the plates' off-state load (the coupling across each switch and the plates' capacitance to ground), about 8 fF is collector wiring that spice/dco.sp already counts, and about 3 fF is collector wiring beyond that share. Placing the keepers and pull-downs under the plates, where the kit's rules allow it, would shorten the risers, and the tap's Metal1 could move to a higher metal. Neither has been tried.
