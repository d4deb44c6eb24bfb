# Bias DAC: full scale, supply rejection, noise and the hold filter

## Design

The bias DAC sinks a 50 uA floor and four binary cells of 10, 20, 40 and 80 uA from the 50 uA reference, and a PMOS mirror of gain 2 with a cascode on both sides feeds the replica HBT (Nx = 1). The replica current therefore runs from 100 uA at code 0 to 400 uA at code 15. The cascode gate comes from a dense PMOS diode on 10 uA, so it follows VDD and the mirror devices keep their source-drain voltage when the supply moves. The sinks are 4 um long for output resistance.

The base filter is a 500 ohm rppd with 10 pF on VB (wide), and a 150 pF hold capacitor that a PMOS switch connects to VB while HOLD is high (narrow). While HOLD is low, a second mirror output and a second replica keep the hold capacitor near the VB level, so it is never connected at an old level. The second replica's base resistor models only the core base resistors, because no base current flows into the hold capacitor. The series resistance to VB is the same in both states, so the frozen code gives the same VB after HOLD rises.

While HOLD is high, a supply loop holds the replica current against ripple on VDD. The replica emitter is coupled through 20 pF into a common-emitter HBT stage, which is compared with a matched stage whose base is held. An NMOS pair with a PMOS mirror load turns the difference into a current at PCB, the bias diode of the output cascode XMCO, so the loop moves the cascode gate against the ripple. Every node of the loop that reaches the mirror is referred to VDD, and its input to ground, so the loop adds no supply path of its own. The input coupling sets the low end near 50 kHz, and 10 pF on PCB is the dominant pole. The loop draws about 140 uA from VDD, through the three 9.5 kohm resistors and the 20 uA tail from the sink gate line. Its tightest headroom is across the NMOS pair, 0.11 V at slow and 0.09 V at fast with 1.14 V (code 15), which is where the loop gain at slow is lost. While HOLD is low, two PMOS switches short the bases and the collectors of the two stages, so a code step is not taken for ripple. The pair sees the two collectors through 10 pF, with its gates biased at the bias diode's collector (LB) through 2 Mohm, so the offset of the stages never reaches PCB. Its gates are held at LB while HOLD is low and for about 60 us after HOLD rises, and the stage shorts open over a few microseconds some 8 us after the edge, so the loop starts from its own DC state (see "Hold step under mismatch"). At DC the loop carries no signal, and the core current at every code is within 0.1 % of the design without it at all three corners and at fast with 1.14 V.

XSH closes slowly. When HOLD rises its gate falls at once to about 0.8 V through 6.7 pF and then through 2 Mohm with 20 pF, so the switch passes through its threshold over about 10 to 40 us. The remaining offset between the hold capacitor and VB then reaches VB as a small slow current. The tracking replica's emitter resistor is 5 % below XRE, which centres that offset over codes and corners, because the main output also feeds the core's base current and the copy does not. With HOLD falling, a PMOS pulls the gate up at once.

| Port | Function |
|---|---|
| `IB` | 50 uA reference from the bias block |
| `CODE3` to `CODE0` | Bias code, from kit inverters |
| `VB` | Base bias of both core devices |
| `HOLD` | High once the code is frozen (`DACHOLD` of the logic), selects the narrow filter |

The `bias_dac` testbench loads the DAC with the DCO at a middle band and prints, for every code with HOLD high, the core current, the VDD to VB gain at 1 MHz and its largest value from 100 kHz to 20 MHz (`vb_supply_max_db_code_N`), and the VB noise density at 1 MHz. It also prints both filter corners at code 8, read as the roll-off of the supply path. Two transients follow with the tank damped so that the DCO stays at rest. A step from code 8 to 9 with HOLD low gives `code_step_mv` and `code_step_error_mv`, the error 107 ns (16 reference cycles) after the edge. HOLD rising at codes 0, 8 and 15 gives `hold_offset_mv_code_N`, the hold capacitor less VB before the edge, and `hold_step_mv_code_N`, the largest move of VB in the 200 us after it, which holds the closing of XSH and the start of the supply loop.

