# amp_cal testbench: time a step

A run of amp_cal is about 2.4 us of simulated time at typ (reset, start-up wait, settling wait, six codes in band A and eight in band B, and 150 ns of narrow filter after each calibration). At the 8 ps maximum step that is at least 300000 time points, so the time a run takes is the time a point takes, and that is set by how many Newton iterations each point needs and how many devices each iteration loads.

## Profile

Scratch copies of the deck at typ ran the first 150 ns (reset and start-up wait, code 15), and the table gives ngspice's own counters. Its transient time is elapsed time. Every run shared the machine with three to nine other ngspice runs, so the times are 1.5 to 2 times those of a run alone, and they compare only within the table.

| Deck | Accepted points | Rejected points | Iterations | Transient time | Per point |
|---|---|---|---|---|---|
| Deck as it was | 22501 | 6310 | 112515 | 113.3 s | 5.0 ms |
| Bank drivers of the logic removed, measured vectors only | 22495 | 6308 | 112435 | 93.5 s | 4.2 ms |
| Deck as it was, trtol 7, measured vectors only | 19016 | 0 | 76046 | 60.4 s | 3.2 ms |
| Bank drivers removed, trtol 7, measured vectors only | 19016 | 0 | 76046 | 54.1 s | 2.8 ms |
| Same, all vectors kept | 19016 | 0 | 76046 | 50.9 s | 2.7 ms |
| Logic, bridges and its drivers replaced by sources | 19005 | 0 | 78923 | 48.4 s | 2.5 ms |

The whole typ run was then made twice at the same time, from the decks that `signoff sim` writes, outside `signoff`, so that both saw the same load.

| Whole typ run, 2.42 us | Accepted points | Rejected points | Iterations | Transient time | Per point |
|---|---|---|---|---|---|
| Deck as it was | 311955 | 8798 | 1071456 | 967 s | 3.1 ms |
| Deck as it is | 306668 | 3 | 1018924 | 761 s | 2.5 ms |

- ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices" in the log). `set xtrtol=7` restores the analog default. The maximum step of 8 ps is unchanged, and every point now sits on it (127 points a ns with the reference edges). Note that the rejected points of trtol 1 gather in the start-up of the first 150 ns, so the short profile overstates the gain. Over the whole run it saves 5 % of the iterations.
- The sixteen kit inverters that carried the logic's bank outputs drove nothing, because the bank lines are held by two kit inverters through resistors. They were 32 of 171 MOS devices. The testbench now includes its own copy of the control section (`benches/ctrl_amp.inc`), in which the bank outputs end in the digital domain. The DAC code, DACHOLD, DIVRST and SEARCH still leave through kit inverters.
- Keeping only the measured vectors makes no measurable difference to the time, but a whole run would otherwise hold some 300000 points of about 1000 vectors, so it is kept.
- What is left of the logic (co-simulation, bridges and seven kit inverters) costs about a tenth. The rest is the analog blocks, loaded 3.3 times a point on average. The divider stage and the output buffer load the tank and stay.

## Settling wait

The wait of 32 cycles after code 0 is five times the base filter and detector time constants. Both were fitted to the waveforms of the deck at typ, after the step from code 15 to code 0 in band A. VB falls by 181 mV with 17.7 ns (fit with a 4.6 ns delay), and the detector output then falls with 24 ns. Both are slower than the small-signal figures of the blocks (13 ns and 18 ns), which do not describe this step. Five times 17.7 ns plus 24 ns is 208 ns, or 31.3 cycles, so the wait stays at 32 cycles. The detector output reached 1/e^5 of its step 134 ns after the code changed.

The 150 ns of narrow filter after DACHOLD was kept as well, because VB still moves by 1.5 to 3.8 mV within it.

