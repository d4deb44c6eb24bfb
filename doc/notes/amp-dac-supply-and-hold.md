# Bias DAC: full scale, supply rejection, noise and the hold filter

## Design

The bias DAC sinks a 50 uA floor and four binary cells of 10, 20, 40 and 80 uA from the 50 uA reference, and a PMOS mirror of gain 2 with a cascode on both sides feeds the replica HBT (Nx = 1). The replica current therefore runs from 100 uA at code 0 to 400 uA at code 15. The cascode gate comes from a dense PMOS diode on 10 uA, so it follows VDD and the mirror devices keep their source-drain voltage when the supply moves. The sinks are 4 um long for output resistance.

The base filter is a 500 ohm rppd with 10 pF on VB (wide), and a 150 pF hold capacitor that a PMOS switch connects to VB while HOLD is high (narrow). While HOLD is low, a second mirror output and a second replica keep the hold capacitor near the VB level, so it is never connected at an old level. The second replica's base resistor models only the core base resistors, because no base current flows into the hold capacitor. The series resistance to VB is the same in both states, so the frozen code gives the same VB after HOLD rises.

While HOLD is high, a supply loop holds the replica current against ripple on VDD. The replica emitter is coupled through 20 pF into a common-emitter HBT stage, which is compared with a matched stage whose base is held. An NMOS pair with a PMOS mirror load turns the difference into a current at PCB, the bias diode of the output cascode XMCO, so the loop moves the cascode gate against the ripple. Every node of the loop that reaches the mirror is referred to VDD, and its input to ground, so the loop adds no supply path of its own. The input coupling sets the low end near 50 kHz, and 10 pF on PCB is the dominant pole. The loop draws about 140 uA from VDD, through the three 9.5 kohm resistors and the 20 uA tail from the sink gate line. Its tightest headroom is across the NMOS pair, 0.11 V at slow and 0.09 V at fast with 1.14 V (code 15), which is where the loop gain at slow is lost. While HOLD is low, two PMOS switches short the bases and the collectors of the two stages, so a code step is not taken for ripple and the pair stays balanced at PCB. At DC the loop carries no signal, and the core current at every code is within 0.1 % of the design without it at all three corners and at fast with 1.14 V.

XSH closes slowly. When HOLD rises its gate falls at once to about 0.8 V through 6.7 pF and then through 2 Mohm with 20 pF, so the switch passes through its threshold over about 10 to 40 us. The remaining offset between the hold capacitor and VB then reaches VB as a small slow current. The tracking replica's emitter resistor is 5 % below XRE, which centres that offset over codes and corners, because the main output also feeds the core's base current and the copy does not. With HOLD falling, a PMOS pulls the gate up at once.

| Port | Function |
|---|---|
| `IB` | 50 uA reference from the bias block |
| `CODE3` to `CODE0` | Bias code, from kit inverters |
| `VB` | Base bias of both core devices |
| `HOLD` | High once the code is frozen (`DACHOLD` of the logic), selects the narrow filter |

The `bias_dac` testbench loads the DAC with the DCO at a middle band and prints, for every code with HOLD high, the core current, the VDD to VB gain at 1 MHz and its largest value from 100 kHz to 20 MHz (`vb_supply_max_db_code_N`), and the VB noise density at 1 MHz. It also prints both filter corners at code 8, read as the roll-off of the supply path. Two transients follow with the tank damped so that the DCO stays at rest. A step from code 8 to 9 with HOLD low gives `code_step_mv` and `code_step_error_mv`, the error 107 ns (16 reference cycles) after the edge. HOLD rising at codes 0, 8 and 15 gives `hold_offset_mv_code_N`, the hold capacitor less VB before the edge, and `hold_step_mv_code_N`, the largest move of VB in the 60 us after it.

