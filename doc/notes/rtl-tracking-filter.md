# Loop filter gains, gears and hand-over

`pi_filter` holds the integrator with a 10-bit fraction (`FRAC`) and sums the proportional term into it before a first-order sigma-delta, so the fraction of both reaches the fine bank as a duty cycle. The fine code at the bank moves on the reference edge after the one whose TDC word produced it. The thermometer decode of the three MSBs is `7'h7f >> (7 - fine[6:4])`.

## Gains

The weights are in fine LSB for each magnitude of the TDC code e.

| \|e\| | Tracking, proportional | Tracking, integral | Acquisition, proportional | Acquisition, integral |
|---|---|---|---|---|
| 1 | 1/8 | 1/512 | 2 | 1/32 |
| 2 | 8 | 2/8 | 16 | 2/8 |
| 3 | 16 | 3/8 | 24 | 3/8 |
| 4 | 24 | 4/8 | 32 | 4/8 |
| 5 | 32 | 5/8 | 40 | 5/8 |

The inner tracking weights are the first estimate for a bang-bang sign arbiter with about 0.4 ps of noise, and they set the bandwidth in lock. The outer weights act only on steps of more than one TDC LSB. The integrator is clamped to 0 and 127 + 1023/1024.

The acquisition gear hands over to tracking after 16 sign changes among errors of one code, counted without an error of two codes or more in between. The lock flag counts only cycles in the tracking gear.

## Hand-over

In tracking, an integrator above 119 steps the coarse code up and subtracts the band step, and one below 8 steps it down and adds it. The landing point must stay at least 16 LSB from the far end, so the hand-over fires only inside the overlap of the two bands. The loop then re-acquires in the acquisition gear. After 128 further cycles in tracking, the distance that the integrator has moved from its landing point is taken off the band step (up) or added to it (down), clamped to 64 to 104 LSB. The band step starts at 84 LSB after reset, the middle of the 72 to 96 LSB measured over corners and bands.

The bit-true copy in `tidra/model.py` must follow the tables, `FRAC`, the clamp, the gear rule, the hand-over with its refinement delay, the sigma-delta and the decode. The cocotb case `filter_copy_bit_true` compares it with the RTL edge by edge, band step included.

## Outer integral weights

With outer integral weights of 1/32, 1/16, 3/32 and 1/8 LSB, the cocotb case `preset_start` did not lock within its 134 cycles (model, default `Parameters`). That case is the register path of the whole-loop transistor run, which starts in tracking 2 fine LSB slow with the divider 39 ps late. The phase error came back inside one TDC LSB within 8 cycles, but the remaining 2 LSB of frequency error was taken up only by the rare codes of 2, at 1/32 LSB each, and every such code restarted the lock count.

We raised the outer integral weights to those of the acquisition gear. `preset_start` then locked after 75 cycles, and the whole cocotb run kept passing apart from the filter copy, which follows the earlier weights (run: `make cocotb` with the model's default `Parameters`, model).

## Acquisition hand-over to tracking

The first cut handed over after 8 consecutive errors of one code. With the 8 LSB proportional step of that gear, a run of one-code errors of a single sign still held a frequency error of several LSB, and the integrator entered tracking up to 8 LSB off. The tracking gear took that up slowly, and in the first cocotb runs the calibrated cold start at 150 MHz took 11.0 µs (model defaults). Counting 64 errors instead brought it to 6.5 µs, but the lock flag then rose in the acquisition gear.

We now count sign changes, give the inner acquisition code 2 LSB and 1/32 LSB, and count lock only in tracking. The worst cold start in the same run is 7.8 µs calibrated and 5.2 µs in fallback, including 1.3 µs of power-up.
