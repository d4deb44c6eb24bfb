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

The transistor correction is the phase error less the open-loop error, which is the pre-run's divider edges read against the same reference edges. The pre-run therefore carries the DCO's own drift after start-up (about 4 MHz over the window at typ) into both terms. The model runs the bit-true filter copy around the noiseless plant, from the transistor run's first error, with its DCO at the pre-run's frequency over the window, and its correction is taken against its own straight open-loop line.

## Results

Schematic, from the second `signoff sim signoff/tidra.toml loop --corner typ` (tree at ddf3ee9 with the working changes of that time, logic with the start-up sequencer and the fractional tracking gains). Slow and fast have not been run.

| Figure | Typ | Limit |
|---|---|---|
| `settle_locked` | 0 (flag set at cycle 160, held 19 edges before the 180-cycle cap) | 1 |
| `miscounts` | 0 of 18 divider periods | 0 |
| `correction_lsb` | 5.00 | at least 1 |
| `phase_step_error_pct` | 30.45 | 20 |
| `freq_step_error_pct` | 34.06 | 20 |
| Fine LSB, DCO at presets | 240.4 kHz, 4.7819 GHz | |
| TDC deck sign threshold, mean vernier step | 0.97 ps, 13.02 ps | |
| Phase step, first error and last | 42.2 ps, −1.6 ps | |
| Frequency step | 19.1 fine LSB, DIV from −3.1 ps to 25.1 ps (57.7 ps with the codes held) | |

| Run | CPU |
|---|---|
| `fine_40`, `fine_56` | 8.8 s, 8.3 s |
| `tdc` (model's TDC deck) | 270.8 s |
| `pre_run` | 701.0 s |
| `pre_run_behavioural`, `settle` | 33.3 s, 742.5 s |
| `phase_step`, `freq_step` | 732.2 s, 727.5 s |
| In all | 3224 s (53.7 min) against 20 min |

The whole deck ran at 25 to 30 ms a time step while six to seven other ngspice runs shared the eight cores, about twice the 12.5 ms a step measured on the first loop with the machine to itself. The behavioural deck is not much cheaper a step (16 ms), because the TDC, the rails, the output buffer and the co-simulated logic remain. The first `loop` run at typ ran past its 40-minute time-out in its frequency-step run and gave no figure.

After this run the behavioural settle was given 260 cycles and a divider edge fitted to the transistor divider's rise time (`loop-behavioural-edge.md`). Neither has been run in a whole `loop` run yet.