| Figure (schematic, `signoff sim ... bias_dac --corner typ`) | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| Core current | 1.68 mA | 3.81 mA | 5.04 mA |
| VDD to VB at 1 MHz (`vb_supply_db_code_N`) | -43.8 dB | -44.5 dB | -41.0 dB |
| Largest, 100 kHz to 20 MHz (`vb_supply_max_db_code_N`) | -40.7 dB | -34.4 dB | -30.0 dB |
| VB noise at 1 MHz (`vb_noise_nv_code_N`) | 6.9 nV/rtHz | 7.2 nV/rtHz | 7.2 nV/rtHz |
| Offset of H at rest (`hold_offset_mv_code_N`) | -1.55 mV | -3.63 mV | -3.61 mV |
| VB move after HOLD (`hold_step_mv_code_N`) | 0.05 mV | 0.08 mV | 0.08 mV |

The code step is 11.64 mV and is within 0.20 mV of its end 107 ns after the edge. The testbench takes 85 s of CPU at typ (46 s before the hold transients were lengthened to 200 us), measured with other runs on the machine. The filter corners are now read from the impedance at VB, because the supply path no longer rolls off as a plain RC: 8.1 MHz wide, and 1.5 MHz narrow against the level at 200 kHz, where the loop has already lowered the replica's impedance. They cannot be compared with the 0.66 and 10.4 MHz read earlier from the supply path.

At slow and fast the same testbench gives, at codes 0, 8 and 15:

| Figure | slow | fast |
|---|---|---|
| Core current | 1.63, 3.79, 4.98 mA | 1.70, 3.78, 4.96 mA |
| `vb_supply_db_code_N` | -40.6, -36.4, -30.3 dB | -47.6, -49.6, -48.5 dB |
| `vb_supply_max_db_code_N` | -35.3, -30.5, -22.4 dB | -44.1, -40.8, -40.0 dB |
| `vb_noise_nv_code_N` | 7.7, 8.6, 8.7 nV/rtHz | 6.4, 6.4, 6.4 nV/rtHz |
| `hold_offset_mv_code_N` | +3.36, +5.86, +8.50 mV | -2.86, -6.08, -7.30 mV |
| `hold_step_mv_code_N` | 0.07, 0.11, 0.15 mV | 0.08, 0.17, 0.21 mV |
| `code_step_error_mv` (step) | -0.20 mV (13.1 mV) | +0.49 mV (10.2 mV) |

The largest code step error is 4.8 % of the step, at fast. With the pair coupled to the collectors directly it was -0.52 mV at slow and +0.28 mV at fast. A first-stage load 30 % larger gave 5.5 dB more rejection at slow (-34.9 dB at 500 kHz, code 15) but an error of 0.76 mV at slow, so it was not kept.

## Full scale at the slow corner

The first DAC put 4.35 mA into the core at code 15 at the slow corner instead of the 5.8 mA that its ratio gives, because the output PMOS had 0.15 V across it and sat in triode. With the core in band 15 (4.57 GHz) that gave 0.61 V and `cal_fail`.

- The floor was raised from 30 to 50 uA, so every code carries 0.31 mA more in the core.
- The mirror devices are 144 and 288 um wide at 0.5 um, and the cascodes 0.13 um long, for headroom at code 15.
- The filter resistor fell from 2 kohm to 500 ohm, so the replica's base resistor fell from 37 to 12.4 kohm. This takes about 50 mV off the replica node at code 15.

