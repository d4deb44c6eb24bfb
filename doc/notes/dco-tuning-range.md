# DCO tuning range, wire load and band steps

The drawn core and banks will add wiring to the tank, which lowers every band. The schematic therefore carries a wire-load estimate in `dco`, and we aim to keep 1.5 % of range beyond each end of 4.704 to 4.896 GHz at every corner, so that the extracted tank still covers the range.

## Wire-load estimate

The estimate is for the placement we intend to draw, with the kit's Magic extraction table (typical style) for the metals.

| Net | Route | Per µm | Capacitance |
|---|---|---|---|
| CP, CN to substrate | 150 µm of TopMetal1, 3 µm wide (coil feed 40 µm, core to coarse bank 30 µm, along the bank 80 µm) | 54 aF | 8.1 fF, taken as 10 fF |
| CP to CN | the same pair at 3 µm spacing | 49 aF | 7.3 fF, taken as 8 fF |
| EP, EN to substrate | 120 µm of Metal5, 2 µm wide (core to fine bank 40 µm, along the bank 80 µm), with the Metal5 bottom plates of C1 (11 fF) and of half of C2 (6 fF) | 42 aF | 22 fF |
| EP to EN | the same pair at 2 µm spacing | 26 aF | 3.1 fF, taken as 4 fF |

Per micron, a line to the substrate is its area capacitance times its width plus twice the fringe, and a pair is the sidewall value at its spacing. C2 is to be drawn as two halves of opposite orientation so that each emitter carries one bottom plate. The plate straps inside the bank cells are not in the estimate, because ideal capacitors on inner nodes would fail LVS. They come with the banks' extraction, and the bank rows read them there. Once a cell is drawn, its share of the estimate is removed from `dco`.

The estimate moved the top of the range down by about 1.1 % at typ.

## Range against the 1.5 % margin

The tank spans about 17 % at each corner, and the corners move it by about ±5.5 % (MIM capacitance ±10 % with the passives). Covering 4.633 to 4.970 GHz at both the slow and the fast corner needs about 19 %. The band overlap caps the coarse step at about 101 fine LSB, and the fine step limit caps the fine LSB near 4.8 GHz at about 285 kHz at slow, so a wider span can only come from less fixed capacitance in the tank (C1, C2 and the device capacitances of the core), which also sets the core's feedback and amplitude.

We therefore centred the bands between the two spec ends instead and kept the margin rows open.

| Attempt | Change | Slow top | Fast bottom | Kept |
|---|---|---|---|---|
| 1 | Unit-cell banks with fine keepers, wire-load estimate, L1 1.56 nH, fine MIM 1.28 µm | 4.878 GHz | 4.659 GHz | no, the slow top missed 4.896 GHz |
| 2 | L1 1.527 nH, coarse MIM 3.42 µm to 3.5 µm (19 fF) | 4.925 GHz | 4.670 GHz | yes |

Attempt 1 comes from short transients at codes (0, 0) and (31, 127) at code 15 with ideal control sources. Attempt 2 is the `dco_tune` run of each corner in the results below. A third attempt would move C1 and C2, which belongs with the amplitude calibration.

## Band steps across corners

The coarse step in fine LSB moves with the corner because the fine bank sits on the emitter tap, whose ratio to the collectors follows C1, C2, the L2 branch and the amplitude, while the coarse bank sits on the collectors. In AC at 4.8 GHz a coarse unit switches 10.4 to 11.0 times the capacitance of a fine unit across the three corners (7.24 fF and 0.677 fF at typ), so the banks themselves track within ±3 %. The rest comes from the tap. The figures below are from the schematic, `signoff sim signoff/tidra.toml dco_tune --corner X`.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `f_low_ghz` | 4.420 | 4.195 | 4.670 (margin row missed) | 4.704, 4.633 with margin |
| `f_high_ghz` | 5.163 | 4.925 (margin row missed) | 5.413 | 4.896, 4.970 with margin |
| `coarse_step_min_lsb` | 77.8 | −22.1 | 68.9 | |
| `coarse_step_max_lsb` | 100.0 | 105.4 | 87.2 | |
| Coarse steps of the upper 16 bands | 88.9 to 93.7 | 96.1 to 105.4 | 68.9 to 82.4 | |

At typ and fast the steps of the upper bands are smooth and rise with the band, as the emitter tap weakens toward the top of the range. The extremes at typ and slow came from the lower bands, where a five-cycle window no longer fitted in its 1.25 ns slot and its last crossing fell after the next control change. With windows of four cycles and settling waits sized by the units a change turns off, the upper and lower bands read 87.6 to 94.2 LSB at typ, 90.2 to 98.8 LSB at slow and 69.1 to 87.0 LSB at fast (see `dco-tune-bench.md`). Against the 72 to 96 LSB of the first cut, the steps now span 69 to 99 LSB over the corners, so the unit-cell banks did not narrow the spread, and the logic must keep measuring the step.

## Fine step at slow

The first cut missed the fine step at slow with 306.2 kHz at the 15 to 16 carry (attempt 1). With whole unit cells the binary weights are exact, so the carries step like every other code, and the largest step sits at code 0 to 1 where the band is highest. The second attempt (unit cells, fine MIM 1.28 µm, keepers) reads 284.0 kHz largest at slow (264.6 at typ, 247.8 at fast) and is kept. The fine LSB rises about as f³ across a band, so the first steps of the preset band are the largest.

## Step spread of the banks

The drawn banks will be judged on the largest deviation of one code step from the mean step, from the differential capacitance at 4.8 GHz in AC, at most 5 % for the coarse bank and 10 % for the fine bank. With whole unit cells the schematic's steps differ only through the junctions of the switches and keepers.

The AC reading of the banks code by code has not been run on the schematic yet. An attempt in a scratch deck printed unusable values, which we did not chase. In the `dco_tune` runs the binary cells scale within the window's resolution (`unit_1_khz` to `unit_8_khz`) and the 16-unit cell matches fifteen binary units plus one within 0.16 % at every corner.
