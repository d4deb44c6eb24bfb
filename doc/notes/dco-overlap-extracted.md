# DCO band overlap with the drawn core and fine bank

## What failed

With both the core and the fine bank simulated from their extracted layouts, `dco_tune` missed the band overlap at slow: 17.14 % against the limit of 20 % (typ 20.71 %, fast 27.54 %, figures from "DCO fine bank layout", section "Effect on the DCO"). Two things in the drawn fine bank caused it.

- The drawing puts 43 to 46 fF across the emitters at every code, mostly on its TopMetal1 emitter strips (to VSS, to each other and to the plates). Together with the core's own emitter wiring, the emitter node carries about 52 fF more than the wire-load estimate that the schematic was sized with (22 fF to VSS on each emitter and 4 fF across). This weakens the emitter tap, so the whole fine range shrinks against the coarse step.
- The drawn bank's steps at the binary carries were up to 5.85 % above the mean at slow in the fine_bank testbench, and in the DCO they came out about 12 % above the preset band's mean LSB (295 kHz against 264 kHz after the C2 trim below). The largest fine step sits close to its limit of 300 kHz, so the fine unit could not grow to win the range back.

The per-code capacitance showed that BIN0 was light whenever BIN1 was on, so a cell still coupled to its neighbour across the 4.5 um gap, which is bridged in part by the trim tab of the cell to its left.

## Fix

| Change | Before | After | Where |
|---|---|---|---|
| C2, each half (`c2_half`) | 24.11 um | 23.75 um | core schematic and script |
| Gap between fine cells (`cell_gap`) | 4.5 um | 6.5 um | fine bank script |
| Trim tab (`trim`) | 4.0 um | 3.9 um | fine bank script |
| Extra tab on BIN0 and THERM6 (`trim_extra`) | none | 1.0 um, 0.5 um | fine bank script |
| Fine unit (`unit_side`, `side`) | 1.28 um | 1.30 um | fine bank schematic and script |

- C2 drops by 52 fF (1.752 pF to 1.700 pF at typ), which is the differential capacitance that the drawn cells add on the emitters beyond the old estimate. It was taken from the extracted netlists. The core adds 19.4 fF (7.2 fF across and 24.4 fF to VSS on each side), the remaining wire estimate 3 fF (6 fF on each side) and the fine bank about 44.5 fF over its schematic, which makes 67 fF against the old 15 fF (22 fF on each side and 4 fF across).
- The wider gap removes most of the coupling between cells, which drops the carry steps. BIN0 and THERM6, at the ends of the row, still came out light, and their tabs are longer.
- With the carries down, the unit can grow by 3 % in area. The mean step in the fine_bank testbench at slow rises from 0.883 fF to 0.920 fF.

The bank is now 474 um of cells long instead of 451 um, so its emitter strips are 5 % longer. Its fixed loads grow by about 1 fF each (EP to VSS 21.5 fF, EN to VSS 21.6 fF, EP to EN 15.9 fF, EP to its plates 32.9 fF).

## Results

The DCO figures come from `signoff sim` of `dco_tune` on a scratch copy of signoff/tidra.toml that gives dco_fine_bank its layout key, with the deck pointed at a copy of spice/dco.sp whose `Cw_ee` is 0, because the bank's own strips now carry the wiring across the emitters. The core and the fine bank are both extracted from their drawings.

| Figure | slow | typ | fast | Limit |
|---|---|---|---|---|
| `overlap_pct` | 22.86 | 25.70 | 31.11 | at least 20 % |
| `fine_step_khz` | 293.9 | 265.4 | 248.8 | at most 300 kHz |
| `fine_step_min_khz` | 268.8 | 238.1 | 206.0 | at least 0 |
| `fine_lsb_khz` (preset band) | 273.3 | 249.4 | 236.2 | |
| `f_low_ghz` | 4.167 | 4.386 | 4.630 | at most 4.704 GHz |
| `f_high_ghz` | 4.881 | 5.106 | 5.334 | at least 4.896 GHz |
| `code_memory_pct` | 3.70 | 0.57 | 0.61 | at most 10 % |

