# DCO tuning testbench

The `dco_tune` testbench reads the DCO frequency from rising zero crossings of V(CP)−V(CN), with the first cml_div2 and the cml_buffer (150 fF on each output) on the collectors. Two kit inverters (inv_16) hold the logic levels. Every bank control line takes one of them through a resistor that is altered between windows, and the four bias DAC inputs are tied high through fixed resistors. The bias DAC is at code 15 with HOLD low, where the DCO starts and every band oscillates.

## Method

Trap integration with a 4 ps maximum step (about 50 steps a cycle).

- The coarse bands are read in one continuous transient that is paused at each control change. Every band is read at fine 0, then every band again at fine 127, both sweeps from band 0 up, so each window follows a one-band change in the same direction and the settling error is common to both ends of every overlap. A window is 1.25 ns and counts four cycles, which fits down to 4.0 GHz. It opens after a wait that grows with the coarse units the change turns off, as in the table below.
- The preset band is the one whose fine mid-point is nearest 4.8 GHz. The fine LSB and the preset fine code come from its two windows.
- At the preset band, codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 111 and 112 are read, which gives every binary carry and the first and last thermometer transitions. Each code has its own run from the operating point with the same timing (a 4 ns start, then 16 cycles), so the start-up and the settling of the bias filter drop out of the steps.
- Two more runs from the operating point start at codes 48 and 80 and switch to 64 at 4 ns. Code 64 is read one reference cycle (6.67 ns) after the switch, over 16 cycles.
- Cycles are timed with `trig` and `targ`, because a time from `meas ... when` keeps seven digits, which is 0.1 ps late in the coarse run (about 1.7 fine LSB over a window).
- A window is read only if the differential swing in its last 0.3 ns (0.5 ns for the fine runs) exceeds 0.1 V and its last crossing comes before the window ends. A window that fails either is left at zero, and every figure that rests on it is not printed. No measure is then left to fail.

| Coarse units turned off | Wait before the window |
|---|---|
| none | 0.5 ns |
| 1 | 1.5 ns |
| 3 | 2.5 ns |
| 7 | 3 ns |
| 15 or 31 (band 15 to 16, return to band 0) | 5 ns |

The waits come from a settling run at typ and slow, in which every change was followed by 6.25 ns and the band was read by five-cycle windows at several delays. Against the reading 4 ns after the change, the largest errors were as follows, in fine LSB. The readings carry the seven-digit quantum of that run (about 1.9 LSB).

| Units turned off | Corner | 0.5 ns | 1 ns | 1.5 ns | 2 ns | 2.5 ns | 3 ns |
|---|---|---|---|---|---|---|---|
| none | typ, slow | 1.9 | 1.9 | 1.9 | 1.9 | 1.9 | 1.9 |
| 1 | typ | 5.1 | 3.8 | 2.0 | 1.9 | 1.9 | 2.0 |
| 3 | typ | 13.6 | 7.1 | 3.7 | 3.6 | 1.9 | 1.8 |
| 7 | typ | 27.9 | 17.4 | 7.5 | 3.8 | 3.8 | 1.9 |
| 15, 31 | typ | 40.3 | 27.9 | 18.6 | 11.0 | 5.6 | 3.7 |
| 1 | slow | 3.3 | 1.8 | 1.8 | 1.8 | 1.8 | 1.8 |
| 3 | slow | 3.6 | 2.9 | 2.5 | 1.8 | 1.8 | 1.8 |
| 7 | slow | 7.1 | 3.3 | 3.3 | 5.0 | 3.3 | 3.3 |
| 15, 31 | slow | 21.5 | 5.0 | 6.6 | 6.6 | 3.5 | 3.5 |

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
| `fine_step_khz`, `fine_step_min_khz` | Largest and smallest of the seven fine steps |
| `unit_1_khz` to `unit_8_khz` | Binary cells read from code 0 |
| `cell_16_match_pct` | 16-unit cell against fifteen binary units plus one |
| `memory_from_below_ghz`, `memory_from_above_ghz`, `code_memory_pct` | Code 64 one reference cycle after a change from 48 and from 80, and their difference over the fine LSB |

## Results

From the schematic with the tank wire-load estimate, `signoff sim signoff/tidra.toml dco_tune --corner X`, bias code 15.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `f_low_ghz` | 4.4198 | 4.1953 | 4.6704 | at most 4.704 |
| `f_high_ghz` | 5.1632 | 4.9253 | 5.4129 | at least 4.896 |
| `overlap_pct` | 26.25 | 22.93 | 32.34 | at least 20 |
| `coarse_step_min_lsb`, `coarse_step_max_lsb` | 87.6, 94.2 | 90.2, 98.8 | 69.1, 87.0 | |
| `fine_lsb_khz` | 253.3 | 273.5 | 240.6 | |
| `preset_coarse`, `preset_fine` | 13, 98 | 4, 55 | 25, 66 | |
| `fine_step_khz` | 266.0 | 284.0 | 247.8 | at most 300 |
| `fine_step_min_khz` | 251.6 | 263.3 | 240.2 | at least 0 |
| `cell_16_match_pct` | 0.02 | −0.01 | −0.16 | |
| `code_memory_pct` | 0.6 | 3.2 | 1.2 | at most 10 |

