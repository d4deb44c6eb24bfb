# Loop bench at every corner

The `loop` bench (`python3 -m tidra.loop loop`) stands in for the whole transistor loop at corners where a full settle would take too long. It settles the loop with a behavioural DCO and divider fitted at the corner, and runs the whole transistor loop for ten reference cycles started in lock, once with a phase step and once with a frequency step. The model is compared with both transistor runs.

## Runs

Every run is one ngspice deck at the corner, built from `benches/loop_full.sp` with the logic co-simulated as in `loop_full`.

| Run | Circuit | What it gives |
|---|---|---|
| `fine_24`, `fine_40` (typ) | DCO with its LDO, bias cell, bias DAC, first two divider stages and the output buffer (`benches/loop_dco.sp`), at fine codes 8 below and 8 above the preset | Fine LSB at the preset codes |
| `tdc` | The model's TDC deck (`tidra.blocks`, part `tdc`) | Sign threshold, vernier thresholds and sign hysteresis |
| `pre_run` | Whole transistor loop, open, at the preset codes, to the divider's second edge after its release | DCO frequency, release latency, divider rise time, delay from the reference source to START, the first divider edges |
| `pre_run_behavioural`, `settle` | Behavioural DCO and divider, transistor TDC, reference buffer, rails, bias and DAC | `settle_locked` |
| `phase_open` | Whole transistor loop, open, at the preset codes, under the phase step's reference edges | Open-loop trajectory of both steps, DCO frequency over the window |
| `phase_step`, `freq_step` | Whole transistor loop, tracking gear, ten placed reference edges after the release | `miscounts`, `correction_lsb`, the two model errors |

The behavioural DCO (`benches/behavioural/dco.sp`) reads its bank codes from the control lines and puts its frequency on the tank nodes as a differential voltage of 0.1 V a GHz. The behavioural divider (`benches/behavioural/divider.sp`) integrates that frequency from its release and gives a DIV edge every 32 cycles, the first one after the transistor divider's release latency. The fit takes the DCO frequency at the preset codes from `pre_run`, the fine LSB from the two fine runs, and the divider's release latency and rise time (10 to 90 % of the clock rail) from `pre_run`. Because no node carries a 4.8 GHz waveform, the settle runs at steps of up to 100 ps.

## Stimulus

- The settle starts like `loop_full`, from the preset codes with DIV 39 ps late and the DCO two fine LSB slow.
- Phase errors are read at the TDC pins, DIV less START. The reference edges are placed from the pre-run's divider edges, continued at its DCO frequency where the pre-run ends, and from its delay of the reference source to START.
- The phase step places the first reference edge so that DIV lags START by the TDC deck's sign threshold plus 3.5 mean vernier steps, with the reference at the pre-run's DCO frequency.
- The frequency step places DIV on the sign threshold, with the reference 15 times 306.2 kHz above the DCO's frequency over the phase step's window (the largest fine step at any corner), so at least 15 fine LSB at every corner. The phase then walks about 6 ps a cycle and reaches the outer codes within the window.
- The preset codes hold for two reference edges after the release, as the logic drops the first TDC word.
- The step runs end 1 ns after the falling edge of their tenth placed edge, because the logic writes the trace row of a clock edge at the falling edge after it. The open run ends 1 ns after START follows its eleventh placed edge, which gives the last divider edge of the window frequency.

## Figures

| Figure | Meaning |
|---|---|
| `settle_locked` | 1 when the lock flag was high at each of the last 64 reference edges of the behavioural settle |
| `miscounts` | Divider periods of both transistor runs in which the DCO did not give exactly 32 rising crossings |
| `correction_lsb` | Mean fine code over the last three cycles of the phase step less the preset, positive toward the step |
| `phase_step_error_pct`, `freq_step_error_pct` | Largest difference of the model's correction from the transistors', over the window, in percent of the transistors' correction at its end |

The transistor correction is the phase error less the open-loop error, which is the divider edges of `phase_open` read against the step's own reference edges. The open run carries the DCO's drift after start-up and the pull of the reference edges on the divider edges (note "Model against the transistor steps at typ") into both terms. The frequency step reuses the phase step's open run, because an open run of its own changed its row by 0.4 % at typ and costs a whole-deck run. The model runs the bit-true filter copy around the noiseless plant, from the transistor run's first error, with its DCO at the open run's frequency over the window, and its correction is taken against its own straight open-loop line.

## Presets

The presets are read from short runs of `benches/loop_dco.sp` at the whole-loop time step, so they carry the 0.5 % warp of trapezoidal integration. Each run is 10 ns and costs about 4 s of CPU. The bias code is the one `amp_cal` freezes at the corner, full scale at slow.

