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
| 3a | C1 0.75 pF, L1 2.29 nH, coarse MIM 2.98 µm, fine MIM 1.67 µm | 4.976 GHz | not run | no, fine step 312 kHz and code memory 17.5 % at slow |
| 3b | C1 0.75 pF, C2 1.17 pF with L2 2.77 nH, L1 2.475 nH, coarse MIM 2.93 µm, fine MIM 1.2 µm | 4.972 GHz | 4.646 GHz | no, see below |

Attempt 1 comes from short transients at codes (0, 0) and (31, 127) at code 15 with ideal control sources. Attempt 2 is the `dco_tune` run of each corner in the results below. Attempt 3 cut the fixed capacitance of the core and is described below. It was not carried into the design.

## Attempt 3: less fixed capacitance

The corners move the band ends because most of the fixed tank capacitance is MIM. The largest share is C1 in series with the emitter node, where the L2 branch cancels part of C2 and so makes the series value vary more than the MIM itself. Halving C1 removes much of that share, and the top of the range then moves less between slow and fast. With the same coarse and fine steps in frequency, L1 must rise to about 2.4 nH to bring the bands back.

### Screening

The cores were screened with short transients from the operating point (bias code 15, control lines on sources, 9 ns, ten cycles read from 6.1 ns), which read the slow top and the fast bottom of attempt 2 within 0.02 % of `dco_tune`. For each core, the fine unit was scaled to a first fine step of 292 kHz at the preset band of the worse corner and the coarse unit to 99 fine LSB at the top band at slow, and the table gives the resulting ratio of the slow top to the fast bottom. Both margin rows need at least 4.970/4.633 = 1.0727.

| Core | Slow top over fast bottom |
|---|---|
| Attempt 2 (C1 1.5 pF, C2 1.75 pF, Nx 8) | 1.060 |
| C1 1.0 pF | 1.068 |
| C1 0.75 pF | 1.071 |
| C1 0.75 pF, C2 1.17 pF, L2 2.77 nH | 1.078 |
| C1 0.62 pF, C2 1.17 pF, L2 2.77 nH | 1.078 |
| C1 0.75 pF, C2 0.87 pF, L2 3.7 nH | 1.081 |
| C1 0.75 pF, C2 1.17 pF, Nx 4 | 1.070 |
| C1 0.75 pF, C2 1.17 pF, de-Q resistor 126 Ω | 1.065 |

Nx and L2 alone moved the ratio by at most 0.4 %. With C1 halved alone (3a), the fine bank becomes a larger part of the emitter node, so the first fine steps of the preset band exceed its mean LSB by 9 % at slow (4 % in attempt 2), and the fine unit must shrink accordingly. Cutting C2 by a third brought this back to 5 % at slow, which is why attempt 3b carries both, but not at typ (13 %).

### Results

Schematic in a copy of the design, `signoff sim signoff/tidra.toml dco_tune --corner X -j 1`, run folders `build/work/range/a3_slow` (3a) and `build/work/range/a3b_slow`, `a3b_typ`, `a3b_fast` (3b).

| Figure | 3a slow | 3b slow | 3b typ | 3b fast | Limit |
|---|---|---|---|---|---|
| `f_low_ghz` | 4.2229 | 4.2226 | 4.4323 | 4.6462 (margin missed) | 4.633 with margin |
| `f_high_ghz` | 4.9760 | 4.9724 | 5.1587 | 5.3128 | 4.970 with margin |
| `overlap_pct` | 24.42 | 21.06 | 30.88 | 36.87 | at least 20 |
| `coarse_step_min_lsb`, `coarse_step_max_lsb` | 79.3, 97.0 | 90.4, 100.4 | 73.8, 89.1 | 61.5, 80.1 | |
| `fine_lsb_khz` | 287.2 | 275.1 | 283.2 | 302.2 | |
| `fine_step_khz` | 312.1 (missed) | 288.0 | 319.2 (missed) | 356.7 (missed) | at most 300 |
| `fine_step_min_khz` | 263.9 | 269.2 | 269.4 | 298.2 | at least 0 |
| `code_memory_pct` | 17.5 (missed) | 15.1 (missed) | 9.1 | 10.9 (missed) | at most 10 |

Attempt 3b meets the top margin at slow and lowers the fast bottom from 4.670 to 4.646 GHz, but misses the bottom margin, the fine step at typ and fast and the code memory at slow and fast. The short transients had read the fast bottom at 4.627 GHz with L1 at 2.48 nH. The continuous sweep reads it 0.4 % higher because of the history effect below.

### Saturation at full scale

The larger L1 raises the tank resistance, so at code 15 the differential amplitude rises to 1.45 V at the top band at slow (1.14 V in attempt 2). The collector trough then falls well below the base (VB is about 0.98 V), and the core saturates. Its base current then depends on the amplitude and so on the fine code, and VB settles through the DAC filter over tens of nanoseconds, which pushes the frequency. In a short transient at slow (band 6, code 64 one reference cycle after a change from 48 and from 80) the two readings differed by 61.6 kHz, by −1.4 kHz with 10 nF added on VB, by 18.7 kHz at bias code 10, and by −8.6 kHz in attempt 2. The same settling is the likely cause of the scattered fine steps at fast (298 to 357 kHz), which were not traced further.

