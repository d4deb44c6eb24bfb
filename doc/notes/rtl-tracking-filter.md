# Loop filter gains, gears and hand-over

`pi_filter` holds the integrator with a 10-bit fraction (`FRAC`) and sums the proportional term into it before a first-order sigma-delta, so the fraction of both reaches the fine bank as a duty cycle. The fine code at the bank moves on the reference edge after the one whose TDC word produced it. The thermometer decode of the three MSBs is `7'h7f >> (7 - fine[6:4])`.

## Gains

The weights are in fine LSB for each magnitude of the TDC code e.

| \|e\| | Tracking, proportional | Tracking, integral | Acquisition, proportional | Acquisition, integral |
|---|---|---|---|---|
| 1 | 13/128 | 1/1024 | 2 | 1/32 |
| 2 | 8 | 2/8 | 16 | 2/8 |
| 3 | 16 | 3/8 | 24 | 3/8 |
| 4 | 24 | 3/8 | 32 | 4/8 |
| 5 | 32 | 3/8 | 40 | 5/8 |

The sign arbiter acts as a bang-bang detector in lock, so the inner tracking weights set the bandwidth and peaking. They were chosen with the model at every corner (see "Bandwidth above 3 MHz at slow and the inner tracking weights"). The outer weights act only on steps of more than one TDC LSB. The integrator is clamped to 0 and 127 + 1023/1024.

The acquisition gear hands over to tracking after 16 sign changes among errors of one code, counted without an error of two codes or more in between. The lock flag counts only cycles in the tracking gear.

## Hand-over

In tracking, an integrator above 119 steps the coarse code up and subtracts the band step, and one below 8 steps it down and adds it. The landing point must stay at least 16 LSB from the far end, so the hand-over fires only inside the overlap of the two bands. The loop then re-acquires in the acquisition gear. After 128 further cycles in tracking, the distance that the integrator has moved from its landing point is taken off the band step (up) or added to it (down), clamped to 64 to 104 LSB. The band step starts at 84 LSB after reset, the middle of the 72 to 96 LSB measured over corners and bands.

The bit-true copy in `tidra/model.py` must follow the tables, `FRAC`, the clamp, the gear rule, the hand-over with its refinement delay, the sigma-delta and the decode. The cocotb case `filter_copy_bit_true` compares it with the RTL edge by edge, band step included.

## Outer integral weights

With outer integral weights of 1/32, 1/16, 3/32 and 1/8 LSB, the cocotb case `preset_start` did not lock within its 134 cycles (model, default `Parameters`). That case is the register path of the whole-loop transistor run, which starts in tracking 2 fine LSB slow with the divider 39 ps late. The phase error came back inside one TDC LSB within 8 cycles, but the remaining 2 LSB of frequency error was taken up only by the rare codes of 2, at 1/32 LSB each, and every such code restarted the lock count.

