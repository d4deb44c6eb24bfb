# DCO phase noise estimate (`dco_pn`)

The `dco_pn` testbench estimates the DCO's phase noise at 1 MHz offset from transient charge kicks and `.noise` runs on the schematic. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate built from simulated sensitivities and device noise, not a simulated spectrum.

The testbench is one command, `python3 -m tidra.phase_noise dco_pn`, which runs its decks through the corner's header and netlist. The DCO sits at fine code 64 in the band nearest 4.8 GHz (from `dco_tune`), loaded by the first divider stage, the output buffer with 150 fF a side and the peak detector. Bank and DAC lines come from two kit inverters through 10 Ω, and HOLD from a third.

## Method

1. The calibrated bias code is the code that the logic freezes, the lowest code at which the comparator output is high. Each trip read starts one code from the DC solution at HOLD low, with the detector's output and VREF on the comparator through 5 fF wire estimates, and reads the comparator after 200 ns, which is the logic's dwell of 32 reference cycles less the two cycles of its synchroniser. An output above VDD/2 counts as a trip. The walk starts at the code last frozen at the corner (6 at typ, 10 at slow, 4 at fast) and goes down while the code below trips, or up until a code trips, so the chosen code and the one below it have both been read. When code 15 does not trip, the code is 15, as in the logic's fallback.
2. A pushing run at HOLD high with the DAC reference current 2 % higher gives the frequency and VB over the last 4 ns before the kicks. With the same window of the kicked run it gives the pushing in Hz/V on VB.
3. One kicked run at HOLD high places 24 triangular charge kicks of 10 fC (about 2 % of the collector's peak charge) alternately on CP and on EP, eight cycles apart and walking through the cycle by 1/24 of a period. Each kick's phase step is read from lines fitted to the rising zero crossings of V(CP)−V(CN) before it and after three cycles of recovery. A fit of four harmonics gives the ISF of each node in rad/C. CN and EN take the ISF of CP and EP half a cycle later, by symmetry.
4. The collector and emitter voltages at 16 phases of the last cycle before the kicks are held by DC sources in a `.noise` deck, with VB held at its measured value. A behavioural source sums the currents of the held sources, each weighted by its node's ISF at that phase less its mean, and its output noise at the oscillation frequency gives the part that the cycle's harmonics fold down. A second sum, weighted by the mean ISF alone, gives the low-frequency part at 1 MHz, flicker noise included. Both are averaged over the 16 phases, and L(f) is their sum over 2(2πf)².
5. The bias DAC's output noise on VB at 1 MHz, HOLD high, with the DCO at rest as its load, goes through the measured pushing as K²S/(2f²).

The two parts are added in power and printed with their sum.

## Caveats

- The held bias points put the inductors' DC paths across the held nodes, so the de-Q resistors carry a DC current that the oscillating circuit does not. Any flicker noise that the resistor model gives for it is counted in the low-frequency part.
- The mean-ISF weighting of the low-frequency part treats each phase's noise as if it were present all cycle. For white sources this equals the exact cyclostationary result, and for flicker sources it errs high.
- The DAC deck counts the DCO's base shot noise in its VB noise as well, which the core part already holds through the base network. The error is on the high side.

## Figures

| Figure | Meaning |
|---|---|
| `pn_1mhz_dbc` | Phase noise at 1 MHz at the calibrated code, estimate |
| `core_dbc`, `vb_dbc` | Core and tank part, VB part |
| `bias_code` | Calibrated code found by the testbench |
| `cal_swing_v`, `cal_over_vref_mv` | Differential peak and detector output less VREF at the end of the trip read at that code |
| `below_over_vref_mv`, `detector_trip_v` | Detector output less VREF one code lower, and the peak at which the line through the two reads reaches VREF |
| `trip_reads` | Trip reads made by the walk |
| `pushing_mhz_per_v` | Frequency against VB at that code |
| `vb_noise_nv` | DAC noise on VB at 1 MHz, nV/√Hz, HOLD high |
| `isf_rms_cp_rad_per_pc`, `isf_rms_ep_rad_per_pc`, `isf_dc_cp_rad_per_pc` | ISF of the kicked nodes |
| `pn_fullscale_dbc`, `pn_cal_penalty_db` | Fast corner only: the same at code 15, and the calibrated figure less the full-scale one |
| `cpu_minutes` | CPU time of all decks of the run |

## Results

From the schematic with 275 Ω base resistors, `signoff sim signoff/tidra.toml dco_pn --corner X`, with the calibrated code from the trip reads.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `bias_code` | 6 | 10 | 4 | |
| `cal_swing_v` | 0.782 | 0.803 | 0.752 | |
| `cal_over_vref_mv`, `below_over_vref_mv` | +3.5, −11.8 | +5.8, −4.2 | +10.9, −7.2 | |
| `detector_trip_v` | 0.762 | 0.764 | 0.695 | |
| `f_ghz` | 4.794 | 4.794 | 4.779 | |
| `pn_1mhz_dbc` | −106.5 | −109.3 | −106.4 | −106 |
| `core_dbc` | −107.1 | −109.9 | −107.3 | |
| `vb_dbc` | −115.1 | −118.2 | −113.6 | |
| `pushing_mhz_per_v` | 346 | 200 | 459 | |
| `vb_noise_nv` | 7.2 | 8.7 | 6.5 | |
| `isf_rms_cp_rad_per_pc` | 0.630 | 0.585 | 0.643 | |
| `isf_rms_ep_rad_per_pc` | 0.248 | 0.214 | 0.269 | |
| `cpu_minutes` | 4.53 | 5.60 | 6.95 | 6 |

At the fast corner, code 15 gives −113.8 dBc/Hz (core −113.9, VB −129.4, pushing −74 MHz/V), so `pn_cal_penalty_db` is 7.4 dB against the 1 dB stretch row. Nearly all of it is in the core part. With the first design the figures were −114.5 dBc/Hz at code 15 and a penalty of 10.1 dB, and the calibrated swing was 0.83 V against 1.31 V at code 15 (3.9 dB), with the ISF on CP at 0.62 against 0.45 rad/pC (2.9 dB).

## Calibrated code from the comparator

Up to the CI run of c648336 the testbench took the lowest code whose swing after 20 ns reached a fixed 0.76 V. The detector, read settled with VREF at half its bias node, trips lower than that at fast (note "Peak detector trip with settled codes"), and the comparator was not in the testbench. The code now comes from trip reads of the detector and comparator themselves, as described under Method.

| Corner | Code, fixed 0.76 V | Code, trip reads | `pn_1mhz_dbc` before | After | `amp_cal` codes at 4.896 and 4.704 GHz (CI run) |
|---|---|---|---|---|---|
| Typ | 6 | 6 | −106.5 | −106.5 | 5 (4.888 GHz), 7 (4.703 GHz) |
| Slow | 10 | 10 | −109.3 | −109.3 | 8 (4.874 GHz), 11 (4.669 GHz) |
| Fast | 5 | 4 | −107.1 | −106.4 | 3 (4.875 GHz), 4 (4.691 GHz) |

At typ and slow the code is unchanged and so are the figures. At fast the comparator trips one code lower (0.752 V against 0.839 V at code 5), the core part loses 0.7 dB and the VB part 1.1 dB with the larger pushing, and the row keeps 0.4 dB of margin. `pn_cal_penalty_db` goes from 6.7 to 7.4 dB. The code at 4.79 GHz lies between the two codes that `amp_cal` freezes at every corner. `cal_current_saving` is a figure of `amp_cal`, which was not rerun (46.2 % at fast in the CI run).

Each trip read starts from the DC solution, so the detector reaches its output some 15 to 20 ns later than after the logic's step of one code, and VB has not had the slow rise that it shows after a ramp. A trip within a few millivolts of VREF can therefore be read one code higher than the logic freezes. At typ the comparator rose 146 ns into the read of code 6, with 3 mV of overdrive at the end.

The `model` testbench takes its supply code and locked pushing from the same calibrated code, so it now uses the trip reads as well. At fast (`signoff sim signoff/tidra.toml model --corner fast`, same machine load) its supply code went from 5 to 4 and the locked pushing from 405 to 459 MHz/V. `jitter_ps` moved from 0.850 to 0.874 ps, `peaking_db` from 1.13 to 1.18 and `dj_supply_ps` from 8.96 to 8.38 ps, which still misses its 3 ps row. Its `dco_pn` decks took 307 s against 109 s in the CI run, 2 to 3 minutes more a corner, which puts `model` (8.2 to 8.5 minutes in the CI run) past its 10-minute budget. `model` was not run at typ or slow, where the code is unchanged.

The trip reads cost most of the run, 85 to 115 s each for 200 ns at 5 ps (20000 points a 100 ns, 3.7 iterations a point, 89 % of it device load, no rejected points). The runs in the table shared the machine with five to seven other ngspice runs, and the pushing, kicked and noise decks, which were already in the testbench, took 30 % (typ) and 45 % (fast) longer than in the CI run of c648336. Scaled by those figures, the fast corner would take about 5.3 minutes at the CI run's load. A first fast run at lighter load took 6.49 minutes with four 20 ns amplitude runs (43 s) to choose the starting code. The walk now starts at the last frozen code instead, and a start that is off costs one more read for each code.

## Phase noise at the fast corner

The first design missed −106 dBc/Hz at fast by 1.6 dB. The core part dominates at every corner, and within it the low-frequency part (noise at the offset weighted by the mean ISF) is larger than the part folded down from the carrier (964 against 574 (rad/s)²/Hz in a rerun of the typ noise deck on the kicked run's waveform). That part holds the low-frequency noise of the bases and their 550 Ω resistors as the HBTs turn it into collector current, and any flicker noise. We have not split it by device yet. The VB part is 6 to 9 dB below the core part with the DAC's filter in its narrow state.

The row is now met at every corner. The attempts at fast, from the schematic:

| Attempt | Design | `pn_1mhz_dbc` at fast | Core, VB part | Kept |
|---|---|---|---|---|
| 1 | First design, 550 Ω base resistors | −104.4 | −105.1, −112.5 | no |
| 2 | Bias DAC with its supply loop | −105.8 | −106.4, −114.8 | no |
| 3 | 275 Ω base resistors, the DAC's replicas with them | −107.1 | −108.0, −114.7 | yes |

Attempt 3 gains 1.6 dB on the core part at fast, 0.9 dB on the whole at slow (−108.3 before) and nothing at typ (−106.5 before). The lower base resistance also moves the tank a little. In `dco_tune` (code 15) the fast bottom moved from 4.670 to 4.668 GHz and the slow top from 4.925 to 4.924 GHz, so `range_high_margin` at slow lost 1.3 MHz. Fine step (252, 267 and 284 kHz at fast, typ and slow), overlap (32.4, 26.4 and 23.1 %) and code memory (2.4, 0.6 and 3.7 %) stay met. The frequency at each corner's calibrated code fell by 0.02 to 0.03 %.

With the calibrated code from the trip reads, which is 4 at fast instead of 5, the same design gives −106.4 dBc/Hz at fast (core −107.3, VB −113.6), 0.4 dB inside the row.

A calibrated amplitude nearer the top of its window would gain more, about 1.7 dB at fast from the swing alone (0.92 V against 0.75 V).