The core now draws 5.0 mA at code 15 at every corner (a DC deck of the DAC loaded by the DCO at each corner's models, run outside `signoff`). In amp_cal at slow the full scale in coarse band 29 (4.85 GHz) is 1.115 V, and calibration ends at code 8 there and at code 11 in band 21 (4.65 GHz).

The mirror still compresses at code 15 (5.0 mA against 6.2 mA at the full ratio), because VB needs 1.0 to 1.08 V there and the supply leaves 0.13 to 0.18 V. Most of VB is the core's own emitter drop (about 0.28 V across the 84 ohm de-Q resistor and L2 at 3 mA a side), which the replica copies.

## Supply rejection

Two mirrors were tried before the one kept.

- Attempt 1, drain-matched mirror. The input PMOS was given the output's source-drain voltage through a PMOS level shift from the replica node, so the ratio holds in triode and a supply step moves both sides alike. The DC sweep at typ found a second stable state with the replica node at 1.18 V and 7.7 mA in the core at every code from 4 up. With both devices at a few millivolts the input side cannot carry its current, and the output side then runs fully on. Not kept.
- Attempt 2, cascoded mirror with the cascode bias from a 1 um wide PMOS diode and 0.5 um cascodes. At code 8 the output device took 0.12 V and left 0.07 V to the cascode, which sat in triode, and the gain at 1 MHz stayed at -16.5 dB (typ, HOLD low). Not kept.
- Attempt 3, the kept design, with a 2 um bias diode and 0.13 um cascodes. It gives -22.2 dB at code 8 against -18.8 dB for the first DAC (typ).

The cascode needs about 0.2 V, which is there below code 8 only. At code 15 the output device has 40 mV and the cascode 110 mV across it at typ, so the stack acts as a resistance from VDD and passes the ripple as a current into the replica. More headroom would change the current at the top codes, which calibration and the loop presets rely on.

### Supply loop

The loop corrects the current at AC and leaves the DC transfer alone. Two versions were built.

- First version. The pair fed PCB directly, with its tail replacing the 10 uA sink of the bias diode, and the loop ran in both HOLD states. It gave -35 dB at code 15 (typ, 100 kHz), but the loop took a calibration step for ripple and held it back: from code 8 to 9 with HOLD low, VB was still 6.9 mV short 107 ns after the edge, against 0.1 mV for the DAC without the loop. The tail also set the PCB current, so the core current moved by 1 % until its width was trimmed. Not kept.
- Second version, kept. The active load makes the pair's output zero at balance, so XMB alone sets the bias diode current in both states, and HOLD shorts the two stages while it is low. Switches that took the pair off PCB instead kicked VB by up to 0.85 mV at the HOLD edge, because the pair's currents had to settle again, so the stages are shorted rather than the output.

VDD to VB of the kept version, loaded by the DCO at rest, 50 uA reference, HOLD high (an AC deck of the DAC run outside `signoff`, schematic, command line not recorded), against the design without the loop:

| Corner, code | 500 kHz before | 500 kHz now | Largest, 100 kHz to 20 MHz, now |
|---|---|---|---|
| typ, 9 | -18.1 dB | -44.0 dB | -34.1 dB (20 MHz) |
| typ, 15 | -12.2 dB | -40.9 dB | -30.3 dB (20 MHz) |
| slow, 9 | -18.1 dB | -34.7 dB | -29.3 dB (20 MHz) |
| slow, 15 | -10.8 dB | -29.4 dB | -22.4 dB (20 MHz) |
| fast, 5 | -21.8 dB | -49.7 dB | -41.2 dB (20 MHz) |
| fast, 15 | -13.6 dB | -48.7 dB | -40.2 dB (20 MHz) |

Above 20 MHz the response stays within 0.4 dB of the design without the loop up to 100 MHz, with no peak. Below the loop band, the pair coupling adds a second high-pass corner to that of the input, and VDD to VB peaks at -5.5 dB near 4 kHz (typ, code 15) against -10.6 dB without the loop, and at -6.4 dB near 6 kHz at slow (the same AC deck at slow). From 25 kHz up the response is within 0.6 dB of the directly coupled pair. A 10 mV step on VDD moves VB by 0.08 to 0.14 mV at typ and 0.3 to 0.6 mV at slow (code 15) with no ringing, against 2.9 and 3.6 mV before. The model's `rails` deck, with the bias block and the LDOs on VDD, reads `dac_supply_db` -29.0 dB at typ and -24.4 dB at slow, against -9.6 and -10.3 dB. With it, `supply_jitter` in the model falls from 12.8 to 1.97 ps at typ (met) and from 28.6 to 10.99 ps at slow (see "Supply jitter above 3 ps from the bias DAC's supply gain").

## Noise on VB

The first version of this DAC gave 14.2 nV/rtHz on VB at 1 MHz at code 8 (typ), against about 3.6 nV/rtHz for -118 dBc/Hz at 490 MHz/V. The `.noise` contributions were the replica base resistor (7.0 nV/rtHz), the cascode bias diode (6.4), the reference diode (5.6) and then the mirror devices (2.8 to 4.1 each). Three filters were added, none of which carries DC current or slows a code step:

- 100 kohm and 20 pF on the sink gate line (80 kHz),
- 200 kohm and 10 pF from the cascode gate line to VDD (80 kHz),
- 40 pF across the replica base resistor.

This gave 8.6 nV/rtHz at code 8. What is left is mostly the mirror devices' own noise and the replica, which the 0.66 MHz corner attenuates by only about 0.56 at 1 MHz. The supply loop suppresses the mirror noise as it does the ripple but adds the noise of its input stages, and VB now reads 7.0 nV/rtHz at typ (code 9 and 15) and 6.3 nV/rtHz at fast (code 5), and 8.5 to 8.6 nV/rtHz at slow, where the loop gain is lowest. A lower figure needs a larger hold capacitor or a lower replica impedance.

## Phase noise at the fast corner

`signoff sim signoff/tidra.toml dco_pn --corner fast` (schematic, estimate) with the supply loop gives -105.8 dBc/Hz at code 5 (core part -106.4, VB part -114.8, 6.3 nV/rtHz, 408 MHz/V, 3.1 CPU-min), against -104.4 dBc/Hz before. The VB part gained 2.3 dB from the loop. The core part also reads 1.3 dB lower than the earlier figure, which this change does not explain, since other blocks on the tank were changed in the meantime. The row still missed by 0.2 dB.

The core's base resistors are now 275 ohm (rppd, 2 um by 2 um) instead of 550 ohm. The replica's base resistor follows them at 10.2 kohm (8 x 275 ohm plus 16 x XRF) and the tracking replica's at 2.2 kohm. Against the 550 ohm design, the core current at every code moves by +0.11 % at most at typ, +0.42 % at slow (code 15) and +0.02 % at fast, and the hold offsets by 0.1 mV at most (`bias_dac` at each corner). The phase noise figures are in the note "DCO phase noise estimate".

## Hold filter

VB moved by -1.5 and +1.5 mV (slow) and by -3.8 and -2.8 mV (typ) in the 150 ns after HOLD rose (`vb_settle_mv` in amp_cal), and by +5.5 mV at typ, code 9 in the whole-loop deck, which set the wander in "Wander of the whole transistor loop at typ". The tracking copy was not at VB, for two reasons:

- The main output also feeds the core's base current through XRF, so the replica carries less than the copy. With the core at rest, H sat 2.1 to 5.0 mV above VB at typ and up to 7.5 mV at slow.
- The oscillating core draws more base current than at rest, so VB falls while H does not. In 250 ns runs with the tank kicked and HOLD low, the offset grew to 6.7 mV at typ, code 8, 11.8 mV at typ, code 15, and 21.9 mV at slow, code 15.

The switch then shared the offset between the hold capacitor and VB within nanoseconds, and VB came back with the 0.24 us narrow time constant.

Now the tracking emitter resistor is trimmed, and XSH closes over tens of microseconds, so the offset drains into VB as a current that the DAC absorbs. The step was read in 100 us transients of the DAC and DCO with the tank damped (run outside `signoff`, schematic), and the oscillating offset in the 250 ns runs above. The slow part scales with the offset, so it is given for the oscillating offset.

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

Calibration still settles: a step from code 8 to 9 with HOLD low (11.6 mV on VB) is within 0.20 mV of its final value 107 ns after the edge at typ, against 0.14 mV for the design without the loop and 0.03 mV with the pair coupled directly.

The slow amp_cal run was made before the three noise filters were added, which changes no DC level.

The amp_cal testbench now also prints `vb_rest_mv`, the move of VB still to come after the reading window, taken from the VB slope over its last 40 ns as the tail of one exponential with the 0.24 us narrow time constant. With the DAC whose hold switch closes slowly and whose tracking copy is trimmed, `vb_settle_mv` is +0.2 and +0.3 mV at typ, +0.1 mV at fast and +1.0 mV at slow (band A), and `vb_rest_mv` stays below 0.25 mV at typ and fast and 0.71 mV at slow, so the amplitude read 150 ns after HOLD is within about 0.5 % of its settled value at the corners. In the six mismatch samples at typ VB still stepped by -0.8 to -11.8 mV after HOLD, and the amplitude followed it (see the note "Peak detector matching and trip level"). The cause was in the supply loop and is described below.

## Hold step under mismatch

### What was seen

In the six mismatch samples of `amp_cal` at typ, VB moved by -0.8 to -11.8 mV in the 150 ns after HOLD rose (`vb_settle_mv`), against +0.2 mV without mismatch, and samples 2 and 5 calibrated below 0.68 V.

### Cause

The kit draws the area of every HBT with 10 % sigma whatever its size, so the two 40 uA common-emitter stages of the supply loop differ by about 3.6 mV of base-emitter voltage (one sigma) and their collectors by some 50 mV. While HOLD was low, XSLC shorted the collectors and the pair saw nothing. When HOLD rose, the collectors separated at once. The loop first took this for ripple and moved the replica current, and then, as the 20 pF input coupling relaxed, the pair carried the offset at DC, where the loop has no gain, and moved PCB and the output cascode by tens of millivolts. The base currents differ in the same ratio, so the release of XSLI added a slower step of its own through the 500 kohm base resistors. The NMOS pair's own offset is there in both states of HOLD and gives no step.

A scratch deck with the `bias_dac` testbench's hold transient (DCO at rest, code 8, typ, schematic) reproduces it. With the kit's mismatch models, seed 2 moved VB by +5.8 mV at 150 ns and +11.7 mV at 40 us, with PCB 46 mV lower, and seed 5 by -3.3 and -9.3 mV. Offsets put in deliberately gave:

| Offset in the scratch copy, 3 sigma | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| 270 ohm in the emitter of XQLS (10.8 mV) | 6.8 mV | 16.8 mV | 21.1 mV |
| XMLA 11.5 um wide against 10 um (about 5 mV) | 0.26 mV | 0.28 mV | 0.25 mV |

(largest move of VB in the 200 us after HOLD, typ)

### Fix

- The pair sees the collectors through 10 pF (XCGA, XCGB), with its gates biased at LB through 2 Mohm, so the offset of the stages stays on those capacitors.
- XSGA and XSGB hold the pair gates at LB while HOLD is low and until about 60 us after it rises. Their gate node PZ charges through 2 Mohm into 60 pF. XSLI and XSLC open over a few microseconds about 8 us after the edge, from a second node SC (2 Mohm, 10 pF). In the 60 us the stages settle from the release and from the last code steps, whose remainder decays with the 4 to 5 us of the base coupling (500 kohm against the base input resistance, with 20 pF), and the loop then starts at its own DC state. Both delays use the same rhigh and MIM as the base coupling, so they move with it over corners. An NMOS on each node restores the shorts and the held gates at once when HOLD falls.

With the fix, the same offsets move VB by at most 0.27 mV at every corner:

| Offset, 3 sigma | typ (0, 8, 15) | slow (0, 8, 15) | fast (0, 8, 15) |
|---|---|---|---|
| 270 ohm in the emitter of XQLS | 0.05, 0.11, 0.06 mV | 0.06, 0.10, 0.20 mV | 0.08, 0.12, 0.16 mV |
| 270 ohm in the emitter of XQLR | 0.05, 0.13, 0.17 mV | 0.06, 0.13, 0.12 mV | 0.07, 0.26, 0.26 mV |
| XMLA 11.5 um wide | 0.05, 0.09, 0.07 mV | 0.06, 0.11, 0.16 mV | 0.08, 0.18, 0.22 mV |

(scratch deck as above, one deck a code, 200 us after HOLD, schematic)

With the kit's mismatch models, seeds 2 and 5 now move VB by 0.08 and 0.11 mV at most in the 150 us after HOLD (code 8, typ), against 11.7 and 9.3 mV before.

The supply loop now runs only from about 60 us after HOLD rises, as the narrow filter does from 10 to 40 us. The `amp_cal` read 150 ns after HOLD and the whole-loop deck therefore see the DAC without its loop, and the supply and noise figures with HOLD held high are those of the running loop.

### Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | Pair gates coupled and biased at LB, no shorts in the stages | Hold step 0.06 mV (seeds 2 and 5), but after a calibration ramp (codes 15, 0, then up to 5) the input stage sat 83 mV below its bias and VB moved by -95 mV within 20 us | no |
| 2 | As 1 with XSLI kept, gates free at the edge | -10 mV for seed 2, from the base currents | no |
| 3 | As 2 with the gates held for 60 us | Seeds 2 and 5 within 0.3 mV, but with XSLC removed the code step error was -1.41 mV at typ | no |
| 4 | As 3 with XSLC back and opening at the edge | 3 sigma stage offset 12 mV at 150 ns with 1 um holding switches, 1.8 mV with 20 um | no |
| 5 | As 4 with XSLI and XSLC opening slowly | Table above | yes |

After a calibration ramp (codes 15, 0, then one code every 107 ns up to 5, HOLD 107 ns after the last step, DCO at rest, typ) VB rises by +0.8 mV in 150 ns, +7.0 mV in 5 us and +8.4 mV in 150 us. Seeds 2 and 5 give the same within 0.2 mV, so the rise does not come from the loop, which is held then. The design before this change gave +0.9, +6.4 and +6.2 mV (20 us) without mismatch, and +15.2 and +0.2 mV at 20 us for seeds 2 and 5. The rise is the DAC's own settling after the ramp and is traced in "Creep after a calibration ramp". Note that `vb_rest_mv` in amp_cal assumes the 0.24 us narrow time constant and cannot see it.

### Mismatch samples

`signoff sim signoff/tidra.toml amp_cal --corner typ --samples 5 -j 3` with the fix (schematic, about 12 minutes a run with three runs sharing the machine):

| Run | `amp_pk_v` A, B | `cal_code` A, B | `vb_settle_mv` A, B | `vb_rest_mv` A, B | `amp_fullscale_pk_v` |
|---|---|---|---|---|---|
| typ | 0.827, 0.846 V | 5, 7 | +0.24, +0.27 | 0.00, -0.01 | 1.274 V |
| Sample 1 | 0.893, 0.893 V | 6, 8 | +0.27, +0.46 | 0.18, 0.13 | 1.257 V |
| Sample 2 | 0.833, 0.846 V | 5, 7 | +0.26, +0.23 | -0.03, 0.23 | 1.261 V |
| Sample 3 | 0.829, 0.843 V | 5, 7 | +0.24, +0.14 | 0.03, -0.04 | 1.262 V |
| Sample 4 | 0.851, 0.862 V | 5, 7 | +0.20, +0.13 | -0.12, -0.05 | 1.263 V |
| Sample 5 | 0.853, 0.770 V | 6, 7 | +0.36, +0.72 | 0.35, 1.48 | 1.177 V |

`amplitude_mismatch` is met, with 0.770 to 0.893 V, and VB now moves by +0.13 to +0.72 mV in the 150 ns after HOLD in every sample. The samples are new draws, because the DAC holds more devices ahead of the detector in the netlist, so they cannot be compared one by one with the CI run. Sample 5 in band B is still settling when it is read (`vb_rest_mv` 1.48 mV), which has not been traced. The collector-over-rail and collector-emitter figures are met (0.380 V least, 1.026 V most), and `cal_current_saving` at typ reads 33.8 %.

At the other corners (`--corner fast,slow --samples 0 -j 2`, about 10 and 15 minutes):

| Corner | `amp_pk_v` A, B | `cal_code` A, B | `vb_settle_mv` A, B | `amp_fullscale_pk_v` | `vce_fullscale_pk_v` |
|---|---|---|---|---|---|
| fast | 0.765, 0.736 V | 3, 4 | +0.10, +0.10 | 1.375 V | 1.115 V |
| slow | 0.820, 0.811 V | 8, 11 | +0.84, +0.88 | 1.020 V | 1.012 V |

Full scale still reaches 0.8 V at slow, and the collector-emitter peak in fallback stays under 1.6 V at fast.

## Creep after a calibration ramp

### What was seen

After a calibration ramp VB kept moving for microseconds after HOLD rose, with the DCO at rest. In the scratch deck described below, with codes 15, 0 and then 1 to 5, one every 107 ns, and HOLD 107 ns after the last step (typ), VB rose by 0.95 mV in 150 ns, 7.5 mV in 5 us and 8.9 mV by 150 us. The size and the sign depend on the codes the ramp passed last, so VB at a given code depended on the ramp. At about 490 MHz/V a creep of 6.5 mV is a drift of some 3 MHz after HOLD, which the loop must track.

### Cause

The binary cells are switched off by opening XS0 to XS3. The drain of a cell that is off then falls to ground, and its 4 um sink goes from saturation into deep triode. Its gate charge grows, and the charge is taken from XCG, so IBF falls. A cell switched on gives the charge back and IBF rises. The gate line returns to IB through XRG with a time constant of about 3 us (100 kohm against 20 pF and the sink gates), which is some 15 times the dwell of a calibration step. The kicks of a ramp therefore add up, and what is left on IBF when HOLD rises decays into VB, which moves by about 1.6 mV for each millivolt on IBF.

It was traced in a scratch deck of the DAC alone, with the DCO at rest (tank damped by 25 ohm), the code lines and HOLD from kit inverters, and the ramp of amp_cal at typ in band A (code 15 at the operating point, 0 at 184 ns, then 1 to 5 every 213 ns, HOLD at 1.465 us). Each node is given against a run held at code 5 with the same HOLD edge (schematic, typ, about 21 s of CPU a run with other runs on the machine):

| Node, ramp less held run | At HOLD | 150 ns | 1 us | 5 us | 20 us | 60 us |
|---|---|---|---|---|---|---|
| VB | -6.52 mV | -6.01 mV | -4.37 mV | -1.07 mV | -0.24 mV | 0.00 mV |
| IBF | -3.98 mV | -3.76 mV | -2.85 mV | -0.78 mV | -0.01 mV | 0.00 mV |
| H | -12.34 mV | -11.56 mV | -11.56 mV | -11.52 mV | -2.77 mV | 0.00 mV |
| LSC | +297.7 mV | +290.1 mV | +268.6 mV | +173.8 mV | +17.2 mV | 0.0 mV |

- IB moves by 0.06 mV at most, so the reference diode is not involved.
- The drains of the cells that are off at code 5 (S1, S3) sit at 0 V, and those that are on sit 0.12 V below PG.
- The hold capacitor lags because the tracking copy carries the same current error, and it drains into VB as XSH closes (0.24 mV left at 20 us).
- The stages of the supply loop are far from their bias after the ramp and settle with the 10 us of their base coupling, but the pair gates are held until about 60 us, and VB is the same as in the held run from 60 us on.

In amp_cal the code lines are low at the operating point and go to 15 at the first clock edge. The kicks of 0 to 15 and of 15 to 0 then add to those of the ramp, and the same scratch ramp started from code 0 leaves VB 3.85 mV above its level at HOLD, falling by 3.94 mV in the 20 us after it. The CI run of amp_cal at typ therefore read band A with VB some 3.7 mV above where it settles (see "Figures with the steered cells").

### Guesses tested

Each line is one change in the scratch copy of the DAC with the ramp above. The move is the largest of the VB readings at 150 ns, 1, 5, 20, 60 and 150 us after HOLD, against the held run.

| Guess | Change in the scratch copy | Move of VB after HOLD |
|---|---|---|
| None | | +6.52 mV |
| Charge on the sink gate line | XRG 1 kohm instead of 100 kohm (no fix, it lets the reference noise through) | 0.25 mV |
| Start of the supply loop | Stage shorts and pair gates held for good (XRSC and XRPZ to VSS) | +6.52 mV |
| Hold switch and hold capacitor | XSH never closes (XRHG to VDD) | +6.52 mV, 0.05 mV left at 20 us against 0.24 mV |
| Steered cells | Each binary cell steered to VDD while its code bit is low | 0.30 mV |

Leakage through an off switch is not a separate cause, since the off switch leaving its drain at ground is the cause itself. The filter has no DC path of its own to blame, because VB returns exactly to the level of the held run.

### Proposed fix

Each binary cell is steered between PG and VDD instead of being switched off, so every sink stays in saturation and its gate charge no longer changes with the code. Each cell gets an NMOS to VDD of the size of its switch, driven by a local inverter of its code bit of the HOLD inverter's size. The lines below go after XS3 in the subcircuit, with a short comment block above the sinks.

```
XD0 VDD CN0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XS0, takes the cell while CODE0 is low
XD1 VDD CN1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XS1, takes the cell while CODE1 is low
XD2 VDD CN2 S2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XS2, takes the cell while CODE2 is low
XD3 VDD CN3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as XS3, takes the cell while CODE3 is low
XN0N CN0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; CODE0 inverter, XIHN size
XN0P CN0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; CODE0 inverter, XIHP size
```

CODE1 to CODE3 get the same pair of inverter devices (XN1N to XN3P). The cost is the current of the steered cells, (150 - 10 x code) uA from VDD, which is 0.18 mW at code 0 and 0.12 mW at code 5.

### Figures with the steered cells

Scratch deck as above, largest VB reading after HOLD against a run held at the final code (schematic):

| Corner, ramp | Now | Steered |
|---|---|---|
| typ, 15, 0, 1 to 5 at 213 ns | +6.52 mV | 0.30 mV |
| typ, as above from code 0 at the operating point, as in amp_cal | -3.94 mV | 0.23 mV |
| typ, 15, 0, 1 to 5 at 107 ns | +8.90 mV | 0.56 mV, last step still settling |
| typ, 15, 0, 1 to 11 at 213 ns | -1.47 mV | 0.21 mV |
| slow, 15, 0, 1 to 8 at 213 ns | +3.35 mV | 0.95 mV, flat from 1 us (last step settling) |
| fast, 15, 0, 1 to 3 at 213 ns | +8.11 mV | 0.12 mV |

The `bias_dac` testbench, unchanged, with the steered cells against the same testbench on the present DAC (`signoff sim ... bias_dac` at each corner, schematic). Core current moves by 0.04 % at most, noise by 0.03 %, the filter corners not at all, and the hold offsets and steps by 0.002 mV at most. The other figures move:

| Figure | typ | slow | fast |
|---|---|---|---|
| `vb_supply_db_code_0` | -43.75 to -43.19 dB | -40.58 to -40.11 dB | -47.55 to -46.93 dB |
| `vb_supply_db` at the band A code (5, 8, 3) | -44.96 to -44.78 dB | -36.38 to -36.30 dB | -49.27 to -48.96 dB |
| `vb_supply_db_code_15` | unchanged | unchanged | unchanged |
| `vb_supply_max_db`, largest change | +0.45 dB (code 0) | +0.38 dB (code 0) | +0.25 dB (code 1) |
| `code_step_mv` | 11.64 to 10.98 mV | 13.13 to 12.43 mV | 10.17 to 9.58 mV |
| `code_step_error_mv` | +0.20 to -0.32 mV | -0.20 to -0.65 mV | +0.49 to -0.18 mV |

A cell steered to VDD has its drain one source-gate voltage below VDD, and a cell on PG has its drain near PG, which also follows VDD. Every code therefore couples the supply through the drain overlap of the sinks into IBF as code 15 does now, which costs up to 0.6 dB at the low codes. The code step read at 2.2 us still held the tail of the kick on IBF. In 20 us scratch runs the step settles to 10.96 mV at typ (10.95 mV steered) and to 12.41 mV at slow (both), and the error 107 ns after the edge against that level is +0.88 mV now and -0.29 mV steered at typ, and +0.52 mV now and -0.63 mV steered at slow. At slow the kick of a cell switched on had made up part of the slower rise of the replica, so the step is slower there with the fix.

`signoff sim signoff/tidra.toml amp_cal --corner typ --samples 0 -j 1` with the steered cells, against the CI run (schematic, 23.7 CPU-min with other runs on the machine):

| Figure | CI, A | Steered, A | CI, B | Steered, B |
|---|---|---|---|---|
| `cal_code` | 5 | 5 | 7 | 7 |
| `amp_pk_v` | 0.825 V | 0.799 V | 0.842 V | 0.811 V |
| `vc_over_rail_v` | 0.407 V | 0.394 V | 0.416 V | 0.400 V |
| `vce_pk_v` | 1.014 V | 1.009 V | 0.998 V | 0.993 V |
| `f_cal_ghz` | 4.888 | 4.886 | 4.703 | 4.701 |
| `vb_settle_mv` | -0.04 | +0.12 | -0.10 | +0.13 |
| VB at HOLD | 946.7 mV | 942.9 mV | 973.8 mV | 968.7 mV |

Full scale reads 1.242 V against 1.275 V, and `current_saving_pct` 33.0 % against 33.9 %. The codes hold. The amplitudes are lower by 3 to 4 %, because the CI run read them with VB still offset by the kicks, 3.7 mV high in band A as the scratch ramp from code 0 predicts, and VB would have crept back after HOLD. The settled operating point at a code is the same in both designs.

### Status

The DAC is left as it is. The steered cells remove the creep at every corner tested, but they move the calibrated amplitudes and the full scale of amp_cal at typ, raise VDD to VB by up to 0.6 dB at the low codes, and slow the code step at slow. amp_cal at slow and fast, the mismatch samples, the model and the loop decks have not been run with them. The `bias_dac` testbench also ran past its 2 minute limit at slow and fast with them while the machine was loaded, so the slow and fast figures above come from the same decks rerun in ngspice from their run folders, outside `signoff` and its limit. Run side by side at slow, the testbench took 108 s of CPU on the present DAC and 124 s with the steered cells, so the fix also needs a longer limit for that testbench.