- The coarse steps rise smoothly toward the bottom of the range at typ and fast, and fall at slow, with no band more than about 3 LSB off its neighbours. The settling run gave a least overlap of 22.3 % at slow and 26.7 % at typ, with steps of 90.0 to 98.7 LSB at slow, so the sweep reads the settled tank within about 1 LSB.
- Fine steps carry the seven-digit quantum of the 16-cycle window (about 1.4 kHz), so a step can move by that much between two readings of the same code pair.
- The preset band at slow sits near the top of the range (band 4), where the fine LSB is largest, and the first steps of that band are the largest fine steps.

## Bench failures and fixes

- After the first fine run, every new transient in the session ended on its last time point with "Timestep too small" in the core HBT. A `reset` before each fine run avoids it, and the controls are altered after the reset because it restores the netlist values.
- Reading a plot name back through a string variable failed, so each window result is written straight into the constants plot from the transient plot (`let const.f_fine[...] = fr`).
- With inv_1 drivers, every window that switched the whole fine bank on read up to a coarse step high. The keepers of the fine bank triple the gate load of its lines, and the shared inv_1 sagged for about 2 ns, pulling the coarse lines that it also held. The drivers are now inv_16.
- After a coarse carry that turns off three or more units, the next band read up to a third of a coarse step high 1 ns after the change (the 15 to 16 carry at typ read 14.4 MHz against about 24 MHz for its neighbours). The wait before a window now grows with the units turned off (see Method).
- A zigzag order (fine 0 then 127 in even bands, 127 then 0 in odd ones) made the coarse steps alternate between about 61 and 83 LSB at fast, because the two kinds of fine-0 window followed different changes.
- Reading each band at fine 127 and then at fine 0 removed the alternation at typ and fast, but at slow the lowest bands read up to 40 LSB off their neighbours and the overlap of bands 29 and 30 came out at −1.7 %. Near the bottom of the range at slow the DCO is weak at code 15 (0.48 V peak at band 30), and in a short transient there the frequency rang by about 1.5 MHz (5 LSB) for 4 ns after the whole fine bank switched off. The two sweeps switch the fine bank once. Setting HOLD high did not change these readings, so the bias filter was not the cause.
- A `stop when` condition stays true once passed, so each is deleted (`delete all`) before the run is resumed.
- Below about 4.8 GHz, five cycles and the wait for the first crossing did not fit in a 1.25 ns window, so the last crossing of a five-cycle window could fall after the next change, whose kick shifts its phase. This, and not a weak DCO, gave the low and scattered overlaps of the lower bands (7.7 % between bands 23 and 24 at slow, and band 31 reading above band 30). The window now counts four cycles and is not read if its last crossing is late.
- With `meas ... when`, each crossing time kept seven digits, 0.1 ps late in the coarse run, which quantized the coarse readings by about 1.7 fine LSB and the code memory by one 14 kHz step (the 5.2 % once read at slow). The cycles are now timed with `trig` and `targ`.
- Three of six runs at slow ended in a segmentation fault of ngspice after the last resume of the coarse sweep, on the first new vector in the transient plot or in the `reset` that followed. Under gdb it crashed every time, in a string compare of a vector name in the transient plot against a pointer made of netlist text, so the vector list of that plot had been corrupted while the run was paused and resumed. The controls are altered with the constants plot current, and the run is now resumed with its own plot current (`setplot tran1` before `resume`). Ten runs of the sweep and readout and two whole runs at slow then ran through, and the readout is still preceded by a `reset`, as are the code memory runs, which also pause and resume. The cause in ngspice was not found.
- A 3 ns start for the fine runs left the fine steps within 1.4 kHz at typ and slow, but at fast the binary steps read 6 to 7 kHz lower than with a 4 ns start, so the start stays at 4 ns.

## Run time

At typ the transient takes 253 time points a ns (the 4 ps limit) at 3.7 Newton iterations a point, and 91 % of the time goes to loading the devices, so the CPU time follows the simulated time. KLU was no faster than the default solver on 10 ns (5.6 s against 5.0 s).

| Part | Before | Now |
|---|---|---|
| Coarse sweep | 269 ns | 173 ns |
| Fine runs | 13 × 7.8 ns | 11 × 7.8 ns |
| Code memory runs | 2 × 14.5 ns | 2 × 14.5 ns |
| Time points of a corner | 100 800 | 72 800 |

CPU of `signoff sim signoff/tidra.toml dco_tune --corner X -j 1` (user time), against a budget of 5 CPU-minutes. The runs before had a load average of 1 to 4 on the eight cores and the runs now 4 to 7, so the time points above are the fairer comparison.

| Corner | Before | Now |
|---|---|---|
| typ | 180 s | 132 to 145 s |
| slow | 171 s | 128 to 151 s |
| fast | 232 s | 170 to 205 s |

The fast corner takes about 30 % more CPU a time point than typ. On a fully loaded machine the CPU time can double, which would put fast near 6 min. Four-cycle windows at 0.5 ns after a change are already at the limit of the settling data above, and a shorter start for the fine runs moved the fine steps at fast, so a further cut would need fewer fine runs or a different way to read them.
