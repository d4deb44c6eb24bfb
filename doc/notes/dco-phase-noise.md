# DCO phase noise estimate (`dco_pn`)

The `dco_pn` testbench estimates the DCO's phase noise at 1 MHz offset from transient charge kicks and `.noise` runs on the schematic. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate built from simulated sensitivities and device noise, not a simulated spectrum.

The testbench is one command, `python3 -m tidra.phase_noise dco_pn`, which runs its decks through the corner's header and netlist. The DCO sits at fine code 64 in the band nearest 4.8 GHz (from `dco_tune`), loaded by the first divider stage, the output buffer with 150 fF a side and the peak detector. Bank and DAC lines come from two kit inverters through 10 Ω, and HOLD from a third.

## Method

1. The calibrated bias code is the lowest code whose differential peak reaches 0.76 V, the detector's trip level, after 20 ns at HOLD low. It is found by bisection in four or five short runs. When code 15 does not reach it, the code is 15, as in the logic's fallback.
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
| `pushing_mhz_per_v` | Frequency against VB at that code |
| `vb_noise_nv` | DAC noise on VB at 1 MHz, nV/√Hz, HOLD high |
| `isf_rms_cp_rad_per_pc`, `isf_rms_ep_rad_per_pc`, `isf_dc_cp_rad_per_pc` | ISF of the kicked nodes |
| `pn_fullscale_dbc`, `pn_cal_penalty_db` | Fast corner only: the same at code 15, and the calibrated figure less the full-scale one |
| `cpu_minutes` | CPU time of all decks of the run |

## Results

From the schematic with 275 Ω base resistors, `signoff sim signoff/tidra.toml dco_pn --corner X`.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `bias_code` | 6 | 10 | 5 | |
| `f_ghz` | 4.794 | 4.794 | 4.784 | |
| `pn_1mhz_dbc` | −106.5 | −109.3 | −107.1 | −106 |
| `core_dbc` | −107.1 | −109.9 | −108.0 | |
| `vb_dbc` | −115.1 | −118.2 | −114.7 | |
| `pushing_mhz_per_v` | 346 | 200 | 405 | |
| `vb_noise_nv` | 7.2 | 8.7 | 6.4 | |
| `isf_rms_cp_rad_per_pc` | 0.630 | 0.585 | 0.583 | |
| `isf_rms_ep_rad_per_pc` | 0.248 | 0.214 | 0.243 | |
| `cpu_minutes` | 1.76 | 1.76 | 3.01 | 6 |

At the fast corner, code 15 gives −113.8 dBc/Hz (core −113.9, VB −129.4, pushing −74 MHz/V), so `pn_cal_penalty_db` is 6.7 dB against the 1 dB stretch row. Nearly all of it is in the core part. With the first design the figures were −114.5 dBc/Hz at code 15 and a penalty of 10.1 dB, and the calibrated swing was 0.83 V against 1.31 V at code 15 (3.9 dB), with the ISF on CP at 0.62 against 0.45 rad/pC (2.9 dB).

## Phase noise at the fast corner

The first design missed −106 dBc/Hz at fast by 1.6 dB. The core part dominates at every corner, and within it the low-frequency part (noise at the offset weighted by the mean ISF) is larger than the part folded down from the carrier (964 against 574 (rad/s)²/Hz in a rerun of the typ noise deck on the kicked run's waveform). That part holds the low-frequency noise of the bases and their 550 Ω resistors as the HBTs turn it into collector current, and any flicker noise. We have not split it by device yet. The VB part is 6 to 9 dB below the core part with the DAC's filter in its narrow state.

The row is now met at every corner. The attempts at fast, from the schematic:

| Attempt | Design | `pn_1mhz_dbc` at fast | Core, VB part | Kept |
|---|---|---|---|---|
| 1 | First design, 550 Ω base resistors | −104.4 | −105.1, −112.5 | no |
| 2 | Bias DAC with its supply loop | −105.8 | −106.4, −114.8 | no |
| 3 | 275 Ω base resistors, the DAC's replicas with them | −107.1 | −108.0, −114.7 | yes |

Attempt 3 gains 1.6 dB on the core part at fast, 0.9 dB on the whole at slow (−108.3 before) and nothing at typ (−106.5 before). The lower base resistance also moves the tank a little. In `dco_tune` (code 15) the fast bottom moved from 4.670 to 4.668 GHz and the slow top from 4.925 to 4.924 GHz, so `range_high_margin` at slow lost 1.3 MHz. Fine step (252, 267 and 284 kHz at fast, typ and slow), overlap (32.4, 26.4 and 23.1 %) and code memory (2.4, 0.6 and 3.7 %) stay met. The frequency at each corner's calibrated code fell by 0.02 to 0.03 %.

A calibrated amplitude nearer the top of its window would gain more, about 0.9 dB at fast from the swing alone (0.92 V against 0.83 V).
