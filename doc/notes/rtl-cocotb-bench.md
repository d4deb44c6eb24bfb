# cocotb bench around the loop model

`tb/cocotb/` closes `tidra_ctrl` in Icarus around `tidra.model.Plant`, one reference cycle a call. Just after each rising edge the codes that the edge produced go to the plant, and the TDC word and comparator bit it returns are on the pins before the falling edge that captures them. `make cocotb` runs it. It needs `TIDRA_MODEL_PARAMS`, a JSON file of the corner's `Parameters`, and writes `TIDRA_COCOTB_RESULTS`. A missing or unreadable parameter file fails the run before any simulation, and a bench that cannot build or run counts as failed.

Lock times include the plant's power-up time (`bias_up_s` plus the later of `ldo_up_s` and `clock_up_s`). The DCO oscillates `ldo_up_s + dco_start_s` after the bias, counted from the clock rail.

| Case | Passes when |
|---|---|
| `cold_start_calibrated_147/150/153` | Steps 0 to 5 in order, lock within 20 µs, held 200 cycles within 30 ps, code at the comparator's trip, no flag |
| `cold_start_fallback_147/150/153` | The same without CAL, code 15 |
| `calibration_fails` | Amplitude table scaled below the trip: `cal_fail`, code 15, lock |
| `calibration_low` | Amplitude table scaled so that code 0 trips: `cal_low`, code 0, lock |
| `range_bottom_inside`, `range_top_inside` | Target at fine 6 of band 0 and 122 of band 31: no `range_fail`, lock |
| `range_bottom_beyond`, `range_top_beyond` | Target 12 LSB below band 0 and 13 LSB above band 31: `range_fail` at the end band |
| `band_top_targets` | Fallback starts with the target at fine 120, 128, 136 and 145 of band 16: each locks within 20 µs with one search |
| `unlock_relock` | A 40 MHz jump unlocks, the bands are searched again, lock returns with the same bias code |
| `preset_start` | Register path from the codes nearest the target, 2 LSB slow and 39 ps late: lock within 134 cycles, held 66 |
| `drift_handover` | Free-running drift of 0.01 LSB a cycle, two hand-overs up and two down, lock never drops, phase error within 40 ps for 300 cycles after each |
| `filter_copy_bit_true` | `pi_filter` against `model.FilterCopy` over 6000 random TDC words: coarse, fine, gear and band step equal on every edge, at least two hand-overs and one refinement |

The results file holds `failures`, `lock_us` and `lock_fallback_us` (worst cold start of each mode, empty when one did not lock), `handover_error_ps`, `cpu_s`, `crashed_tests` and one entry a case with its figures.

## Results with the model's default parameters

| Figure | Value |
|---|---|
| Worst cold start, calibrated | 8.16 µs |
| Worst cold start, fallback | 6.20 µs |
| Largest phase error at a hand-over | 18.8 ps |
| `preset_start`, cycles to lock | 76 |
| Failures | 0 |

These come from `tb/cocotb/run.py` with `Parameters()` written to JSON (model, not a corner's block measurements), with the tracking weights of 13/128 and 1/1024 LSB and outer integral weights of at most 3/8 LSB. The hand-over error was 17.6 ps with the earlier weights. The figures at each corner's measured parameters are in the note "Sampled loop model and the model bench".