## Results

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner X --samples 0`, with the bands of the testbench as it stands (23 and 15 at typ, 31 and 23 at slow, 12 and 3 at fast). The typ run before the changes is the same testbench with the sixteen bank drivers and trtol 1.

| Figure | Typ A before | Typ A after | Typ B before | Typ B after | Slow A after | Slow B after | Fast A after | Fast B after |
|---|---|---|---|---|---|---|---|---|
| `cal_code` | 6 | 6 | 8 | 8 | 8 | 11 | 4 | 5 |
| `f_cal_ghz` | 4.8954 | 4.8954 | 4.7098 | 4.7103 | 4.8769 | 4.6718 | 4.8850 | 4.7004 |
| `amp_pk_v` | 0.8891 | 0.8890 | 0.8914 | 0.8913 | 0.7903 | 0.7978 | 0.8438 | 0.7921 |
| `vc_over_rail_v` | 0.4387 | 0.4386 | 0.4400 | 0.4400 | 0.3884 | 0.3917 | 0.4179 | 0.3926 |
| `vce_pk_v` | 1.0238 | 1.0238 | 1.0042 | 1.0042 | 0.9746 | 0.9469 | 1.0338 | 1.0111 |
| `vb_settle_mv` | -3.68 | -3.68 | -2.67 | -2.67 | -0.48 | +2.58 | -3.11 | -3.19 |

| Figure | Typ before | Typ after | Slow after | Fast after |
|---|---|---|---|---|
| `amp_fullscale_pk_v` | 1.2961 | 1.2980 | 1.1163 | 1.3795 |
| `vce_fullscale_pk_v` | 1.0785 | 1.0791 | 1.0236 | 1.1103 |
| `current_saving_pct` | 32.70 | 32.71 | 24.01 | 42.58 |

Fast band B agrees with the earlier run in the same band (0.792 V, code 5, 4.700 GHz). At typ the full-scale amplitude moved by 0.15 % and every other figure by less than 0.03 %. The deck as it was, run outside `signoff` at slow, gave the same figures within 0.02 % (amplitudes 0.7902 and 0.7979 V, saving 24.00 %).

The slow run misses the current saving row, 24.0 % against at least 25 %. The earlier 26.4 % at slow came from bands 29 and 21 and from the DAC before its noise filters, and which of the two moved it has not been run. The detector trips closer to the 0.8 V target at slow in these bands (0.790 and 0.798 V, against 0.756 and 0.771 V before).

## Run time

CPU time of the ngspice process, single thread, with the machine's load at 6 to 8 on its 8 cores. The points of the fast and slow `signoff sim` runs are estimated from their span at 127 points a ns. The two slow runs did not run side by side.

| Run | Span | Points | CPU |
|---|---|---|---|
| Typ, deck as it was, outside `signoff` beside the next run | 2.42 us | 311955 | 15.5 min |
| Typ, deck as it is, outside `signoff` | 2.42 us | 306668 | 12.1 min |
| Typ, `signoff sim` | 2.42 us | 306668 | 12.4 min |
| Fast, `signoff sim` | 1.88 us | about 239000 | 11.1 min |
| Slow, deck as it was, outside `signoff` | 2.95 us | 374620 | 17.8 min |
| Slow, `signoff sim` | 2.95 us | about 375000 | 14.1 min |

A point takes 2.3 to 2.8 ms of CPU under this load. The 10 minute budget of a run is therefore still missed on the shared machine, by 10 to 40 %. A run alone is commonly 1.5 to 2 times faster, which would bring every corner under it, but that was not measured. The span follows from the calibration itself (16 cycles of start-up in band A, then in each band 32 cycles of settling, 16 a code and 150 ns of narrow filter), and the time a point is mostly the MOS devices of the banks, the DAC, the divider stage and the comparator.

## Solver and idle drivers

The first 150 ns at typ was profiled again, with a SPARSE and a KLU run side by side on the shared machine. Each run took 19017 points and 76049 iterations (4.0 a point).

| Solver | Transient time | Device load | Matrix factor |
|---|---|---|---|
| SPARSE | 49.3 s | 43.3 s | 2.8 s |
| KLU | 48.0 s | 42.6 s | 2.3 s |

The device load is 88 % of the time, so the solver is not worth a change. The search select of the logic drove a kit inverter that nothing in the testbench reads, and it now ends in the digital domain like the bank outputs. That is 2 of about 170 MOS devices.

With the span pinned at one point every 8 ps, only a shorter span can bring the run under 10 minutes, and about 60 % of the span is the 16-cycle code steps. A shorter step needs a faster comparator first, because at typ the comparator already takes up to 99 ns to rise for 8 mV of overdrive (note "Peak detector matching and trip level"). The bias DAC with its supply loop adds devices to every point, and its effect on the time a point has not been profiled.

The last runs (`signoff sim`, CPU time of each ngspice process read every 10 s, three amp_cal runs side by side with a machine load of 6 to 8) took 10.8 min at typ, 10.0 min at fast and about 17.3 min at slow, and 10.3 to 11.8 min for five of the six mismatch samples. Sample 5 took 16.8 min, because band B ramped to code 15.

## Where a step goes at present

The first 150 ns of the typ deck was profiled again from the deck that `signoff sim` writes, with the two runs side by side on the shared machine (load 4 to 5).

| Deck | Accepted points | Iterations | Transient time | Device load | Per point |
|---|---|---|---|---|---|
| Pulse reference through a kit inverter | 19013 | 74700 | 56.4 s | 49.5 s | 2.97 ms |
| Sine reference on the clock bridge | 18771 | 73766 | 52.4 s | 45.8 s | 2.79 ms |

- The device load is 88 % of a step, and the analog blocks at the 8 ps maximum step are nearly all of it. The `.measure` and `echo` lines were not timed on their own. They run between the transient segments on the 13 saved vectors, and each `stop` condition is one comparison a point.
- The reference fed only the clock bridge of the logic, through 50 ohms and a kit inverter. Each corner of the pulse was a breakpoint, after which ngspice takes a few short steps, so the pulse added 1.3 % of the points. The reference is now a sine on the bridge, which sets no breakpoint and needs no inverter. Its rising edges are at the same times at typ (4.41 ns plus whole periods) and move by less than 0.1 ns at slow and fast, where the bridge threshold sits off the middle of the supply.
- The same sine deck took 47.7 s beside another run a little later, so single runs of this length differ by up to 10 % in CPU time on this machine, and the count of points is the firmer measure of the change.
- What remains of the logic is the co-simulation, its bridges and the six kit inverters of the DAC code, DACHOLD and DIVRST, which the DAC and the divider need as their drivers.

## Span of a run

The span at typ in the run of 9c61127 is 2.21 us. The logic sets 82 % of it, and the testbench the rest.

| Part | Set by | Span at typ |
|---|---|---|
| Reset and the first clock edge | testbench | 78 ns |
| Start-up wait at code 15 | `START_WAIT`, 16 cycles | 107 ns |
| Settling wait at code 0, band A | `WAIT`, 32 cycles | 213 ns |
| Codes 1 to 5, band A | `STEP`, 16 cycles each | 533 ns |
| Narrow filter, band A | testbench | 150 ns |
| RUNCAL low and the restart | testbench and logic | 16 ns |
| Settling wait at code 0, band B | `WAIT` | 213 ns |
| Codes 1 to 7, band B | `STEP` | 747 ns |
| Narrow filter, band B | testbench | 150 ns |

- The full-scale figures are read in reset, and the reset cannot be shortened. The DC solution has the DAC at code 0 (VB 0.8644 V, the code 0 level of the model bench's bias deck), because the logic's outputs are low until its first clock edge at 4.4 ns. VB then rises through the wide filter and still moves in the reading window. It averaged 0.969 V over 20 to 30 ns and 1.027 V over 58 to 68 ns, and the peak grew from 1.262 V (48 to 58 ns) to 1.273 V (58 to 68 ns). The full-scale figures, and the current saving taken against them, are therefore read before VB has settled at code 15. A profile deck that held code 15 from the DC solution, with the logic replaced by sources, read a peak of 1.290 V over 58 to 68 ns. It was left open here, because a fix moves the figure of the current saving row. The section "Full scale after VB has settled" gives the fix.
- The 150 ns of narrow filter after each calibration stayed, because VB still moved by 0.05 to 2.2 mV within them (`vb_settle_mv` in the run of 9c61127). They are now 40 ns (section "Cuts with the 32-cycle dwell").
- The second calibration already starts from code 0 without the start-up wait, two reference cycles after the readings of band A.
- Each calibration runs until CALDONE rises, so the span follows the waits and the dwell a code of `rtl/amp_cal.sv`. The stop time of the transient was 5 us, which a dwell of 32 cycles a code would exceed at slow (codes 9 and 12 give 5.4 us). It became a bound of 20 us, which holds both calibrations up to code 15 at a dwell of up to 90 cycles, and is now 8 us. The readings of each band rest on the measured crossing of CALDONE, so a run that reaches the bound stops with an ngspice error instead of printing figures from the middle of a ramp.

## Results with the sine reference

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner X --samples 0`. The typ run before is the same command on the deck of 9c61127 (its figures equal those of the CI run), and the fast run before is the CI deck of 9c61127, rerun in ngspice outside `signoff` beside the fast run after (its command line is not recorded).

