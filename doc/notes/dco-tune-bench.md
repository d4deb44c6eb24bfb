# DCO tuning testbench

The `dco_tune` testbench reads the DCO frequency from rising zero crossings of V(CP)−V(CN), with the first cml_div2 and the cml_buffer (150 fF on each output) on the collectors. Two kit inverters hold the logic levels. Every bank control line takes one of them through a resistor that is altered between windows, and the four bias DAC inputs are tied high through fixed resistors. The bias DAC is at code 15, where the DCO starts. At code 8 the lowest bands do not oscillate at the slow corner.

## Method

Every window counts 16 cycles with trap integration and a 4 ps maximum step (about 50 steps a cycle).

- The coarse bands are read in one continuous transient that is paused at each control change. Every band is read at fine 0 first, and then every band at fine 127, so the fine bank changes state once.
- A window opens 2 ns after a band change. When the change turns off five or more coarse units (the carries into bands 8, 16 and 24, and the return to band 0 at fine 127), it opens after 8 ns.
- The preset band is the one whose fine mid-point is nearest 4.8 GHz. The fine LSB and the preset fine code come from its fine-0 and fine-127 windows.
- At the preset band, every binary carry and every thermometer transition is read (codes 0, 1, 2, 3, 4, 7, 8, 15, 16, then 31 and 32 up to 111 and 112). Each code has its own run from the operating point, with a 6 ns start before its window, so the start-up and the base-filter settling are the same for all codes and drop out of the steps.
- A window is read only if the differential swing in its last 0.5 ns exceeds 0.1 V. A window that does not oscillate is left at zero, and every figure that rests on it is not printed. No measure is then left to fail.

## Figures

| Figure | Meaning |
|---|---|
| `f_low_ghz` | Band 31 at fine 127, every cell on |
| `f_high_ghz` | Band 0 at fine 0, every cell off |
| `coarse_overlap_N_pct` | Top of band N+1 less the bottom of band N, over the mean fine range of the two bands |
| `overlap_pct` | Least of the 31 overlaps, printed only when all were read |
| `coarse_step_N_lsb` | Band N to N+1 at fine 0, in the mean fine LSB of the two bands (design ratio 98) |
| `fine_lsb_khz` | Fine range of the preset band over 127 |
| `preset_coarse`, `preset_fine` | Codes nearest 4.800 GHz |
| `fine_step_N_khz` | Code N−1 to N at the preset band, positive when the higher code lowers the frequency |
| `fine_step_khz`, `fine_step_min_khz` | Largest and smallest of the twelve fine steps |
| `unit_1_khz` to `unit_8_khz` | Binary cells read from code 0 |
| `cell_16_match_pct` | 16-unit cell against fifteen binary units plus one |

## Results

The figures below come from the schematic, from `signoff sim signoff/tidra.toml dco_tune` at each corner with the bias DAC at code 15.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `f_low_ghz` | 4.4415 | 4.2068 | 4.6999 | at most 4.704 |
| `f_high_ghz` | 5.2002 | 4.9533 | 5.4637 | at least 4.896 |
| `overlap_pct` | 27.20 | 24.81 | 35.13 | at least 20 |
| Coarse overlaps, range (%) | 27.2 to 30.7 | 24.8 to 31.5 | 35.1 to 47.9 | |
| Coarse steps, range (LSB) | 88.9 to 93.1 | 87.6 to 96.4 | 72.0 to 83.1 | |
| `fine_lsb_khz` | 255.3 | 285.8 | 243.0 | |
| `preset_coarse`, `preset_fine` | 15, 28 | 5, 36 | 27, 31 | |
| `fine_step_khz` | 274.0 | 306.2 | 260.0 | at most 300 |
| `fine_step_min_khz` | 252.6 | 282.8 | 233.1 | at least 0 |
| `cell_16_match_pct` | 0.02 | 0.11 | −0.37 | |

- Every window oscillates at code 15 at all three corners, so every figure is printed.
- At the slow corner the preset band sits near the top of the range (band 5), where the fine LSB is largest, and the 15 to 16 step reaches 306 kHz. The fine step limit is missed there.
- At the fast corner `f_low_ghz` clears its limit by only 4 MHz, and the coarse steps are 72 to 83 LSB against the design ratio of 98. At typ and slow they are 88 to 96 LSB.
- The fine steps fall slowly with code at typ and slow (273 to 253 kHz at typ), as expected from the added capacitance. At the fast corner they scatter by about 10 kHz between neighbouring steps, which we have not separated from the 16-cycle window.
- These figures are at code 15 and sit above the earlier code-8 figures at typ (4.418 to 5.196 GHz).

## Bench failures and fixes

- After the first fine run, every new transient in the session ended on its last time point with "Timestep too small" in the core HBT, and ngspice reported the analysis aborted. A `reset` before each fine run avoids it, and the controls are altered after the reset because it restores the netlist values. We did not find the cause inside ngspice.
- Reading a plot name back through a string variable failed ("fi: no such variable"), so no fine step was stored. Each window result is now written straight into the constants plot from the transient plot (`let const.f_fine[...] = fr`).
- An off fine plate floats and keeps the charge of its last on state far longer than a window. With the band read at fine 0 right after fine 127, the fine range came out about 8 % small (237 kHz against 255 kHz a LSB at typ), and fine codes read in one continuous run gave steps alternating between about 144 and 433 kHz. This is why the coarse sweep changes the fine bank only once and the fine codes keep their own runs.
- A coarse carry that turns off many units settles slowly. With 2 ns before every window, the 15 to 16 carry moved band 16 up by about 9 % of the fine range (overlaps of 38 % and 19.8 % either side of it). With 8 ns after such carries, the overlaps at typ lie between 27 % and 31 % with no pattern at the carries.

This slow settling of off plates after a switch is a property of the banks, not only of the testbench. It matters for the fine bank, which the ΣΔ toggles every reference cycle, and should be covered by the mixed-signal check of the fine cells.

## Run time

One corner takes between 4.9 and 6.9 min of CPU (typ 5.4, slow 4.9, fast 6.9), with 443 ns in the coarse run and 21 fine runs of 10.5 ns. This is over the 3 min budget. Shorter settling let the carry transients into the overlaps, and the fine codes need their own runs because of the floating plates. Reading fewer fine codes is the remaining way to shorten it.
