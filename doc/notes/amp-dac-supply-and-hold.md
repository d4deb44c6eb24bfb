# Bias DAC: full scale, supply rejection, noise and the hold filter

## Design

The bias DAC sinks a 50 uA floor and four binary cells of 10, 20, 40 and 80 uA from the 50 uA reference, and a PMOS mirror of gain 2 with a cascode on both sides feeds the replica HBT (Nx = 1). The replica current therefore runs from 100 uA at code 0 to 400 uA at code 15. The cascode gate comes from a dense PMOS diode on 10 uA, so it follows VDD and the mirror devices keep their source-drain voltage when the supply moves. The sinks are 4 um long for output resistance.

The base filter is a 500 ohm rppd with 10 pF on VB (wide), and a 150 pF hold capacitor that a PMOS switch connects to VB while HOLD is high (narrow). While HOLD is low, a second mirror output and a second replica keep the hold capacitor at the VB level, so it is never connected at an old level. The second replica's base resistor models only the core base resistors, because no base current flows into the hold capacitor. The series resistance to VB is the same in both states, so the frozen code gives the same VB after HOLD rises.

| Port | Function |
|---|---|
| `IB` | 50 uA reference from the bias block |
| `CODE3` to `CODE0` | Bias code, from kit inverters |
| `VB` | Base bias of both core devices |
| `HOLD` | High once the code is frozen (`DACHOLD` of the logic), selects the narrow filter |

The `bias_dac` testbench loads the DAC with the DCO at a middle band and prints, for every code with HOLD high, the core current, the VDD to VB gain at 1 MHz and the VB noise density at 1 MHz. It also prints both filter corners at code 8, read as the roll-off of the supply path, which enters as a current at the replica.

| Figure (schematic, `signoff sim ... bias_dac --corner typ`) | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| Core current | 1.68 mA | 3.81 mA | 5.03 mA |
| VDD to VB at 1 MHz (`vb_supply_db_code_N`) | -36.4 dB | -22.2 dB | -14.9 dB |
| VB noise at 1 MHz (`vb_noise_nv_code_N`) | 7.8 nV/rtHz | 8.6 nV/rtHz | 8.8 nV/rtHz |

The narrow corner is 0.66 MHz and the wide corner 10.4 MHz at typ. At slow and fast, code 8 gives -23.0 and -20.9 dB and 8.9 and 8.8 nV/rtHz, and the narrow corner is 0.51 and 0.88 MHz (same testbench at those corners).

## Full scale at the slow corner

The first DAC put 4.35 mA into the core at code 15 at the slow corner instead of the 5.8 mA that its ratio gives, because the output PMOS had 0.15 V across it and sat in triode. With the core in band 15 (4.57 GHz) that gave 0.61 V and `cal_fail`.

- The floor was raised from 30 to 50 uA, so every code carries 0.31 mA more in the core.
- The mirror devices are 144 and 288 um wide at 0.5 um, and the cascodes 0.13 um long, for headroom at code 15.
- The filter resistor fell from 2 kohm to 500 ohm, so the replica's base resistor fell from 37 to 12.4 kohm. This takes about 50 mV off the replica node at code 15.

The core now draws 5.0 mA at code 15 at every corner (DC, hand-run deck of the DAC loaded by the DCO at each corner's models). In amp_cal at slow the full scale in coarse band 29 (4.85 GHz) is 1.115 V, and calibration ends at code 8 there and at code 11 in band 21 (4.65 GHz).

The mirror still compresses at code 15 (5.0 mA against 6.2 mA at the full ratio), because VB needs 1.0 to 1.08 V there and the supply leaves 0.13 to 0.18 V. Most of VB is the core's own emitter drop (about 0.28 V across the 84 ohm de-Q resistor and L2 at 3 mA a side), which the replica copies.

## Supply rejection

We tried two mirrors before the one kept.

- Attempt 1, drain-matched mirror. The input PMOS was given the output's source-drain voltage through a PMOS level shift from the replica node, so the ratio holds in triode and a supply step moves both sides alike. The DC sweep at typ found a second stable state with the replica node at 1.18 V and 7.7 mA in the core at every code from 4 up. With both devices at a few millivolts the input side cannot carry its current, and the output side then runs fully on. Not kept.
- Attempt 2, cascoded mirror with the cascode bias from a 1 um wide PMOS diode and 0.5 um cascodes. At code 8 the output device took 0.12 V and left 0.07 V to the cascode, which sat in triode, and the gain at 1 MHz stayed at -16.5 dB (typ, HOLD low). Not kept.
- Attempt 3, the kept design, with a 2 um bias diode and 0.13 um cascodes. It gives -22.2 dB at code 8 against -18.8 dB for the first DAC (typ).

The cascode needs about 0.2 V, which is there below code 8 only. Rejection of 40 dB or more at the calibrated code needs about 0.15 V more headroom on VB, which can come only from the core (a smaller emitter drop) or from a rail above VDD.

## Noise on VB

The first version of this DAC gave 14.2 nV/rtHz on VB at 1 MHz at code 8 (typ), against about 3.6 nV/rtHz for -118 dBc/Hz at 490 MHz/V. The `.noise` contributions were the replica base resistor (7.0 nV/rtHz), the cascode bias diode (6.4), the reference diode (5.6) and then the mirror devices (2.8 to 4.1 each). Three filters were added, none of which carries DC current or slows a code step:

- 100 kohm and 20 pF on the sink gate line (80 kHz),
- 200 kohm and 10 pF from the cascode gate line to VDD (80 kHz),
- 40 pF across the replica base resistor.

This gives 8.6 nV/rtHz at code 8. What is left is mostly the mirror devices' own noise and the replica, which the 0.66 MHz corner attenuates by only about 0.56 at 1 MHz. A lower corner needs a larger hold capacitor or a lower replica impedance.

## Hold filter

VB moved by -1.5 and +1.5 mV (slow) and by -3.8 and -2.8 mV (typ) in the 150 ns after HOLD rose (`vb_settle_mv` in amp_cal). The reading window therefore opens before the narrow filter has fully settled. If the move is the start of an exponential with the 0.24 us narrow time constant, up to about 4 mV of VB is still to come at typ, which is about 3 % of the amplitude.

The slow amp_cal run was made before the three noise filters were added, which changes no DC level.
