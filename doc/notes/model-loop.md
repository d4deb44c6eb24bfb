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
| DCO core | `dco_pn_1mhz_dbc` | white FM, c = L(1 MHz) x (1 MHz / f0)^2 |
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
| `dco` | One transient with ten windows of 4.2 ns at bias code 15: bands 0, 16 and 31 at fine 0, band 16 at fine 127, and the rail and VDD steps and a bias code step from 15 to 13 for the pushing, each read against the rest windows around it. The bias DAC has its own supply here, so the VDD step gives the direct pushing alone |
| `banks` | Differential capacitance of every coarse and fine cell at 4.8 GHz in AC |
| `bias` | VB and core current at each bias code, DC |
| `rails` | Complex gain from VDD to the DCO rail, the clock rail and VB, 100 kHz to 20 MHz |
| `noise`, `edge_noise` | Rail and VB noise at 1 MHz, and one reference-buffer edge's timing noise |
| `paths` | DIV and REF edge delays against VDD and the clock rail, and the divider's release latency |
| `tdc` | Sign, first and last vernier thresholds each side within +-100 ps, the sign after each decision, and the sign with the clock rail 50 mV up |
| `power_up` | Bias and both LDOs from 0 V |

The band table is a quadratic in 1/f^2 through the three band windows, spread over the codes by the cell capacitances, and the fine table scales the band 16 fine span by each code's share of the fine capacitance. The two inner vernier thresholds each side are placed evenly between the first and the last, because a threshold search costs about 300 time steps of the whole TDC.

The loop figures come from the time-domain model in lock, with fixed seeds and fixed cycle counts:

- `jitter_ps` integrates the Welch spectrum of the DCO's time error from 10 kHz to 75 MHz, or to half the reference where that is lower, over 131072 cycles. It is a model estimate.
- `bw_mhz` and `peaking_db` come from a 0.5 ps reference phase tone at 13 frequencies from 0.1 to 16 MHz, 16384 cycles each, read by lock-in on the DCO's time error. The bandwidth printed is that of the reference frequency nearest either bound of the specification's row.
- `dj_supply_ps` is twice the lock-in amplitude for a 10 mV supply sine at 8 frequencies from 0.1 to 20 MHz. At the worst frequency each path is also run alone (`dj_150_vb_ps` and so on).

`lock_us`, `lock_fallback_us`, `logic_failures` and `handover_error_ps` come from the cocotb results. A missing or unreadable result fails the bench. A figure that cocotb leaves empty, because its cases failed, is not printed, so its row reads as not measured.

## Results

The `.ci/run` of 9b6d649 gave the figures below, from the model with parameters from the schematic decks at each corner (the hysteresis, fine LSB and coarse step rows come from earlier single runs of the bench). Every cocotb case passes at the measured parameters, since the divider is released on the falling reference edge during search and the model carries the START replica (`tdc-start-replica`).

| Figure | Typ | Slow | Fast | Limit |
|---|---|---|---|---|
| `jitter_ps` (model estimate) | 0.37 | 0.75 | 0.54 | 2.0 |
| `dj_supply_ps` | 12.8 | 28.6 | 18.7 | 3.0 |
| `bw_mhz` | 2.998 | 2.474 | 1.508 | 0.8 to 3.0 |
| `peaking_db` | 1.16 | 6.80 | 1.21 | 2.0 |
| `logic_failures` | 0 | 0 | 0 | 0 |
| `lock_us` | 8.40 | 9.27 | 7.30 | 20 |
| `lock_fallback_us` | 6.74 | 7.30 | 6.80 | 20 |
| `handover_error_ps` | 13.9 | 18.8 | 12.8 | 40 |
| `fine_lsb_khz` | 252.0 | 238.1 | 291.9 | |
| `coarse_step_min_lsb` | 90.1 | 93.2 | 76.4 | |
| `tdc_hysteresis_ps` | 0.56 | 2.25 | 0 | |
| `edge_noise_fs` | 33 | 52 | 24 | |
| Run time, decks, model and cocotb | 5.4 min | 5.0 min | 5.6 min | 10 min |

The typ bandwidth at 153 MHz sits 2 kHz under its bound. The TDC deck takes about a third of the run time.

## Limits of the model

- The core's phase noise is not measured by this bench yet, so `dco_pn_1mhz_dbc` stays at -111 dBc/Hz, the plan's core figure.
- The amplitude at each bias code is the amplitude at code 15 scaled by the core current from the DC sweep, and the detector trip is the design's 0.76 V.
- The start-up time of the DCO is read after a 2 mA, 80 ps kick, so a start from device noise is not covered.
- The output buffer's delay against VDD is not a path of the model.
- The VB and detector time constants, the bank's delay from the REF edge, the amplitude's slope across the bands and the temperature drift are the plan's figures, not readings of these decks.