| Figure (schematic, `signoff sim ... bias_dac --corner typ`) | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| Core current | 1.68 mA | 3.81 mA | 5.03 mA |
| VDD to VB at 1 MHz (`vb_supply_db_code_N`) | -43.9 dB | -44.7 dB | -41.1 dB |
| Largest, 100 kHz to 20 MHz (`vb_supply_max_db_code_N`) | -41.0 dB | -34.7 dB | -30.2 dB |
| VB noise at 1 MHz (`vb_noise_nv_code_N`) | 6.8 nV/rtHz | 7.0 nV/rtHz | 7.0 nV/rtHz |
| Offset of H at rest (`hold_offset_mv_code_N`) | -1.55 mV | -3.61 mV | -3.57 mV |
| VB move after HOLD (`hold_step_mv_code_N`) | 0.27 mV | 0.29 mV | 0.28 mV |

The code step is 11.59 mV and is within 0.03 mV of its end 107 ns after the edge. The testbench takes 46 s of CPU at typ. The filter corners are now read from the impedance at VB, because the supply path no longer rolls off as a plain RC: 8.1 MHz wide, and 1.5 MHz narrow against the level at 200 kHz, where the loop has already lowered the replica's impedance. They cannot be compared with the 0.66 and 10.4 MHz read earlier from the supply path.

At slow and fast the same testbench gives, at codes 0, 8 and 15:

| Figure | slow | fast |
|---|---|---|
| Core current | 1.63, 3.78, 4.96 mA | 1.70, 3.78, 4.96 mA |
| `vb_supply_db_code_N` | -40.6, -36.3, -30.0 dB | -47.9, -50.0, -48.9 dB |
| `vb_supply_max_db_code_N` | -35.4, -30.6, -22.4 dB | -44.2, -41.1, -40.3 dB |
| `vb_noise_nv_code_N` | 7.6, 8.5, 8.6 nV/rtHz | 6.3, 6.3, 6.2 nV/rtHz |
| `hold_offset_mv_code_N` | +3.41, +5.97, +8.63 mV | -2.86, -6.08, -7.30 mV |
| `hold_step_mv_code_N` | 0.22, 0.24, 0.21 mV | 0.33, 0.36, 0.35 mV |
| `code_step_error_mv` (step) | -0.52 mV (13.2 mV) | +0.28 mV (10.1 mV) |

The calibration step settles more slowly at slow than before (-0.21 mV at 107 ns without the loop). The code step reaches both loop stages as a common-mode step through the 20 pF coupling capacitor, and the pair passes part of it to PCB, which XMCO now sees without the 200 kohm filter. The error is 4 % of the step. At fast it is the same as before (+0.30 mV). A first-stage load 30 % larger gave 5.5 dB more rejection at slow (-34.9 dB at 500 kHz, code 15) but an error of 0.76 mV at slow, so it was not kept.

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

The cascode needs about 0.2 V, which is there below code 8 only. At code 15 the output device has 40 mV and the cascode 110 mV across it at typ, so the stack acts as a resistance from VDD and passes the ripple as a current into the replica. More headroom would change the current at the top codes, which calibration and the loop presets rely on.

### Supply loop

The loop corrects the current at AC and leaves the DC transfer alone. Two versions were built.

- First version. The pair fed PCB directly, with its tail replacing the 10 uA sink of the bias diode, and the loop ran in both HOLD states. It gave -35 dB at code 15 (typ, 100 kHz), but the loop took a calibration step for ripple and held it back: from code 8 to 9 with HOLD low, VB was still 6.9 mV short 107 ns after the edge, against 0.1 mV for the DAC without the loop. The tail also set the PCB current, so the core current moved by 1 % until its width was trimmed. Not kept.
- Second version, kept. The active load makes the pair's output zero at balance, so XMB alone sets the bias diode current in both states, and HOLD shorts the two stages while it is low. Switches that took the pair off PCB instead kicked VB by up to 0.85 mV at the HOLD edge, because the pair's currents had to settle again, so the stages are shorted rather than the output.

