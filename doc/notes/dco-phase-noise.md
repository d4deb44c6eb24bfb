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

From the schematic, `signoff sim signoff/tidra.toml dco_pn --corner X`.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `bias_code` | 6 | 10 | 5 | |
| `f_ghz` | 4.798 | 4.797 | 4.789 | |
| `pn_1mhz_dbc` | −106.2 | −109.2 | −104.4 (missed) | −106 |
| `core_dbc` | −107.0 | −109.8 | −105.1 | |
| `vb_dbc` | −113.8 | −118.1 | −112.5 | |
| `pushing_mhz_per_v` | 344 | 198 | 406 | |
| `vb_noise_nv` | 8.4 | 8.9 | 8.3 | |
| `isf_rms_cp_rad_per_pc` | 0.632 | 0.580 | 0.625 | |
| `isf_rms_ep_rad_per_pc` | 0.241 | 0.212 | 0.238 | |
| `cpu_minutes` | 3.65 | 3.55 | 6.12 | 6 |

At the fast corner, code 15 gives −114.5 dBc/Hz (core −114.6, VB −129.8, pushing −48 MHz/V), so `pn_cal_penalty_db` is 10.1 dB against the 1 dB stretch row. Nearly all of it is in the core part. The calibrated swing is 0.83 V against 1.31 V at code 15 (3.9 dB), and the ISF on CP is 0.62 against 0.45 rad/pC (2.9 dB). The rest comes from the noise currents at the two sets of bias points.

## Phase noise at the fast corner

The estimate misses −106 dBc/Hz at fast by 1.6 dB (attempt 1 of 3, the design as it stands). The core part dominates at every corner, and within it the low-frequency part (noise at the offset weighted by the mean ISF) is larger than the part folded down from the carrier (964 against 574 (rad/s)²/Hz in a rerun of the typ noise deck on the kicked run's waveform). That part holds the low-frequency noise of the bases and their 550 Ω resistors as the HBTs turn it into collector current, and any flicker noise. We have not split it by device yet. The VB part is 6 to 9 dB below the core part with the DAC's filter in its narrow state.

Ways to gain at fast, not tried yet:
- A lower base resistance (550 Ω now) lowers the low-frequency part, but the DAC's replica is sized for 550 Ω, so the change must be made with the amplitude calibration.
- A calibrated amplitude nearer the top of its window (0.92 V against 0.83 V found at fast) gains about 0.9 dB from the swing alone.
