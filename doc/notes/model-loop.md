# Sampled loop model and the model bench

`tidra/model.py` holds the loop model and `tidra/blocks.py` the short decks that size it at a corner. The model steps once a reference cycle. The DCO frequency comes from the measured bank tables, the TDC word from the measured thresholds, and the fine code from a bit-true copy of `rtl/pi_filter.sv`, so the model carries the RTL's latency of one reference cycle from the word to the bank.

## Plant

`Plant(parameters, f_ref_hz, seed)` keeps the DCO cycles counted since the last divider edge. At each reference edge it turns that count into the divider's error at the TDC pins (DIV minus REF, positive when the DCO is slow), adds the stimuli, the path delays and, while `search` is high, the replica delay, and only then wraps the error to the DIV edge nearest START. The seeded noise is added last and the error is quantised:

- Q0 is set when the error exceeds the sign threshold, which moves by half the hysteresis away from the last decision.
- Q1 to Q4 are set above the lead thresholds and Q5 to Q8 below the lag thresholds, so `tdc_error()` gives the code that `tidra_ctrl` makes.
- With the divider held in reset or the DCO not yet running, no STOP edge arrives and the word reads +5.

`cycle(coarse, fine, dac, div_rst, search, hold)` returns the word and the comparator bit of the edge that has just passed, then runs the DCO to the next edge at the new codes from `code_delay_s` after the edge. The bias code reaches VB through a first-order filter whose time constant follows `hold`, and the amplitude follows the filtered code and the band.

The frequency is the band's entry plus the fine entry, scaled by the cube of the band frequency over that of the band where the fine table was read, plus the bias code's pulling. The noise sources are white and drawn once a cycle from one seeded generator:

| Source | Parameter | Enters as |
|---|---|---|
| Reference buffer edge | `ref_noise_s` | time on REF |
| STOP stage and arbiter | `tdc_noise_s` | time at the TDC |
| DCO core | `dco_pn_1mhz_dbc`, the core part of the `dco_pn` estimate | white FM, c = L(1 MHz) x (1 MHz / f0)^2 |
| DCO rail | `ldo_noise_v` at 1 MHz | V through `push_vdco_hz_per_v` |
| VB | `dac_noise_v` at 1 MHz | V through `push_vb_hz_per_v` |

A supply sine reaches the loop by five paths, each with its own gain and phase. The rail paths are integrated exactly over each cycle, and the delay paths are taken at the edge:

| Path | Parameters |
|---|---|
| DCO rail | `ldo_psr` (complex, from AC) times `push_vdco_hz_per_v` |
| VB | `dac_supply` (complex, from AC) times `push_vb_hz_per_v` |
| Direct pushing from VDD | `push_vdd_hz_per_v`, with VB held |
| CML dividers on VDD | `div_vdd_s_per_v` on the DIV edge |
| Clock rail | `clock_ldo_psr` times `div_clock_s_per_v`, `ref_clock_s_per_v` and `lock_clock_s_per_v` |

## Filter copy

`FilterCopy` copies `pi_filter` register by register: `load()` is a clock edge with `load` high, and `step(error, enable)` is one with it low. It keeps the RTL's widths (a 20-bit integrator with 10 fraction bits), the unsigned landing compares, the band step refinement and the sigma-delta on the sum of the integrator and the proportional term. The cocotb test `filter_copy_bit_true` holds it against the RTL edge by edge.

## The model bench

`python3 -m tidra.model` runs the decks below at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes `model_parameters.json` in the run folder, runs the model at 147, 150 and 153 MHz and then `make cocotb` with that file. Other figures are the largest of the three. Every deck drives the block from kit inverters, sources behind resistors and its next stage as load.

| Deck | What it gives |
|---|---|
| `dco` | One transient with ten windows of 4.2 ns at bias code 15: bands 0, 16 and 31 at fine 0, band 16 at fine 127, and the rail and VDD steps and a bias code step from 15 to 13, each read against the rest windows around it. The pushing of that code step sets only the pull across the bias codes. The bias DAC has its own supply here, so the VDD step gives the direct pushing alone |
| `banks` | Differential capacitance of every coarse and fine cell at 4.8 GHz in AC |
| `bias` | VB and core current at each bias code, DC |
| `rails` | Complex gain from VDD to the DCO rail, the clock rail and VB, 100 kHz to 20 MHz, at the calibrated bias code and the band of the `dco_pn` decks |
| `noise`, `edge_noise` | Rail and VB noise at 1 MHz at the same code and band, and one reference-buffer edge's timing noise |
| `paths`, `release`, `replica` | DIV and REF edge delays against VDD and the clock rail, the divider's release latency at four DCO phases, and the START replica's extra delay in search |
| `tdc` | Sign, first and last vernier thresholds each side within +-100 ps of the path skew, the sign after each decision, and the sign with the clock rail 50 mV up |
| `power_up` | Bias and both LDOs from 0 V |
| `dco_pn` decks | The phase noise estimate of the `dco_pn` testbench at its calibrated bias code (note "DCO phase noise estimate", section "Method"), without the full-scale case that testbench adds at fast. They run before `rails` and `noise`, and their pushing on VB at that code is `push_vb_hz_per_v` |

