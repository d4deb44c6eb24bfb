# Closed-loop cocotb cases at the measured parameters

Band search releases the divider on a reference edge and reads the sign arbiter M cycles later. While `SEARCH` is high, START is meant to pass through a replica of the divider's release path, so that the count compares 32 M DCO cycles with M reference periods and nothing else. In the model the release path is `release_s` (first DIV edge after the release, less 32 DCO cycles) and the replica is `replica_s`.

The `paths` deck of the last `signoff sim signoff/tidra.toml model --corner fast` run gives a first DIV edge 2.98 ns after the reset falls (`release_s` = -3.69 ns, 14.3 DCO cycles at 4.8 GHz). This matches the 2.6 to 3.3 ns that the divider notes report for the transistor divider. The replica is not built, so the model bench sets `replica_s` to 0. The defaults (`release_s` = `replica_s` = 0.8 ns) do not show the problem, because there the replica cancels the release path exactly.

With the fast parameters, 16 of the 17 cocotb cases failed. The typ and slow parameters failed in the same way. Only `filter_copy_bit_true` passed.

## Cause, found one parameter at a time

Each group below was set back to its default with every other field left at the fast value, and `make -s cocotb` was run on the model. These runs used the plant from before the wrap fix described further down.

| Set back to default | Failures of 17 |
|---|---|
| `release_s` and `replica_s` | 0 |
| `release_s` alone | 14 |
| `replica_s` alone | 16 |
| `tdc_noise_s`, `ref_noise_s` | 16 |
| `band_hz`, `fine_hz` | 16 |
| `sign_s`, `lead_s`, `lag_s`, `hysteresis_s` | 16 |
| `push_vb_hz_per_v`, `bias_hz` | 16 |
| Power-up times | 16 |
| `amplitude_v` | 16 |
| `ldo_noise_v`, `dac_noise_v` | 16 |

In the other direction, the defaults with only the fast `release_s` fail 16 cases, and the defaults with only `replica_s` = 0 fail 11. The noise, tables, pulling, power-up and amplitude readings change no case. Every failure comes from the release path, which reaches the arbiter without a replica.

## Model fault, fixed

The plant wrapped the divider phase at 16 DCO cycles first and added the reference shift, the path delays and the replica afterwards. `preset_start` places the reference at `release_s` - 39 ps to make the divider lag by 39 ps. With `release_s` = -3.69 ns the plant first wrapped the phase to +2.98 ns and then added 3.73 ns, so the first word read 6.7 ns. `Plant.cycle` now adds every shift first and wraps the total to the DIV edge nearest START, as the arbiter pairs them. The tests `test_plant_wraps_after_the_reference_is_placed_on_an_early_divider` and `test_plant_wraps_the_search_sign_after_the_replica_delay` in `tests/test_model.py` fail on the old plant and pass on the new one. With the fix, `preset_start` passes at fast (lock after 73 cycles, 4.4 ps in hold), and the defaults give the figures recorded in the note "cocotb bench around the loop model" (7.77 µs, 5.24 µs, 18.8 ps) with no failure.

## Design fault, as it was found

During a count the DIV edge lies 2.98 ns after REF, 0.35 ns short of the arbiter's wrap at half a reference period (3.33 ns at 150 MHz). A slow DCO moves the edge later. It does not cross zero, it moves away from the wrap toward the early side instead, so the count reads "fast". The quiet plant at the fast parameters, started at the settled codes and counting M cycles after release, reads the signs below (1 means slow):

| DCO slow by (MHz) | -40 | 0 | 10 | 20 | 50 | 100 | 150 | 200 |
|---|---|---|---|---|---|---|---|---|
| M = 16 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| M = 32 | 1 | 1 | 0 | 0 | 0 | 1 | 1 | 0 |

A DCO that is slow by one to several bands therefore reads as fast. The search walks away from the target (coarse 23 in `drift_handover`, where the settled code is 6, and coarse 26 in `band_top_targets`, whose targets lie in band 16), the acquisition gear never settles, and the sequencer goes back to COARSE. That accounts for every cold start, both calibration cases, the four range cases, `band_top_targets`, `unlock_relock` and `drift_handover`. The 2 to 3 ns hand-over errors and the 60400 dropped cycles of `drift_handover` come from a loop that never locked, not from the hand-over logic.

