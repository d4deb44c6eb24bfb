# amp_cal testbench: two bands and run time

## Flow

The testbench calibrates twice in one transient, because the co-simulated logic can be started only once in an ngspice session.

1. The logic is held in reset for 70 ns. It then drives code 15 with the wide filter, which is the operating point of fallback mode, so the full-scale figures (`amp_fullscale_pk_v`, `vce_fullscale_pk_v` and the current) are read from 58 to 68 ns in band A.
2. After reset the logic calibrates in band A. The run pauses when CALDONE rises, runs 150 ns more with DACHOLD high and the narrow filter, and reads the figures over the last 10 ns.
3. RUNCAL is dropped for two reference cycles, the banks move to band B, and RUNCAL rises again. The logic calibrates from code 0 without the start-up wait, and the figures are read in the same way.

Band A is the coarse band that holds 4.896 GHz after calibration at the corner and band B the one that holds 4.704 GHz, both at fine code 63. The bank lines are held by two kit inverters through resistors, which the control section alters between the bands, so the logic's own bank outputs drive nothing. The corner is read from the coil Q parameter.

| Figure | Meaning |
|---|---|
| `amp_pk_v`, `vc_over_rail_v`, `vce_pk_v` | Differential peak, collector above VDCO, collector-emitter peak after calibration, printed once a band |
| `cal_code`, `f_cal_ghz` | Frozen code and the frequency in the reading window, once a band |
| `vb_settle_mv` | Move of VB from HOLD rising to the end of the reading window |
| `vb_rest_mv` | Move of VB still to come after the reading window, from its slope over the last 40 ns and the 0.24 us narrow time constant |
| `amp_fullscale_pk_v`, `vce_fullscale_pk_v` | Band A at code 15 |
| `current_saving_pct` | Core current of band A at the calibrated code against code 15 |

## Results

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner X --samples 0`. The slow run used the bands 29 and 21 and the DAC before its three noise filters, which change no DC level. The typ run used bands 21 and 12 and the fast run bands 11 and 3.

| Figure | Typ A | Typ B | Slow A | Slow B | Fast A | Fast B |
|---|---|---|---|---|---|---|
| `f_cal_ghz` | 4.844 | 4.643 | 4.848 | 4.647 | 4.863 | 4.700 |
| `cal_code` | 6 | 8 | 8 | 11 | 4 | 5 |
| `amp_pk_v` | 0.844 | 0.834 | 0.756 | 0.771 | 0.826 | 0.792 |
| `vc_over_rail_v` | 0.416 | 0.412 | 0.371 | 0.378 | 0.409 | 0.393 |
| `vce_pk_v` | 1.011 | 0.989 | 0.966 | 0.942 | 1.029 | 1.011 |
| `vb_settle_mv` | -3.8 | -2.8 | -1.5 | +1.5 | -3.1 | -3.2 |

| Figure | Typ | Slow | Fast |
|---|---|---|---|
| `amp_fullscale_pk_v` | 1.271 | 1.115 | 1.367 |
| `vce_fullscale_pk_v` | 1.069 | 1.019 | 1.106 |
| `current_saving_pct` | 33.9 | 26.4 | 43.0 |

The detector still trips low at slow (0.756 and 0.771 V) and was not changed. The six mismatch samples have not been run on this DAC and testbench.

## What failed on the way

- Started from `uic` with initial conditions on the DAC nodes, the first run showed no oscillation at full scale (1.6 nV of swing and 0.53 mA at 68 ns, typ). VB and the hold capacitor were near 0 V at the first time point, and the hold capacitor was still at 0.07 V at 68 ns, charging from the tracking replica. An unknown logic output maps to a high DACHOLD, so the empty capacitor also sat on VB until the first clock edge. The run now starts from the DC solution with only the tank kicked.
- The band choice was first taken from a straight line through the code-15 range ends of dco_tune. After calibration the bands sat lower: coarse 29 and 21 gave 4.848 and 4.647 GHz at slow (codes 8 and 11), and coarse 21 and 12 gave 4.844 and 4.643 GHz at typ (codes 6 and 8), 40 to 110 MHz below the line. At fast, coarse 11 and 3 gave 4.863 and 4.700 GHz (codes 4 and 5). The bench now uses 31 and 23 at slow, 23 and 15 at typ, and 12 and 3 at fast. These follow from the runs above. All three corners have since been run with them, and those figures are in the note "amp_cal testbench: time a step".

## Run time

The time a step was profiled on 100 ns of the first amp_cal deck at typ (ngspice CPU time, shared machine, from `uic`):

| Deck | CPU time | Steps |
|---|---|---|
| First deck, co-simulated logic and 21 kit drivers | 90.3 s | 16935 |
| Logic removed, control lines held by sources | 68.6 s | 16888 |
| Same, without the divider stage and output buffer | 42.0 s | 16890 |
| Same, without the detector and comparator | 42.6 s | 16888 |
| Same, without the coarse and fine banks | 37.7 s | 16888 |
| Same as the second row, 9 ps maximum step | 46.2 s | 11314 |

The time a step follows the device count (PSP through OSDI), about 40 us a MOS device a step, and the logic with its bridges and drivers adds about a quarter. A step costs 4 to 6 ms, so 8 CPU-minutes hold about 100000 steps, or 0.8 us at an 8 ps step. One calibration spans 16 cycles of start-up wait, 32 cycles of settling wait and 16 cycles a code, which is 1.3 to 1.8 us at the codes found, so two calibrations cannot fit in 8 minutes on this deck.

The changes kept:

- The bank lines take two kit inverters and resistors.
- The wide filter (13 ns) lets each step settle. The full scale is read in the reset window, so no extra run at code 15 follows, and the settling after HOLD is 150 ns, not 1 us.
- The second calibration skips the start-up wait.
- The maximum step is 8 ps (26 steps a cycle).

The slow run took about 37 minutes of one core for 2.95 us of simulated time, the typ run about 38 minutes for 2.6 us and the fast run about 35 minutes for 1.9 us (wall time of the single-thread runs on the shared machine). The settling wait, the bank drivers of the logic and the step control were revisited later, as described in "amp_cal testbench: time a step".