The band table is a quadratic in 1/f^2 through the three band windows, spread over the codes by the cell capacitances, and the fine table scales the band 16 fine span by each code's share of the fine capacitance. The `tdc` deck drives START from `ref_buffer` through `start_replica` in tracking (SEARCH low from a kit inverter) and STOP from `retime`, as at the top, and gives every threshold as STOP minus START at the pins. The flop's clock runs at 600 MHz around each pair, because its dynamic node droops at 125 °C while the clock is low, and a clock held low for 1.6 ns moved the STOP edge by 38 ps at slow (note "TDC testbench threshold search", section "Open point: the flop clock between pairs"). The thresholds are searched with one pair a run, read 2.4 ns after the edges. The sign is then read after a +1 and after a -1, with the deciding pair one reference period ahead and Q read half a period after the test pair, when the logic captures it (see "Closed-loop peaking at slow from the sign hysteresis of the model's TDC deck"). The clock rail run reads the sign threshold against REFB, so `lock_clock_s_per_v` holds the replica's delay as well as the arbiter's. The two inner vernier thresholds each side are placed evenly between the first and the last, because every search run is a 4.7 ns transient of the whole TDC. The sign searches start over ±2 ps around the sign of the threshold search, and the deck is run again over ±4 ps when one of them ends at an edge. At typ, slow and fast they ended within 1.25 ps of that centre.

The loop figures come from the time-domain model in lock, with fixed seeds and fixed cycle counts:

- `jitter_ps` integrates the Welch spectrum of the DCO's time error from 10 kHz to 75 MHz, or to half the reference where that is lower, over 131072 cycles. It is a model estimate.
- `bw_mhz` and `peaking_db` come from a 0.5 ps reference phase tone at 13 frequencies from 0.1 to 16 MHz, 16384 cycles each, read by lock-in on the DCO's time error. The bandwidth printed is that of the reference frequency nearest either bound of the specification's row.
- `dj_supply_ps` is twice the lock-in amplitude for a 10 mV supply sine at 8 frequencies from 0.1 to 20 MHz. At the worst frequency each path is also run alone (`dj_150_vb_ps` and so on).

`lock_us`, `lock_fallback_us`, `logic_failures` and `handover_error_ps` come from the cocotb results. A missing or unreadable result fails the bench. A figure that cocotb leaves empty, because its cases failed, is not printed, so its row reads as not measured.

## Results

The figures below are from `signoff sim signoff/tidra.toml model --corner X`, run with the TDC deck and the phase noise decks described above, the supply paths at the calibrated bias code and the bias DAC and `amp_cal` as they stood at the time of the runs. The CPU times were taken with one or two other model runs and other work on the machine (load 5 to 7 on 8 cores), so a run alone takes about half to two thirds of them.

| Figure | Typ | Slow | Fast | Limit |
|---|---|---|---|---|
| `jitter_ps` (model estimate) | 0.37 | 0.22 | 0.69 | 2.0 |
| `dj_supply_ps` | 1.48 | 8.06 | 8.41 | 3.0 |
| `bw_mhz` | 2.442 | 3.468 | 1.295 | 0.8 to 3.0 |
| `peaking_db` | 0.95 | 0.62 | 1.35 | 2.0 |
| `logic_failures` | 0 | 0 | 0 | 0 |
| `lock_us` | 9.08 | 11.22 | 7.59 | 20 |
| `lock_fallback_us` | 7.40 | 7.04 | 6.66 | 20 |
| `handover_error_ps` | 22.2 | 27.9 | 15.6 | 40 |
| `supply_code`, `supply_band` | 6, 18 | 10, 27 | 5, 6 | |
| `tdc_sign_ps` | -5.25 | -6.15 | -4.02 | |
| `tdc_lead1_ps`, `tdc_lag1_ps` | 5.24, -19.43 | 5.30, -22.72 | 3.62, -14.80 | |
| `tdc_hysteresis_ps` | 0.00 | -0.01 | 0.00 | |
| `tdc_lock_clock_ps_per_mv` | -0.69 | -0.82 | -0.54 | |
| `dco_pn_1mhz_dbc` (core part) | -107.1 | -108.8 | -106.4 | |
| `fine_lsb_khz` | 250.5 | 236.4 | 292.2 | |
| `edge_noise_fs` | 33 | 52 | 24 | |
| CPU, `tdc` deck | 216 s | 218 s | 221 s | |
| CPU, phase noise decks | 111 s | 117 s | 116 s | |
| CPU, whole run | 9.4 min | 8.8 min | 10.1 min | 10 min |