VDD to VB of the kept version, loaded by the DCO at rest, 50 uA reference, HOLD high (hand-run AC deck, schematic), against the design without the loop:

| Corner, code | 500 kHz before | 500 kHz now | Largest, 100 kHz to 20 MHz, now |
|---|---|---|---|
| typ, 9 | -18.1 dB | -44.0 dB | -34.1 dB (20 MHz) |
| typ, 15 | -12.2 dB | -40.9 dB | -30.3 dB (20 MHz) |
| slow, 9 | -18.1 dB | -34.7 dB | -29.3 dB (20 MHz) |
| slow, 15 | -10.8 dB | -29.4 dB | -22.4 dB (20 MHz) |
| fast, 5 | -21.8 dB | -49.7 dB | -41.2 dB (20 MHz) |
| fast, 15 | -13.6 dB | -48.7 dB | -40.2 dB (20 MHz) |

Above 20 MHz the response stays within 0.4 dB of the design without the loop up to 100 MHz, with no peak. A 10 mV step on VDD moves VB by 0.08 to 0.14 mV at typ and 0.3 to 0.6 mV at slow (code 15) with no ringing, against 2.9 and 3.6 mV before. The model's `rails` deck, with the bias block and the LDOs on VDD, reads `dac_supply_db` -29.0 dB at typ and -24.4 dB at slow, against -9.6 and -10.3 dB. With it, `supply_jitter` in the model falls from 12.8 to 1.97 ps at typ (met) and from 28.6 to 10.99 ps at slow (see "Supply jitter above 3 ps from the bias DAC's supply gain").

## Noise on VB

The first version of this DAC gave 14.2 nV/rtHz on VB at 1 MHz at code 8 (typ), against about 3.6 nV/rtHz for -118 dBc/Hz at 490 MHz/V. The `.noise` contributions were the replica base resistor (7.0 nV/rtHz), the cascode bias diode (6.4), the reference diode (5.6) and then the mirror devices (2.8 to 4.1 each). Three filters were added, none of which carries DC current or slows a code step:

- 100 kohm and 20 pF on the sink gate line (80 kHz),
- 200 kohm and 10 pF from the cascode gate line to VDD (80 kHz),
- 40 pF across the replica base resistor.

This gave 8.6 nV/rtHz at code 8. What is left is mostly the mirror devices' own noise and the replica, which the 0.66 MHz corner attenuates by only about 0.56 at 1 MHz. The supply loop suppresses the mirror noise as it does the ripple but adds the noise of its input stages, and VB now reads 7.0 nV/rtHz at typ (code 9 and 15) and 6.3 nV/rtHz at fast (code 5), and 8.5 to 8.6 nV/rtHz at slow, where the loop gain is lowest. A lower figure needs a larger hold capacitor or a lower replica impedance.

## Phase noise at the fast corner

`signoff sim signoff/tidra.toml dco_pn --corner fast` (schematic, estimate) with the supply loop gives -105.8 dBc/Hz at code 5 (core part -106.4, VB part -114.8, 6.3 nV/rtHz, 408 MHz/V, 3.1 CPU-min), against -104.4 dBc/Hz before. The VB part gained 2.3 dB from the loop. The core part also reads 1.3 dB lower than the earlier figure, which this change does not explain, since other blocks on the tank were changed in the meantime. The row still misses by 0.2 dB.

The core's base resistors were then lowered from 550 to 275 ohm in a scratch copy, with the replica's base resistor at 10.2 kohm (8 x 275 ohm plus 16 x XRF) and the tracking replica's at 2.2 kohm. The core current per code stays within 0.31 % at all three corners (DC, hand-run). The same testbench at fast gives -107.1 dBc/Hz (core part -108.0, VB part -114.7, 3.1 CPU-min), so the base resistors are worth 1.6 dB on the core part. The change is not made in `dco_core`, because it also moves the DAC's replica and was measured only at fast and without amp_cal.

## Hold filter