We raised the outer integral weights to those of the acquisition gear. `preset_start` then locked after 75 cycles, and the whole cocotb run kept passing apart from the filter copy, which follows the earlier weights (run: `make cocotb` with the model's default `Parameters`, model).

### Overshoot of the integrator from codes 4 and 5

With the inner weights at 27/256 and 1/1024 LSB, `preset_start` no longer locked at fast within its 134 cycles. Traced cycle by cycle in the cocotb bench (seed 61, parameters of the fast corner of the CI run of 9c61127, model), the case runs as follows:

| Cycles | Phase error | Code | Integrator | What happens |
|---|---|---|---|---|
| 3 to 10 | 39 to -4 ps | +5 to +1 | 60 to 63.0 | The preset errors are taken up, and codes 5 to 2 add 3.0 LSB to the integrator |
| 11 to 24 | -8 to -15 ps | -1 | 63.0 | The frequency needs about 61.9, so the DCO runs fast and the phase walks to the lag threshold |
| 25, 26 | -15 ps | -2 | 62.5 | Two codes of -2 take 1/2 LSB and restart the lock count |
| 27 to 88 | -10 to -15 ps | -1 | 62.5 to 62.4 | The inner code takes 1/1024 LSB a cycle, so the phase walks back to the lag threshold |
| 89, 90 | -15.5 ps | -2 | 62.2 | The lock count restarts at 62 of its 64 cycles |
| 160 | -5 ps | -1 | 61.9 | Lock, 26 cycles after the window |

The phase step of 39 ps, not the frequency step, gave the excess. Codes 4 and 5 come from phase errors of 3 TDC steps or more, and at 4/8 and 5/8 LSB they leave the integrator about 1.1 LSB high at fast and 0.6 to 0.9 LSB high at typ and slow. At typ and slow the case passed only because the walk across the inner code took longer than the lock count. The phase there walked from -3 to -22 ps at 0.2 ps a cycle after the lock flag rose, the same walk that `loop_full` shows in its hold window (see "Wander of the whole transistor loop at typ").

We now give codes 3 to 5 of the tracking gear 3/8 LSB. The outer weights were compared on a copy of the case in Python (filter copy, plant and lock count, which repeat the cocotb run of seed 61 edge by edge), with the inner weights at 27/256 and 1/1024 LSB and seeds 61 to 72. The figures are cycles to lock, and "none" means no lock within 200 cycles:

| Integral weights of codes 2 to 5 | typ | slow | fast |
|---|---|---|---|
| 2/8, 3/8, 4/8, 5/8 (before) | 74 to 75 | 75 | 73 to 171 |
| 3/8, 3/8, 4/8, 5/8 (seeds 61 to 63) | 74 to 136 | 135 to 138 | 89 to 147 |
| 2/8, 2/8, 3/8, 3/8 | 74 to 75 | 75 | 74 |
| 2/8, 3/8, 3/8, 3/8 (chosen) | 74 to 75 | 75 | 73 to 74 |
| 3/8, 3/8, 3/8, 3/8 | 74 to 75 | 75 | 74 |
| 1/8 each (seeds 61 to 63) | 144 to none | 160 to 171 | 186 to none |

With the inner weights at 13/128 and 1/1024 LSB and the chosen outer weights, the same 12 seeds lock after 74 to 75 cycles at every corner. The case stays sensitive to its starting errors with every set. With the chosen weights and 1 or 3 LSB instead of 2, or 20 or 60 ps instead of 39 ps, it locks after 74 to 152 cycles, because the integrator is then off by a different amount. A run-length rule that raised the inner integral weight after 16 equal signs locked the case in 91 cycles but left a limit cycle of about 260 cycles and 10 ps peak-to-peak at typ, so it was not kept.

The whole cocotb run at each corner's parameters (`tb/cocotb/run.py` with the `model_parameters.json` of the CI run) then passes every case but one cold start a corner, the same case as in the CI run:

| Corner | `preset_start`, cycles to lock | Hold error | Lock time | Fallback | Hand-over error |
|---|---|---|---|---|---|
| typ | 75 | 13.3 ps | 8.92 µs | 7.40 µs | 21.9 ps |
| slow | 75 | 11.0 ps | 11.05 µs | 7.04 µs | 27.6 ps |
| fast | 74 | 7.3 ps | 6.78 µs | 6.64 µs | 15.5 ps |

## Acquisition hand-over to tracking

The first cut handed over after 8 consecutive errors of one code. With the 8 LSB proportional step of that gear, a run of one-code errors of a single sign still held a frequency error of several LSB, and the integrator entered tracking up to 8 LSB off. The tracking gear took that up slowly, and in the first cocotb runs the calibrated cold start at 150 MHz took 11.0 µs (model defaults). Counting 64 errors instead brought it to 6.5 µs, but the lock flag then rose in the acquisition gear.

We now count sign changes, give the inner acquisition code 2 LSB and 1/32 LSB, and count lock only in tracking. The worst cold start in the same run is 7.8 µs calibrated and 5.2 µs in fallback, including 1.3 µs of power-up.