| Figure | Typ A before | Typ A after | Typ B before | Typ B after | Fast A before | Fast A after | Fast B before | Fast B after |
|---|---|---|---|---|---|---|---|---|
| `cal_code` | 5 | 5 | 7 | 7 | 3 | 3 | 4 | 4 |
| `f_cal_ghz` | 4.88878 | 4.88878 | 4.70312 | 4.70312 | 4.87680 | 4.87662 | 4.69263 | 4.69263 |
| `amp_pk_v` | 0.817056 | 0.817038 | 0.808016 | 0.807722 | 0.762726 | 0.762746 | 0.729527 | 0.729589 |
| `vc_over_rail_v` | 0.403153 | 0.403192 | 0.398891 | 0.398696 | 0.377887 | 0.377908 | 0.361678 | 0.361714 |
| `vce_pk_v` | 1.01231 | 1.01233 | 0.992569 | 0.992521 | 1.02081 | 1.02082 | 1.00230 | 1.00231 |
| `vb_settle_mv` | 0.1744 | 0.1809 | 0.3217 | 0.3245 | 0.0517 | 0.0504 | 0.0775 | 0.0721 |
| `vb_rest_mv` | 0.1886 | 0.1875 | 0.2343 | 0.2415 | -0.0022 | 0.0232 | 0.0243 | 0.0397 |