VB moved by -1.5 and +1.5 mV (slow) and by -3.8 and -2.8 mV (typ) in the 150 ns after HOLD rose (`vb_settle_mv` in amp_cal), and by +5.5 mV at typ, code 9 in the whole-loop deck, which set the wander in "Wander of the whole transistor loop at typ". The tracking copy was not at VB, for two reasons:

- The main output also feeds the core's base current through XRF, so the replica carries less than the copy. With the core at rest, H sat 2.1 to 5.0 mV above VB at typ and up to 7.5 mV at slow.
- The oscillating core draws more base current than at rest, so VB falls while H does not. In 250 ns runs with the tank kicked and HOLD low, the offset grew to 6.7 mV at typ, code 8, 11.8 mV at typ, code 15, and 21.9 mV at slow, code 15.

The switch then shared the offset between the hold capacitor and VB within nanoseconds, and VB came back with the 0.24 us narrow time constant.

Now the tracking emitter resistor is trimmed, and XSH closes over tens of microseconds, so the offset drains into VB as a current that the DAC absorbs. The step was read in 100 us runs with the tank damped (hand-run, schematic), and the oscillating offset in the 250 ns runs above. The slow part scales with the offset, so it is given for the oscillating offset.

| Corner, code | Offset at rest | Offset oscillating | Edge kick | Slow part, oscillating | Settled |
|---|---|---|---|---|---|
| typ, 0 | -1.6 mV | -1.5 mV (no oscillation) | 0.27 mV | 0.03 mV | 0.00 mV |
| typ, 8 | -3.6 mV | -0.9 mV | 0.29 mV | 0.01 mV | 0.00 mV |
| typ, 15 | -3.6 mV | +3.3 mV | 0.28 mV | 0.06 mV | -0.01 mV |
| slow, 0 | +3.4 mV | +3.4 mV (no oscillation) | 0.22 mV | 0.06 mV | 0.00 mV |
| slow, 8 | +6.0 mV | +8.0 mV | 0.24 mV | 0.10 mV | 0.00 mV |
| slow, 15 | +8.6 mV | +13.8 mV | 0.21 mV | 0.14 mV | 0.00 mV |
| fast, 0 | -2.9 mV | -2.6 mV | 0.33 mV | 0.04 mV | 0.00 mV |
| fast, 8 | -6.1 mV | -4.2 mV | 0.36 mV | 0.05 mV | 0.00 mV |
| fast, 15 | -7.3 mV | 0.0 mV | 0.35 mV | 0.00 mV | 0.00 mV |

The edge kick is the coupling of the HOLD edges into VB and is gone within 50 ns. VB therefore stays within 0.4 mV of its level before the edge at every code and corner. Note that the narrow filter is fully in only some 40 us after HOLD rises, so the whole-loop deck, amp_cal and the model's short runs see the wide filter after HOLD. Its noise and supply figures are read with HOLD held high.

Calibration still settles: a step from code 8 to 9 with HOLD low (11.6 mV on VB) is within 0.03 mV of its final value 107 ns after the edge at typ, against 0.14 mV for the design without the loop.

The slow amp_cal run was made before the three noise filters were added, which changes no DC level.

The amp_cal testbench now also prints `vb_rest_mv`, the move of VB still to come after the reading window, taken from the VB slope over its last 40 ns as the tail of one exponential with the 0.24 us narrow time constant. With the DAC whose hold switch closes slowly and whose tracking copy is trimmed, `vb_settle_mv` is +0.2 and +0.3 mV at typ, +0.1 mV at fast and +1.0 mV at slow (band A), and `vb_rest_mv` stays below 0.25 mV at typ and fast and 0.71 mV at slow, so the amplitude read 150 ns after HOLD is within about 0.5 % of its settled value at the corners. In the six mismatch samples at typ VB still steps by -0.8 to -11.8 mV after HOLD, and the amplitude follows it (see the note "Peak detector matching and trip level").