| Corner | Coarse, fine, bias | DCO at the presets (pre-run) | Reference |
|---|---|---|---|
| typ | 19, 32, 9 | 4.8004 GHz | 150.03 MHz |
| slow | 28, 56, 15 | 4.8011 GHz | 150.05 MHz |
| fast | 8, 32, 5 | 4.8045 GHz | 150.15 MHz |

The bias DAC that no longer steps VB when HOLD rises moved the DCO at the presets by −0.53 MHz at typ, −0.06 MHz at slow and −1.50 MHz at fast (10 ns runs of `benches/loop_dco.sp`, read from 6 to 10 ns). That is at most 7 fine LSB, so the presets were kept.

## Results

Schematic, from `signoff sim` of `loop` at each corner with the presets above, `start_replica` in the top level, the present `bias_dac`, and the model's TDC deck with START through `start_replica` and STOP from `retime`. The runs used a copy of `signoff/tidra.toml` whose `loop` bench also lists `start_replica` (note "Release path and START replica in band search"). The slow run was made before the behavioural cap was raised to 260 cycles, which it did not reach.

| Figure | Typ | Slow | Fast | Limit |
|---|---|---|---|---|
| `settle_locked` | 1 | 1 | 1 | 1 |
| `miscounts` | 0 of 18 | 0 of 18 | 0 of 18 | 0 |
| `correction_lsb` | 5.00 | 5.00 | 2.00 | at least 1 |
| `phase_step_error_pct` | 11.46 | 20.16 | 4.17 | 20 |
| `freq_step_error_pct` | 11.71 | 12.23 | 7.17 | 20 |
| Fine LSB | 238.87 kHz | 268.91 kHz | 214.22 kHz |  |
| DCO at the presets, pre-run | 4.7976 GHz | 4.7982 GHz | 4.8013 GHz |  |
| DCO over the window, open run | 4.7981 GHz | 4.7993 GHz | 4.8015 GHz |  |
| Reference of the settle | 149.94 MHz | 149.96 MHz | 150.05 MHz |  |
| TDC deck sign threshold | -5.25 ps | -6.15 ps | -4.02 ps |  |
| TDC deck mean vernier step | 11.85 ps | 14.92 ps | 9.86 ps |  |
| Behavioural settle, cycles with the hold | 227 | 156 | 234 |  |
| Behavioural wander in the hold window | 3.80 ps | 5.83 ps | 2.15 ps |  |

The behavioural settle now sets the lock flag near cycle 162 at typ and 169 at fast, where it set it near cycle 72 before, so the cap of 200 cycles cut the hold window at typ (38 cycles held). The cap is now 260 cycles. The settle does not use the TDC deck, so the lock moved with the DCO's frequency at the presets (the present DAC, 4.7976 GHz against 4.8003 GHz at typ) or with trtol 1 in the settle. The two were not run separately.

## CPU time

### Profile

Scratch copies of the typ decks were run outside `signoff`, reading ngspice's counters (`rusage all`), with six to seven other ngspice runs sharing the eight cores.

| Deck, span | Accepted points | Rejected points | Iterations | Transient time | Per point |
|---|---|---|---|---|---|
| Pre-run, 0 to 30 ns, trtol 1 | 3850 | 9 | 14587 | 53.0 s | 13.8 ms |
| Pre-run, 0 to 30 ns, `set xtrtol=7` | 3819 | 0 | 14434 | 49.8 s | 13.0 ms |
| Behavioural settle, 0 to 200 ns, `set xtrtol=7` | 2666 | 157 | 13586 | 32.8 s | 11.6 ms |

- The whole deck already steps at the 8 ps maximum (127 points a ns), so restoring trtol saves only the rejected points and about 1 % of the iterations. Every loop deck now sets it.
- Device evaluation is 89 to 91 % of the transient time. The whole deck takes 3.8 iterations a point at 3.3 ms each, and the behavioural settle 4.8 iterations a point at 2.2 ms each, because its transistor TDC, reference path, rails, bias, DAC and logic drivers remain.
- The maximum steps stay at 8 ps and 100 ps.
- The behavioural settle keeps trtol 1. With `set xtrtol=7` it stopped on a time step too small in the bias cell's HBT at typ (at 432 ns in the bench, at 106 ns in a copy run outside `signoff` with the DC hints of "Whole-loop deck had no DC solution"), and the same copy with trtol 1 ran past that point.

The phase-step deck of the CI run of c648336 at typ was rerun in ngspice outside `signoff` with a stop at each span boundary, with six to eight other ngspice runs on the eight cores. The spans are times in the deck, whose release falls at 62.0 ns and whose first placed edge at 72.2 ns.

| Span | Points | Transient time | Share |
|---|---|---|---|
| DC solution | | 4.0 s | 1 % |
| 0 to 62 ns, before the release | 7879 | 118.7 s | 43 % |
| 62 to 72 ns | 1263 | 17.2 s | 6 % |
| 72 to 133 ns, the ten edges read | 7744 | 119.8 s | 43 % |
| 133 to 142.1 ns, after the last edge read | 1154 | 16.3 s | 6 % |
| In all, with the DC solution | 18040 | 276.0 s | 15.1 ms a point |