| Figure | Typ before | Typ after | Fast before | Fast after |
|---|---|---|---|---|
| `amp_fullscale_pk_v` | 1.27287 | 1.27227 | 1.36556 | 1.36621 |
| `vce_fullscale_pk_v` | 1.08073 | 1.08076 | 1.11409 | 1.11415 |
| `current_saving_pct` | 34.378 | 34.364 | 45.659 | 45.625 |

Every amplitude moved by less than 0.05 %, the codes are the same, and VB moved by less than 30 uV. At slow, against the CI run of 9c61127, the codes (9 and 12) are the same, the frequencies moved by at most 0.6 MHz, the amplitudes moved by at most 0.06 % (band B 0.805283 V to 0.805698 V), and the current saving reads 15.64 % against 15.67 %, below its row at slow in both. Changes of this size follow from any change of the point pattern, because each peak is the largest sample in its window at 26 points a cycle, which can sit up to 0.7 % below the true peak in a single cycle.

| Run | CPU |
|---|---|
| Fast before and fast after, side by side (load 5 to 6) | 547 s and 540 s |
| Typ before (load 3 to 7) | 12.7 min |
| Typ after (load 4 to 5) | 10.4 min |
| Slow after (load 5 to 7), against 19.6 min in the CI run of 9c61127 (load 8) | 14.8 min |

The gain is about 1 to 2 %, as the count of points predicts. The typ runs did not run side by side, and most of their difference is the load. The 10 minute budget is met at fast and still missed at typ and slow on the shared machine. The six mismatch samples were not run. With a dwell of 32 cycles a code and the same codes, the code steps double and the span at typ grows from 2.21 us to 3.49 us, at slow from 3.17 us to 5.41 us and at fast from 1.68 us to 2.42 us, and the CPU time a run grows with it.

## Where a run goes with the 32-cycle dwell

The typ deck of the CI run of c648336 was rerun outside `signoff`, with ngspice's counters printed after each segment of the transient. The run took 19.1 CPU-min on the shared machine (load 7 to 9), which is about 1.5 to 2 times a run alone.

| Segment | Span | Points | Iterations a point | CPU | Per point |
|---|---|---|---|---|---|
| Reset and full-scale read | 68 ns | 8514 | 3.63 | 23 s | 2.71 ms |
| Band A, start-up wait, settling wait and codes 1 to 5 | 1397 ns | 174620 | 3.33 | 484 s | 2.77 ms |
| Band A, narrow filter | 150 ns | 18755 | 3.45 | 54 s | 2.89 ms |
| RUNCAL pause | 13 ns | 1675 | 3.42 | 4 s | 2.49 ms |
| Band B, settling wait and codes 1 to 7 | 1710 ns | 213788 | 3.21 | 550 s | 2.57 ms |
| Band B, narrow filter | 150 ns | 18755 | 3.43 | 58 s | 3.07 ms |

- Every segment sits at 125.0 points a ns, which is the 8 ps maximum step, with 3 rejected points in the run. The reference and the logic's events add no points.
- The device load is 82 to 88 % of each segment, factor and solve 7 %. The analog blocks are nearly all of it.
- The two ramps are 88 % of the CPU. Their length is 32 reference cycles a code, set by the logic, and the testbench can cut only the reset, the narrow-filter reads and the pause, about 11 % of the span.
- Over 50 ns of the start-up on a scratch deck, a 2 ps or 8 ps print step gave the same points (6263 and 6261). KLU in place of SPARSE gave 19.4 s against 22.9 s, within what two runs of this length differ on this machine. With the logic, its bridges and the clock removed and the six kit drivers held by sources, the same span took 27.8 s against 31.6 s, so the co-simulation and its bridges are about a tenth of a point. None of these was kept.