The fix needed is the replica release path on START, with a delay equal to the divider's release latency (2.98 ns at fast, 2.6 to 3.3 ns over the corners), and a reading of that replica in the `paths` deck so that `replica_s` is measured rather than set to 0. The table below gives the cocotb results on the model with the fixed plant and the fast parameters, with `replica_s` set directly to the latency plus an offset.

| Replica minus latency (ps) | Failures | `lock_us` | `lock_fallback_us` | `handover_error_ps` |
|---|---|---|---|---|
| -500 | 9 | | | 2924 |
| -250 | 5 | | 6.13 | 12.8 |
| 0 | 0 | 9.07 | 6.73 | 12.6 |
| +250 | 1 | 8.89 | 7.27 | 12.0 |
| +500 | 10 | | | 3339 |

The replica must therefore track the divider to well under 0.25 ns over the corners and the reference range. A 0.25 ns mismatch reads like a 0.23 % frequency error in a count of 16, some 40 fine LSB. Releasing the divider on the falling reference edge without a replica is not enough. With that modelled as `release_s` + T/2 at 150 MHz (-0.35 ns) and `replica_s` = 0, 8 cases still failed.

## Design fault, fixed

Released on the rising edge, the first DIV edge comes 14 to 16 DCO cycles after the REF edge because the divider counts only 11 cycles from reset to its first edge, and the logic and divider delays add the rest. During search the divider is now released on the falling reference edge, which takes half a period out exactly, and the START replica (`start_replica`) matches what is left to within -165 to +166 ps. The release path, the replica and the residual at each corner are in the note "Release path and START replica in band search". In the model, `release_s` is now the latency less `release_cycles` DCO cycles (11.5, which scale with the DCO period), read from the falling REFB edge through the kit cells of the logic, and `replica_s` is the replica's search delay less its tracking delay. The harness passes the reset level from the falling edge on (`div_rst_late`), and the plant moves a release made there by half a period.

The `release` and `replica` decks were run through `tidra.blocks` at each corner with the block netlists of the last `model` runs and `start_replica` added. Their three figures replaced those in each corner's `model_parameters.json`, and `make cocotb` was run on the result, with the band search end checks at 128 cycles:

| Figure | Fast | Typ | Slow | Defaults |
|---|---|---|---|---|
| Failures of 17 | 0 | 0 | 1 | 0 |
| `lock_us` | 7.30 | 8.40 | 9.17 | 8.16 |
| `lock_fallback_us` | 6.80 | 6.72 | 7.42 | 6.20 |
| `handover_error_ps` | 12.8 | 13.9 | 18.8 | 17.6 |
| `preset_start`, cycles to lock | 74 | 74 | 75 | |

The failure at slow is `cold_start_calibrated_150`, which locks but freezes bias code 14 where the trip lies at 13. The same kind of failure met `cold_start_calibrated_153` at typ and `cold_start_calibrated_147` at fast in runs with other replica delays. In each case the amplitude at the expected code lies only 0.08 to 0.27 % above the trip. `amp_cal` steps the code every 16 cycles (107 ns), and the VB filter (20 ns) and the detector (30 ns) leave about 7 % of a code step unsettled by then, so a trip that close to a code is read one code late. This does not involve the release path.

The test now takes the expected trip code in the band where the comparator was read (the coarse code during calibration). A fine search that moves one band afterwards keeps the calibrated code, as the sequencer intends. In one run at typ, calibration ran in band 21 and the loop locked in band 22 with the code of band 21, which the old expectation counted as a failure.

## Late trip, a confirming read that was not kept

With the TDC deck driven as the top level drives it and the bias DAC's supply loop, the model bench fails one case at every corner: `cold_start_calibrated_153` at typ, `_150` at slow and `_147` at fast, each freezing the code one above the trip with the amplitude 0.06 to 0.34 % above it. This is the late read described above, and the chip would take the same extra code step whenever the trip lies that close.