- The span before the release is the same in the pre-run, the open run and both step runs, about 480 s a corner. It is not shared (see Dead time).
- The step runs now end 5.7 ns earlier and the open run about 2 ns earlier (Stimulus), which saves about 25 s a corner. No figure depends on the span cut.
- The behavioural settle with `set xtrtol=3` (the CI run's typ deck rerun outside `signoff`) locked after 138 cycles with 16935 points (1766 rejected) against 27860 at trtol 1, in 228 s against 299 s under another load. Its lock point moved from −10.02 ps to −4.07 ps and its wander from 5.78 ps to 6.84 ps, so the transistor TDC's timing in the settle moved by 6 ps. It was not kept.

### Dead time

- The pre-run ran to 13 cycles after the release only to give the open-loop trajectory. It now ends after the divider's second edge (75 ns instead of 142 ns at typ, 9563 points instead of 18003, 126 s instead of 240 s), and the open run under the phase step's edges gives the trajectory. Together they cost about 110 s more than the old pre-run, for the agreement in the note "Model against the transistor steps at typ".
- Every whole-deck run spends 62 ns before the release, of 75 to 142 ns. The DCO's amplitude is settled within 5 ns of the kick at typ (80 ns runs of `benches/loop_dco.sp` at the presets), but its frequency still rises by 0.58 MHz from 5 to 60 ns at typ and by 1.3 MHz from 45 to 115 ns at slow, with a time constant near 25 ns. A larger kick (±0.3 V) made the start worse. A release 20 ns earlier would save about 10 % of a corner but would more than double the drift inside the windows at slow, so it was not made.
- Each run starts from the DC solution. A state saved at the release cannot be reused, because ngspice cannot save or restore the co-simulated logic. A run restarted from node voltages would also start the logic with unknown outputs, which put the banks at code 0 until its first clock edge.
- The DC solution takes about 4 s a whole-deck run, so a saved operating point or node hints from the pre-run would save at most 16 s a corner. They were not made.

### Runs

CPU seconds of the runs in Results, with two to three of these runs and three to five other ngspice runs sharing the eight cores, so about 1.5 to 2 times the figures of a run alone.

| Run | Typ | Slow | Fast |
|---|---|---|---|
| Two fine runs | 10.6 s | 8.6 s | 11.7 s |
| TDC deck | 216.1 s | 199.1 s | 202.2 s |
| `pre_run` | 134.5 s | 122.1 s | 150.6 s |
| `pre_run_behavioural`, `settle` | 16.0 s, 493.6 s | 14.3 s, 302.4 s | 18.0 s, 561.6 s |
| `phase_open` | 266.8 s | 220.0 s | 300.2 s |
| `phase_step`, `freq_step` | 250.6 s, 294.0 s | 215.7 s, 250.9 s | 309.8 s, 382.7 s |
| In all | 1682.3 s (28.0 min) | 1333.1 s (22.2 min) | 1936.8 s (32.3 min) |

With the runs that end after their last read (`signoff sim` of `loop`, schematic, the circuits of c648336), every figure of the CI run came back unchanged at typ, slow and fast: `settle_locked` 1, `miscounts` 0 of 18, `correction_lsb` 4.67, 4.67 and 1.67, `phase_step_error_pct` 12.44, 20.36 and 4.43, `freq_step_error_pct` 12.01, 12.27 and 6.89, and `window_f_dco_ghz` 4.796835, 4.798198 and 4.800052. The open run lost 244, 234 and 252 points and each step run 714 to 717, against 18001 to 18057 points in the CI run. The CPU of these runs (1830.9 s at typ, 1810.0 s at slow, 1635.4 s at fast) is higher than the CI run's (1383.5 s, 1364.3 s, 1587.2 s), because eight to nine other ngspice runs shared the cores, so the cut is counted in points. At the CI run's 13 to 14 ms a point it is about 22 s a corner.

`loop_full` at typ took 1995 s in all (33.3 min): 131 s of pre-run, 1645 s of settle (124260 points at 13.2 ms), 197 s of TDC deck and 8 s of fine runs. The behavioural settle costs more than before because it keeps trtol 1 and now runs 156 to 234 cycles, and the model's TDC deck takes about 200 s instead of 100 to 130 s. The budget of 10 minutes a corner for `loop` is still missed by a factor of about 2 to 3. What is left is three whole-deck runs of 75 to 142 ns at 13 ms a point, the TDC deck and the behavioural settle. The span before the release in the four whole-deck runs is about a third of a corner, the TDC deck about a tenth and the behavioural settle about a quarter. The cut still open is an earlier release, which moves the DCO inside the windows at slow.