## Full scale after VB has settled

The DC solution had the DAC at code 0, because the logic's outputs are low until its first clock edge. VB then rose for tens of nanoseconds, and the full scale was read from 58 to 68 ns while it still moved (1.273 V at typ against 1.290 V with code 15 held from the start).

The DC solution now holds the four DAC code lines at code 15 (`.ic`), which is the logic's reset code, so VB and the slow nodes of the DAC start at their full-scale levels (VB 1.0455 V at typ). The lines are free from the first time point. The reference phase puts the first clock edge at 0.2 ns, so the lines sit at code 0 for about 0.5 ns only. Reset is released at 3 ns, and the full scale is read in the logic's start-up wait, where code 15, the wide filter and a running divider are the operating point of fallback mode. The run pauses when CODE3 falls at the end of that wait and reads over the 10 ns that end 1 ns earlier (110 to 120 ns at typ).

We judge VB settled when its mean over the reading window differs from its mean over the 10 ns before by less than 0.1 mV, printed as `vb_fullscale_drift_mv`. It was -0.010 mV at typ and -0.013 mV at slow (fast in the results below). On a scratch deck at typ with this start, VB moved from 1.0425 V (0 to 10 ns) to 1.0367 V (60 to 70 ns) and 1.0365 V (150 to 160 ns), as the oscillating core draws base current, and the peak settled at 1.2946 V within 0.1 %.

With this start, the calibration in band A ends one code higher at typ and slow (6 against 5, 9 against 8). VB at a given code depends on the DAC's history (pending item `dac_vb_creep`), and the DAC now enters the ramp from a settled code 15 instead of from its code-0 DC solution. The real logic holds code 15 throughout reset, so the new start is the nearer of the two. It adds one code step (213 ns) to band A at typ and slow.

## Cuts with the 32-cycle dwell

- The figures after each calibration are read over 30 to 40 ns after CALDONE instead of 140 to 150 ns. The code has been held for 32 cycles by then, and VB moves only through the DAC's slow creep. In one typ run that read both windows, the band A peak was 0.8568 V at 40 ns and 0.8589 V at 140 ns (VB 0.9508 and 0.9511 V), and the band B peak 0.8075 V and 0.8083 V. The difference is under 0.3 %, far inside the 0.68 to 0.92 V window. `vb_rest_mv` now takes the slope over the last 30 ns.
- Reset lasts 3 ns instead of 70 ns, since the full scale is read in the start-up wait.
- The transient's bound is 8 us instead of 20 us. Both calibrations up to code 15 at the 32-cycle dwell take 7.0 us, so a run that never sees CALDONE fails after 8 us of simulated time instead of 20 us.

Together these remove 287 ns of span, 8 % at typ, while the higher code in band A adds 213 ns at typ and slow.

## Results with the settled full scale

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner X --samples 0`, against the CI run of c648336. CPU is that of the ngspice process, with the machine load given. The six mismatch samples were not run.

| Figure | Typ before | Typ after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| `cal_code` A, B | 5, 7 | 6, 7 | 8, 11 | 9, 11 | 3, 4 | 4, 5 |
| `amp_pk_v` A, B | 0.825, 0.842 | 0.857, 0.807 | 0.818, 0.803 | 0.842, 0.783 | 0.764, 0.734 | 0.800, 0.784 |
| `amp_fullscale_pk_v` | 1.275 | 1.295 | 1.019 | 1.119 | 1.374 | 1.378 |
| `vb_fullscale_drift_mv` | | -0.010 | | -0.013 | | -0.001 |
| `current_saving_pct` | 33.87 | 34.11 | 14.32 | 20.86 | 46.21 | 44.34 |
| Span | 3.49 us | 3.42 us | 4.98 us | 4.91 us | 2.42 us | 2.57 us |
| CPU (load) | | 18.4 min (2 to 3) | | 26.7 min (4 to 9) | | 15.6 min (2 to 3) |

Every amplitude, collector-over-rail and collector-emitter row is met at the three corners, and the current saving at fast. At fast both bands also end one code higher, so the span grows. The 10 minute budget is still missed by 1.5 to 2.7 times on the shared machine, because the ramps at 32 cycles a code are nearly all of the run.
