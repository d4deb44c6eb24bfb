# DCO tuning testbench

The `dco_tune` testbench reads the DCO frequency from rising zero crossings of V(CP)−V(CN), with the first cml_div2 and the cml_buffer (150 fF on each output) on the collectors. Two kit inverters (inv_16) hold the logic levels. Every bank control line takes one of them through a resistor that is altered between windows, and the four bias DAC inputs are tied high through fixed resistors. The bias DAC is at code 15 with HOLD low, where the DCO starts and every band oscillates.

## Method

Trap integration with a 4 ps maximum step (about 50 steps a cycle).

- The coarse bands are read in one continuous transient that is paused at each control change. Every band is read at fine 0, then every band again at fine 127, both sweeps from band 0 up, so each window follows a one-band change in the same direction and the settling error is common to both ends of every overlap. A window counts five cycles and opens 1.5 ns after its change, or 5 ns after a coarse carry that turns off three or more units and after the return to band 0.
- The preset band is the one whose fine mid-point is nearest 4.8 GHz. The fine LSB and the preset fine code come from its two windows.
- At the preset band, codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 63, 64, 111 and 112 are read, which gives every binary carry and the first, middle and last thermometer transitions. Each code has its own run from the operating point with the same timing (a 4 ns start, then 16 cycles), so the start-up and the settling of the bias filter drop out of the steps.
- Two more runs from the operating point start at codes 48 and 80 and switch to 64 at 4 ns. Code 64 is read one reference cycle (6.67 ns) after the switch, over 16 cycles.
- A window is read only if the differential swing in its last 0.3 ns (0.5 ns for the fine runs) exceeds 0.1 V. A window that does not oscillate is left at zero, and every figure that rests on it is not printed. No measure is then left to fail.

## Figures

| Figure | Meaning |
|---|---|
| `f_low_ghz` | Every coarse and fine cell on |
| `f_high_ghz` | Every cell off |
| `coarse_overlap_N_pct` | Top of band N+1 less the bottom of band N, over the mean fine range of the two bands |
| `overlap_pct` | Least of the 31 overlaps, printed only when all were read |
| `coarse_step_N_lsb` | Band N to N+1 at fine 0, in the mean fine LSB of the two bands |
| `coarse_step_min_lsb`, `coarse_step_max_lsb` | Least and largest of the 31 steps |
| `fine_lsb_khz` | Fine range of the preset band over 127 |
| `preset_coarse`, `preset_fine` | Coarse units on and fine code nearest 4.800 GHz |
| `fine_step_N_khz` | Code N−1 to N at the preset band, positive when the higher code lowers the frequency |
| `fine_step_khz`, `fine_step_min_khz` | Largest and smallest of the eight fine steps |
| `unit_1_khz` to `unit_8_khz` | Binary cells read from code 0 |
| `cell_16_match_pct` | 16-unit cell against fifteen binary units plus one |
| `memory_from_below_ghz`, `memory_from_above_ghz`, `code_memory_pct` | Code 64 one reference cycle after a change from 48 and from 80, and their difference over the fine LSB |

## Results

From the schematic with the tank wire-load estimate, `signoff sim signoff/tidra.toml dco_tune --corner X`, bias code 15.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `f_low_ghz` | 4.4197 | 4.1953 | 4.6703 | at most 4.704 |
| `f_high_ghz` | 5.1632 | 4.9253 | 5.4129 | at least 4.896 |
| `overlap_pct` | 25.54 | 7.72 (missed) | 32.55 | at least 20 |
| `coarse_step_min_lsb`, `coarse_step_max_lsb` | 77.8, 100.0 | −22.1, 105.4 | 68.9, 87.2 | |
| `fine_lsb_khz` | 253.1 | 274.7 | 239.5 | |
| `preset_coarse`, `preset_fine` | 13, 97 | 4, 53 | 25, 65 | |
| `fine_step_khz` | 264.6 | 284.0 | 247.8 | at most 300 |
| `fine_step_min_khz` | 248.7 | 261.8 | 240.2 | at least 0 |
| `cell_16_match_pct` | 0.02 | 0.02 | −0.16 | |
| `code_memory_pct` | 0 | 5.2 | 0 | at most 10 |

- At slow the overlap is missed at the lower bands (7.7 % between bands 23 and 24, 11.7 % between 7 and 8, and band 31 reading above band 30). The DCO there is weak at code 15 (0.48 V peak at band 30 in a short run), and a five-cycle window 3 ns after a change reads it before its amplitude and frequency have settled. The upper sixteen bands read 22.6 % to 27.1 %. Each of the three window orders we tried left some lower band at slow unsettled, and the zigzag order that printed 20.4 % there had steps alternating by ±20 LSB, so we do not take either figure as the overlap of the tank. A stronger DCO at code 15 at slow, which the amplitude calibration needs as well, is the cure. Longer settling in the lower bands is the fallback, at about 1 s of CPU for each extra ns.
- The preset band at slow sits near the top of the range (band 4), where the fine LSB is largest, and the first steps of that band are the largest fine steps.

## Bench failures and fixes

- After the first fine run, every new transient in the session ended on its last time point with "Timestep too small" in the core HBT. A `reset` before each fine run avoids it, and the controls are altered after the reset because it restores the netlist values.
- Reading a plot name back through a string variable failed, so each window result is written straight into the constants plot from the transient plot (`let const.f_fine[...] = fr`).
- With inv_1 drivers, every window that switched the whole fine bank on read up to a coarse step high. The keepers of the fine bank triple the gate load of its lines, and the shared inv_1 sagged for about 2 ns, pulling the coarse lines that it also held. The drivers are now inv_16.
- After a coarse carry that turns off three or more units, the next band read up to a third of a coarse step high 1 ns after the change (the 15 to 16 carry at typ read 14.4 MHz against about 24 MHz for its neighbours). The window after such a carry now opens after 4 ns.
- A zigzag order (fine 0 then 127 in even bands, 127 then 0 in odd ones) made the coarse steps alternate between about 61 and 83 LSB at fast, because the two kinds of fine-0 window followed different changes.
- Reading each band at fine 127 and then at fine 0 removed the alternation at typ and fast, but at slow the lowest bands read up to 40 LSB off their neighbours and the overlap of bands 29 and 30 came out at −1.7 %. Near the bottom of the range at slow the DCO is weak at code 15 (0.48 V peak at band 30), and in a short transient there the frequency rang by about 1.5 MHz (5 LSB) for 4 ns after the whole fine bank switched off. The two sweeps switch the fine bank once. Setting HOLD high did not change these readings, so the bias filter was not the cause.
- A `stop when` condition stays true once passed, so each is deleted (`delete all`) before the run is resumed.

## Run time

Wall time of one corner, single-threaded ngspice on the shared eight-core machine with other runs beside it: typ 7.2 min, slow 6.8 min, fast 9.6 min, against a budget of 5 CPU-minutes. The coarse run covers about 270 ns, the thirteen fine runs 101 ns and the two memory runs 29 ns, at 1.0 to 1.4 s a ns. The run is longer than the first cut's (4.9 to 6.9 min) because the lower bands wait 3 ns before each window. The fine runs could be cut to the binary carries and one thermometer transition, and the lower bands need no extra wait once the DCO is stronger there.