- The supply figures and the paths behind them are in "Supply jitter above 3 ps from the bias DAC's supply gain" (Supply paths at the calibrated bias code).
- The fast run took 10.1 CPU-min, against 9.0 CPU-min for the run before. Moving the supply decks to the calibrated code added no run, and `rails` and `noise` took 4.8 s together. The unchanged decks took 5 to 20 % more this time (the `tdc` deck 221 s against 192 s), so the excess is the load on the machine. A fast run alone has not been timed.
- Every cocotb case passes at every corner with the confirming read of `amp_cal`. Before it, one `cold_start_calibrated` case a corner froze the bias code one above the expected one (note "Closed-loop cocotb cases at the measured parameters").
- With the hysteresis gone, the slow bandwidth rose from 2.47 MHz to 3.20 to 3.47 MHz, above the row's 3 MHz. The arbiter's timing noise at slow is 52 fs, so the bang-bang gain is set mostly by the DCO's own noise. The filter's inner weights are the place to trim it.
- The first slow run of this version stopped with "no band holds 4.7040 GHz with room for the fine code". `settled_codes` divided by the fine step of band 16, while the step goes as f^3, so at band 23 it placed the target outside the window of fine codes 16 to 111. It now uses the band's own step, as the plant does.

## Deck run time

In the CI run of 9c61127 the `tdc` and `release` decks took 207 s and 81 s of the 9.1 minutes of the typ run. Most of that went on three things the figures do not need:

- Each of the 42 `tdc` runs solved its own operating point, 309 Newton iterations through dynamic gmin stepping at typ, because the arbiters sit balanced at DC. A transient point takes about 3.1 iterations, so the 42 solutions cost as much as 4000 points.
- Each of the four `release` runs solved its own operating point. At typ it was reached only through source stepping, after dynamic and true gmin stepping had failed on the balanced latches of the held divider and the TDC, and it took 3477 iterations, against 4801 for the 7.5 ns transient that followed, and the transient went on 1.1 to 1.4 ns past the DIV edge that it measures.
- The three sign searches bisected from ±4 ps in five runs of 10.5 ns each, and every one of them ended within 1.25 ps of its centre at typ, slow and fast.

The decks now work as follows:

- A 20 ps run of the TDC body (`tdc_start`) gives the operating point of the search runs, and the `tdc` deck takes it as a `.nodeset` line for every node. Every run, the sign and rail runs included, then solves its operating point in a few iterations and without gmin stepping.
- The first release phase solves its own operating point, and the three later phases run in a deck of their own (`release_phases`) that takes it as nodesets. Every release run stops once DIV has passed 0.675 V after 2.5 ns, so its span is 6.1 ns at typ and 6.4 ns at slow, with 7.5 ns kept as the bound.
- The sign searches start over ±2 ps and take four runs each. Both brackets halve the same 0.25 ps grid about the centre, so the result is the same whenever the threshold lies inside ±2 ps. The wide search was not needed at any of the three corners.

`signoff sim signoff/tidra.toml model --corner X --samples 0`, schematic. Every entry of `model_parameters.json` and every printed figure except the CPU times are the same as in the CI run of 9c61127, at typ, slow and fast. The runs before shared the machine with seven others and the runs after with three to five, and the unchanged decks took about the same in both at typ and slow and 10 to 15 % less after at fast (`dco` 54.1 s against 55.4 s at typ, `paths` 34.3 s against 31.0 s at slow, `dco` 78.8 s against 68.3 s at fast).

| CPU | Typ before | Typ after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| `tdc`, with `tdc_start` | 206.8 s, 42 runs | 160.2 s, 39 runs | 211.0 s, 43 runs | 158.9 s, 40 runs | 199.6 s, 41 runs | 150.4 s, 38 runs |
| `release`, with `release_phases` | 80.6 s | 49.7 s | 53.0 s | 41.0 s | 75.6 s | 43.9 s |
| Whole run, wall time of the single thread | 9.1 min | 7.7 min | 8.7 min | 7.2 min | 9.5 min | 7.8 min |

The `dco_pn` search decks (`tidra/phase_noise.py`, 43 s at typ) and the `paths` deck, whose three runs also go through gmin stepping, were not changed.

## Limits of the model

- The core's phase noise is the `dco_pn` estimate at the calibrated bias code, in the band nearest 4.8 GHz at fine code 64, and is taken as white FM at every code.
- The TDC thresholds are referred to the pins, while the plant's reference edge is REFB. The replica's tracking delay (190 to 290 ps from fast to slow, `start_track_ps`) therefore moves only the lock point in the model, and it is missing from the search count, where the chip compares DIV with REFB plus that delay plus the replica. With the typ parameters of the model bench and every threshold moved by that delay (233.7 ps), so that the plant counts against START as the chip does, `make cocotb` failed 13 of 17 cases (every cold start, both calibration cases, `range_bottom_inside`, `band_top_targets`, `unlock_relock`, `preset_start` and `drift_handover`). The search residual is then -266 ps at typ, beyond the ±250 ps that the note "Closed-loop cocotb cases at the measured parameters" found the search to stand, so the replica's sizing must take the tracking delay into account before the plant is moved to START.
- The amplitude at each bias code is the amplitude at code 15 scaled by the core current from the DC sweep, and the detector trip is the design's 0.76 V.
- The start-up time of the DCO is read after a 2 mA, 80 ps kick, so a start from device noise is not covered.
- The output buffer's delay against VDD is not a path of the model.
- The VB and detector time constants, the bank's delay from the REF edge, the amplitude's slope across the bands and the temperature drift are the plan's figures, not readings of these decks.
