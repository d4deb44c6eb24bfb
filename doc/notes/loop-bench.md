# Loop bench at every corner

The `loop` bench (`python3 -m tidra.loop loop`) stands in for the whole transistor loop at corners where a full settle would take too long. It settles the loop with a behavioural DCO and divider fitted at the corner, and runs the whole transistor loop for ten reference cycles started in lock, once with a phase step and once with a frequency step. The model is compared with both transistor runs.

## Runs

Every run is one ngspice deck at the corner, built from `benches/loop_full.sp` with the logic co-simulated as in `loop_full`.

| Run | Circuit | What it gives |
|---|---|---|
| `fine_40`, `fine_56` | DCO with its LDO, bias cell, bias DAC, first two divider stages and the output buffer (`benches/loop_dco.sp`), at fine codes 8 below and 8 above the preset | Fine LSB at the preset codes |
| `tdc` | The model's TDC deck (`tidra.blocks`, part `tdc`) | Sign threshold, vernier thresholds and sign hysteresis |
| `pre_run` | Whole transistor loop, open, at the preset codes, to 13 reference cycles after the divider's release | DCO frequency, release latency, the divider edges with the codes held |
| `pre_run_behavioural`, `settle` | Behavioural DCO and divider, transistor TDC, reference buffer, rails, bias and DAC | `settle_locked` |
| `phase_step`, `freq_step` | Whole transistor loop, tracking gear, ten placed reference edges after the release | `miscounts`, `correction_lsb`, the two model errors |

The behavioural DCO (`benches/behavioural/dco.sp`) reads its bank codes from the control lines and puts its frequency on the tank nodes as a differential voltage of 0.1 V a GHz. The behavioural divider (`benches/behavioural/divider.sp`) integrates that frequency from its release and gives a DIV edge every 32 cycles, the first one after the transistor divider's release latency. The fit takes the DCO frequency at the preset codes from `pre_run`, the fine LSB from the two fine runs, and the divider's release latency and rise time (10 to 90 % of the clock rail) from `pre_run`. Because no node carries a 4.8 GHz waveform, the settle runs at steps of up to 100 ps.

## Stimulus

- The settle starts like `loop_full`, from the preset codes with DIV 39 ps late and the DCO two fine LSB slow.
- The phase step places the first reference edge so that DIV lags it by the TDC deck's sign threshold plus 3.5 mean vernier steps, with the reference at the DCO's frequency over the window.
- The frequency step places DIV on the sign threshold, with the reference 15 times 306.2 kHz fast (the largest fine step at any corner), so at least 15 fine LSB at every corner. The phase then walks about 6 ps a cycle and reaches the outer codes within the window.
- The preset codes hold for two reference edges after the release, as the logic drops the first TDC word.

## Figures

| Figure | Meaning |
|---|---|
| `settle_locked` | 1 when the lock flag was high at each of the last 64 reference edges of the behavioural settle |
| `miscounts` | Divider periods of both transistor runs in which the DCO did not give exactly 32 rising crossings |
| `correction_lsb` | Mean fine code over the last three cycles of the phase step less the preset, positive toward the step |
| `phase_step_error_pct`, `freq_step_error_pct` | Largest difference of the model's correction from the transistors', over the window, in percent of the transistors' correction at its end |

The transistor correction is the phase error less the open-loop error, which is the pre-run's divider edges read against the same reference edges. The pre-run therefore carries the DCO's own drift after start-up into both terms. The model runs the bit-true filter copy around the noiseless plant, from the transistor run's first error, with its DCO at the pre-run's frequency over the window, and its correction is taken against its own straight open-loop line.

## Presets

The presets are read from short runs of `benches/loop_dco.sp` at the whole-loop time step, so they carry the 0.5 % warp of trapezoidal integration. Each run is 10 ns and costs about 4 s of CPU. The bias code is the one `amp_cal` freezes at the corner, full scale at slow.

| Corner | Coarse, fine, bias | DCO at the presets (pre-run) | Reference |
|---|---|---|---|
| typ | 19, 32, 9 | 4.8004 GHz | 150.03 MHz |
| slow | 28, 56, 15 | 4.8011 GHz | 150.05 MHz |
| fast | 8, 32, 5 | 4.8045 GHz | 150.15 MHz |

## Results

Schematic, from `signoff sim signoff/tidra.toml loop --corner X` with the presets above, the DC solution at the preset bias code and the release at 50 ns (`loop-bias-settling.md`).

| Figure | Typ | Slow | Fast | Limit |
|---|---|---|---|---|
| `settle_locked` | 1 | 1 | 1 | 1 |
| `miscounts` | 0 of 18 | 0 of 18 | 0 of 18 | 0 |
| `correction_lsb` | 5.00 | 5.33 | 2.00 | at least 1 |
| `phase_step_error_pct` | 31.53 | 38.34 | 29.05 | 20 |
| `freq_step_error_pct` | 40.76 | 51.99 | 33.62 | 20 |
| Fine LSB | 238.9 kHz | 269.0 kHz | 215.6 kHz | |
| TDC deck sign threshold, mean vernier step | 0.97 ps, 13.02 ps | 1.50 ps, 17.71 ps | 0.69 ps, 9.90 ps | |
| Behavioural settle, cycles with the hold | 137 | 138 | 137 | |
| Behavioural wander in the hold window | 7.31 ps | 9.47 ps | 6.17 ps | |

The model agreement is still missed at every corner, for the causes in `loop-model-agreement.md`.

## CPU time

Each whole-deck run steps at the 8 ps maximum throughout, about 18000 steps for a run to 13 cycles after the release, at 12 to 17 ms a step. The runs were made while two to seven other ngspice runs shared the eight cores.

| Run | Typ | Slow | Fast |
|---|---|---|---|
| Two fine runs | 8.7 s | 12.9 s | 9.9 s |
| `tdc` (model's TDC deck) | 129.5 s | 128.2 s | 103.9 s |
| `pre_run` | 222.3 s | 216.9 s | 268.1 s |
| `pre_run_behavioural`, `settle` | 13.0 s, 217.1 s | 11.2 s, 199.6 s | 12.7 s, 237.4 s |
| `phase_step`, `freq_step` | 226.2 s, 271.2 s | 233.4 s, 229.7 s | 300.9 s, 264.9 s |
| In all | 1088 s (18.1 min) | 1032 s (17.2 min) | 1198 s (20.0 min) |

The earlier typ run took 3224 s. The release at 50 ns instead of 100 ns takes about a quarter off each whole-deck run, and the behavioural settle now locks near cycle 72 instead of 160, because its DIV edge has the transistor divider's rise time. The rest of the difference is the load on the machine.

The budget is 10 minutes a corner, which four whole-deck runs of 18000 steps cannot meet at 12 ms a step. Two cuts are left, neither tried yet:

- A release at 20 ns takes about 3700 steps off each of the three runs. The DCO is flat from 5 ns at fast, but moves by 0.34 MHz after 20 ns at typ and by 1.55 MHz after 30 ns at slow (`loop-bias-settling.md`), which the model's constant frequency over the window does not follow.
- The two step runs could start from a state saved at the end of the pre-run's release instead of from the DC solution, if the co-simulated logic can be restored with it.