Each corner is one run of `signoff sim CONFIG dco_tune --corner X -j 1` on that copy. signoff labels these figures "schematic", because the configuration is of kind `models`, but the cells.spice of each run holds the extracted core (C2 halves of 23.75 um) and the extracted fine bank (254 units of 1.30 um). At fast, `f_low_ghz` is 3 MHz inside the 4.633 GHz margin row.

These sizes assume the fine bank simulated from its layout and `Cw_ee` at 0. With the bank still simulated from its schematic and `Cw_ee` at 4 fF (`signoff sim signoff/tidra.toml dco_tune --corner slow`), the smaller C2 and the larger unit give a largest fine step of 304.1 kHz at slow, which misses its limit, with an overlap of 27.77 %. The layout key of the fine bank and the cut of `Cw_ee` must therefore come in with these sizes.

`f_high_ghz` at slow stays short of its limit, as it was before this change (4.909 GHz), and it is now 28 MHz lower. The stronger emitter tap also lowers the top of the range, because the fine bank's off capacitance and the emitter wiring pull harder on the tank. The range is to be recentred with L1, outside the cells.

`signoff run signoff/dco_fine_bank.toml` ends SIGNOFF PASS (DRC 0, LVS match, 5529 um2). The step spread from the fine_bank testbench on the extracted layout is as follows.

| Corner | Step spread | Mean step | Code 0 | Code 127 |
|---|---|---|---|---|
| typ | 3.75 % | 0.821 fF | 114.8 fF | 219.0 fF |
| slow | 2.01 % | 0.920 fF | 118.1 fF | 234.9 fF |
| fast | 6.92 % | 0.721 fF | 111.5 fF | 203.0 fF |

`signoff run signoff/dco_core.toml --only drc,lvs` passes both checks with the smaller C2.

## Attempts

Every run is `dco_tune` at slow on the scratch configuration above, unless stated. The first row is the state before any change.

| Attempt | `overlap_pct` | `fine_step_khz` | `fine_lsb_khz` | Largest coarse step |
|---|---|---|---|---|
| Drawn bank as it was ("DCO fine bank layout") | 17.14 | 284.9 | | |
| C2 halves 23.75 um | 20.04 | 295.2 | 263.6 | 102.4 LSB |
| and cells 6.5 um apart, tabs 4.0 um, BIN0 tab 5.0 um | 20.02 | 280.9 | 263.7 | 102.5 LSB |
| and unit 1.30 um, tabs 3.9 um, BIN0 4.9 um, THERM6 4.4 um | 22.86 | 293.9 | 273.3 | 98.9 LSB |

- The C2 trim alone raised the overlap by 2.9 points, but the fine step reached 295 kHz, at the carry from code 15 to 16, so the unit could not grow.
- Spacing the cells cut the largest step by 14 kHz and left the overlap where it was, because the span of a band does not depend on how evenly it is divided.
- In the fine_bank testbench (`signoff sim` on a copy of signoff/dco_fine_bank.toml, extracted bank, unit 1.28 um, cells 6.5 um apart), tabs of 3.5 um gave 2.6 % spread at slow and typ and 5.5 % at fast, and tabs of 4.0 um gave carries within 0.3 % at slow but 9.1 % spread at fast. We took 3.9 um, which keeps the carries at slow low, where the fine step is largest, and leaves fast well inside its 10 %.
- The DCO reads its carry steps about 5 % further above the mean than the capacitance in the fine_bank testbench does, so the carries at slow must be kept near zero in the testbench to hold the fine step under 300 kHz.
- Cutting the fixed parasitics of the bank further (folding the row in two, a wider space from EP to EN) was not tried. From the strip length alone, folding would take about 13 fF of the strips' 27 fF of fixed differential load off the emitters, and C2 could then return part of the way to its old size.