Attempt 2 for `logic_closed_loop` was a confirming read in `amp_cal`. When the comparator tripped at a code above 1, the code went back by one and the comparator was read again after the full 32-cycle wait, keeping the lower code if it tripped there. With the parameter files of the last `signoff sim signoff/tidra.toml model` run at each corner, `make cocotb` then passed every case (17 of 17 at typ, slow and fast), against one failure a corner before.

On transistors it failed. In the `amp_cal` runs of a `.ci/run` on a fresh clone of fac5efd, which was stopped once these runs had ended, the calibrated amplitude fell to 0.710 and 0.751 V at typ and 0.643 and 0.635 V at fast, below the 0.68 V limit, against 0.817 and 0.808 V and 0.763 and 0.730 V with the logic as it is (`signoff sim signoff/tidra.toml amp_cal` at each corner on the circuits of 872d18f). At fast the ramp tripped at code 3, went back to 2, and still read a trip there after 32 cycles. The peak detector falls much more slowly than it rises, so a read after a step down still sees the higher code. The confirming read was taken out again, and the row stays open.

A fix must read the lower code from below, for example with a longer wait at each code step, or make the detector fall as fast as it rises. The Icarus bench keeps the case that shows the late read (a comparator that trips at code 7 only after 20 cycles there), printed as a known miss until the logic meets it.

## Late trip, fixed with a longer code step

`amp_cal` now holds every code for 32 reference cycles (213 ns at 150 MHz), as long as the wait at code 0. This is attempt 3 for `logic_closed_loop`. In the model the code reaches VB through the 20 ns filter and the detector follows with 30 ns. The comparator bit that the ramp reads at the end of a step left the plant three cycles earlier (the cycle in which the plant returns it and the two synchroniser flops), so the two lags have the step less three cycles to settle. Stepped once a reference cycle as the plant steps them, they leave this share of a code step at the read:

| Step (cycles) | 147 MHz | 150 MHz | 153 MHz |
|---|---|---|---|
| 16 | 12.1 % | 12.8 % | 13.5 % |
| 28 | 0.89 % | 1.00 % | 1.12 % |
| 31 | 0.46 % | 0.52 % | 0.59 % |
| 32 | 0.37 % | 0.42 % | 0.47 % |

The 7 % given above for the 16-cycle step left out those three cycles. Thirty-two cycles is the shortest step that leaves less than 0.5 % at every reference frequency. The amplitude at the expected code lay 2.3 % (typ), 1.8 % (slow) and 3.8 % (fast) of a code step above the trip in the three cases that failed, so each is now read at its own code. On transistors VB follows a code with 17.7 ns after a 4.6 ns delay and the detector with 24 ns (note "amp_cal testbench: time a step"), which leaves about 0.14 % of a step after 32 cycles. What remains there is the comparator's decision time, 60 to 80 ns for 2 to 3 mV of overdrive, which raises the effective trip by about 0.015 V of amplitude at every code alike.

The cocotb bench on the model, run outside the `model` bench with the parameter files of the last CI run at each corner (command line not recorded), gives:

| Figure | Typ | Slow | Fast |
|---|---|---|---|
| Failures of 17 | 0 | 0 | 0 |
| `lock_us` | 9.59 | 12.58 | 7.46 |
| `lock_fallback_us` | 7.40 | 7.04 | 6.66 |
| `handover_error_ps` | 22.0 | 28.4 | 15.5 |

The three cases freeze codes 5, 13 and 4, the trip codes. In the Icarus bench the comparator that trips at code 7 only after 20 cycles now gives code 7, and that case is an ordinary check (`known_misses = 0`). Each calibration now takes 16 cycles more a code, which raised `lock_us` from 8.92, 11.04 and 6.82 us.

On transistors the settled read uncovered a trip at fast below the amplitude window, which the late read had hidden. Measured settled, the detector trips at 0.647 V at fast and 0.711 V at typ (note "Peak detector trip with settled codes"). This also explains attempt 2. The codes it kept gave 0.643 and 0.635 V at fast and 0.710 V at typ, within 0.012 V of the settled trip, where the comparator is marginal. Most of that failure therefore came from the low trip and not from a slow fall of the detector. The detector's VREF was raised to half of the bias node, described in the same note, and `amp_cal` then calibrates to 0.817 and 0.815 V at typ, 0.762 and 0.728 V at fast, and 0.840 and 0.800 V at slow.