Every change in the tank that lowered the full-scale amplitude also narrowed the range (Nx 4 and a 126 Ω de-Q resistor in the table above). A lower full-scale current in the bias DAC is the remaining way to keep the core out of saturation at code 15, and it would change the amplitude calibration.

The core starts at every band. In 20 ns transients at code 15, attempt 3b reaches 1.45, 1.26 and 1.01 V differential at bands 0, 15 and 31 at slow (attempt 2 reaches 0.44 V at band 31), and the collector-emitter peak at fast is 1.35 V at band 0 (1.18 V in attempt 2), under 1.6 V. `amp_cal` was not run on attempt 3.

## Code widths

With 31 coarse steps and 127 fine codes, the slow corner caps the coarse step at about 101 LSB and the fine LSB at about 289 kHz, and the fast corner then gets about three quarters of the slow span in 1/f² because its coarse step in fine LSB and its LSB are both lower. With the attempt 2 core, the fast top sits 1.099 times above the slow top, so the fast tank must span 4.633 to 5.462 GHz, which is 11.5 % more in 1/f² than it spans now. The banks at their limits add about 4 %. No bank sizing at these widths reaches the margins with the attempt 2 core, and the cores that do reach them on paper saturate at full scale, as above.

The smallest code change found is an eighth 16-unit thermometer cell in the fine bank (codes 0 to 143). The coarse step may then grow to about 111 LSB at 22 % overlap, which adds about 12 % of span, and with the fine LSB at its limit it meets both margins with about 2 % to spare. It costs 16 fine units on the emitters (about 8 fF of off-state capacitance), one more control line, an 8-bit fine code in the band search, the tracking filter and the fine ΣΔ, and a coarse MIM of about 3.7 µm with L1 retuned. One more coarse band adds only 3.2 % of span, so about three would be needed, which takes a sixth coarse bit. Neither change has been simulated.

## Band steps across corners

The coarse step in fine LSB moves with the corner because the fine bank sits on the emitter tap, whose ratio to the collectors follows C1, C2, the L2 branch and the amplitude, while the coarse bank sits on the collectors. In AC at 4.8 GHz a coarse unit switches 10.4 to 11.0 times the capacitance of a fine unit across the three corners (7.24 fF and 0.677 fF at typ), so the banks themselves track within ±3 %. The rest comes from the tap. The figures below are from the schematic, `signoff sim signoff/tidra.toml dco_tune --corner X`.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `f_low_ghz` | 4.420 | 4.195 | 4.670 (margin row missed) | 4.704, 4.633 with margin |
| `f_high_ghz` | 5.163 | 4.925 (margin row missed) | 5.413 | 4.896, 4.970 with margin |
| `coarse_step_min_lsb` | 77.8 | −22.1 | 68.9 | |
| `coarse_step_max_lsb` | 100.0 | 105.4 | 87.2 | |
| Coarse steps of the upper 16 bands | 88.9 to 93.7 | 96.1 to 105.4 | 68.9 to 82.4 | |

At typ and fast the steps of the upper bands are smooth and rise with the band, as the emitter tap weakens toward the top of the range. The extremes at typ and slow came from the lower bands, where a five-cycle window no longer fitted in its 1.25 ns slot and its last crossing fell after the next control change. With windows of four cycles and settling waits sized by the units a change turns off, the upper and lower bands read 87.6 to 94.2 LSB at typ, 90.2 to 98.8 LSB at slow and 69.1 to 87.0 LSB at fast (see "DCO tuning testbench"). Against the 72 to 96 LSB of the first cut, the steps now span 69 to 99 LSB over the corners, so the unit-cell banks did not narrow the spread, and the logic must keep measuring the step.

## Fine step at slow

The first cut missed the fine step at slow with 306.2 kHz at the 15 to 16 carry (attempt 1). With whole unit cells the binary weights are exact, so the carries step like every other code, and the largest step sits at code 0 to 1 where the band is highest. The second attempt (unit cells, fine MIM 1.28 µm, keepers) reads 284.0 kHz largest at slow (264.6 at typ, 247.8 at fast) and is kept. The fine LSB rises about as f³ across a band, so the first steps of the preset band are the largest.

## Step spread of the banks

The drawn banks will be judged on the largest deviation of one code step from the mean step, from the differential capacitance at 4.8 GHz in AC, at most 5 % for the coarse bank and 10 % for the fine bank. With whole unit cells the schematic's steps differ only through the junctions of the switches and keepers.

The AC reading of the banks code by code has not been run on the schematic yet. An attempt in a scratch deck printed unusable values, which we did not chase. In the `dco_tune` runs the binary cells scale within the window's resolution (`unit_1_khz` to `unit_8_khz`) and the 16-unit cell matches fifteen binary units plus one within 0.16 % at every corner.
