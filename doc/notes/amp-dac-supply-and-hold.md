# Bias DAC: full scale, supply rejection and the hold filter

## Design

The bias DAC sinks a 50 uA floor and four binary cells of 10, 20, 40 and 80 uA from the 50 uA reference, and a PMOS mirror of gain 2 with a cascode on both sides feeds the replica HBT (Nx = 1). The replica current therefore runs from 100 uA at code 0 to 400 uA at code 15. The cascode gate is a dense PMOS diode on 10 uA, so it follows VDD and the mirror devices keep their source-drain voltage when the supply moves. The sinks are 4 um long for output resistance.

The base filter is a 500 ohm rppd with 10 pF on VB (wide, 13 ns with the replica resistance), and a 150 pF hold capacitor that a PMOS switch connects to VB while HOLD is high. While HOLD is low, a second mirror output and a second replica keep the hold capacitor at the VB level, so the capacitor is never connected at an old level. The second replica's base resistor models only the core base resistors, because no base current flows into the hold capacitor. The series resistance to VB is the same in both states, so the frozen code gives the same VB after HOLD rises.

| Port | Function |
|---|---|
| `IB` | 50 uA reference from the bias block |
| `CODE3` to `CODE0` | Bias code, from kit inverters |
| `VB` | Base bias of both core devices |
| `HOLD` | High once the code is frozen (`DACHOLD` of the logic), selects the narrow filter |

## Full scale at the slow corner

The first DAC put 4.35 mA into the core at code 15 at the slow corner instead of the 5.8 mA that its ratio gives, because the output PMOS had 0.15 V across it and sat in triode. With the core in band 15 (4.57 GHz) that gave 0.61 V and `cal_fail`.

- The floor was raised from 30 to 50 uA, so every code carries 0.31 mA more in the core.
- The mirror devices are 144 and 288 um wide at 0.5 um, and the cascodes 0.13 um long, for headroom at code 15.
- The filter resistor fell from 2 kohm to 500 ohm, so the replica's base resistor fell from 37 to 12.4 kohm. This takes about 50 mV off the replica node at code 15.

The core now draws about 5.0 mA at code 15 at every corner (DC, schematic, `bias_dac` figures `core_current_15_ma`). In amp_cal at slow the full scale in band 29 is 1.115 V (schematic, `signoff sim ... amp_cal --corner slow`), where it was 0.61 V in band 15 before. The collector-emitter peak at full scale at fast is given in the amp_cal results.

The mirror still compresses at code 15 (5.0 mA against 6.2 mA at the full ratio), because VB needs 1.0 to 1.08 V there and the supply leaves 0.13 to 0.18 V. Most of VB is the core's own emitter drop (about 0.28 V across the 84 ohm de-Q resistor and L2 at 3 mA a side), which the replica copies.

## Supply rejection

We tried two mirrors before the cascode.

- Attempt 1, drain-matched mirror. The input PMOS was given the output's source-drain voltage through a PMOS level shift from the replica node, so the ratio holds in triode and a supply step moves both sides alike. The DC sweep at typ found a second stable state with the replica node at 1.18 V and 7.7 mA in the core at every code from 4 up, because with both devices at a few millivolts the input side cannot carry its current and the output side then runs fully on. Not kept.
- Attempt 2, cascoded mirror with the cascode bias from a 1 um wide PMOS diode. At code 8 the output device took 0.12 V and left 0.07 V to the cascode, which then sat in triode, and the rejection at 1 MHz stayed at -16.5 dB (typ, HOLD low). A wider bias diode (2 um) and 0.13 um cascodes were kept.

The figures of the kept design are given by `bias_dac` as `vb_supply_N_db` for every code with HOLD high. From the hand-run DC and AC decks of the DAC loaded by the DCO we had, with HOLD high, -29 dB at code 4, -23 dB at code 8 and -15 dB at code 15 (typ), against -19 dB at code 8 for the first DAC. The cascode needs about 0.2 V, which is there below code 8 only. Rejection of 40 dB or more at the calibrated code of the slow corner needs about 0.15 V more headroom on VB, which can come only from the core (a smaller emitter drop) or from a rail above VDD.

## Hold filter

In amp_cal at slow, VB moved by -1.5 mV in the 150 ns after HOLD rose (band 29, code 8), so the tracking replica holds the capacitor within about one tenth of a code step.
