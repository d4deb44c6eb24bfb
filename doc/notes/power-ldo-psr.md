# LDO supply rejection falls short of 40 dB

The `ldo` cell is a PMOS-pass regulator with a 200 pF MIM output capacitor as the dominant pole. The error amplifier is an NMOS pair (VREF and FB at 0.6 V) with a PMOS mirror load and an rppd tail. Its output `x` follows the supply, so it drives a PMOS transconductor (XP5) whose current is mirrored 1:8 by NMOS devices into a diode-connected PMOS (XPD), a one-fifth replica of the pass device. The pass gate therefore sits at a diode impedance referenced to VDD, and it tracks the supply without help from the loop. A series rppd and MIM capacitor at `x`, returned to VDD, gives high gain below a few MHz and a flat gain above. A capacitor across the upper divider resistor adds phase lead, and a series rppd and MIM capacitor from VDD to `fb` feeds the supply forward into the amplifier.

The row asks for 40 dB from 100 kHz to 5 MHz at the corner's own headroom. The design meets neither that nor the clock-rail row. The least figure over the three corners is 25.1 dB, at slow.

## Results

Schematic, from `signoff sim signoff/tidra.toml ldo --corner X` on the committed cell. The DCO rail carries a 4 mA current sink, the clock rail 0.15 mA, and the bias cell shares the supply. Phase is that of VOUT against VDD.

| rail | corner | headroom | 100 kHz | 1 MHz | 5 MHz | 20 MHz | least, 0.1 to 5 MHz |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DCO, 4 mA | typ | 0.30 V | 40.2 dB, 101 ° | 27.7 dB, 9 ° | 43.5 dB, 64 ° | 24.8 dB, 29 ° | 27.7 dB |
| | slow | 0.24 V | 30.8 dB, 17 ° | 25.6 dB, -7 ° | 25.1 dB, 41 ° | 20.6 dB, -2 ° | 25.1 dB |
| | fast | 0.36 V | 35.2 dB, 151 ° | 29.8 dB, 32 ° | 39.1 dB, -97 ° | 28.0 dB, 57 ° | 29.5 dB |
| clock, 0.15 mA | typ | 0.29 V | 36.0 dB, 143 ° | 29.5 dB, 8 ° | 32.2 dB, 169 ° | 27.4 dB, 12 ° | 29.4 dB |
| | slow | 0.23 V | 38.1 dB, 44 ° | 27.4 dB, -23 ° | 32.8 dB, 79 ° | 30.4 dB, -18 ° | 27.4 dB |
| | fast | 0.35 V | 32.5 dB, 159 ° | 31.2 dB, 37 ° | 31.8 dB, -138 ° | 25.9 dB, 52 ° | 30.9 dB |

The testbench prints these as `psr_*_db` and `psr_*_deg` (DCO rail) and `clk_psr_*` (clock rail). Under the 612 MHz pulses the clock rail ripples 0.74 to 0.80 mV peak-to-peak and its mean moves by less than 0.1 mV.

The compensation for the corner crossings (phase-margin note) raised the amplifier's tail current from 53 to 94 µA and the lag capacitor area 1.8 times (1.5 times on the clock rail), which leaves the mid-band loop gain about as it was. Against the cell of attempt 3 the least rejection moved by +0.3, +0.4 and +0.2 dB on the DCO rail and +0.3, +0.4 and +0.3 dB on the clock rail (typ, slow, fast). At the four crossings it moved by +0.1 to +0.4 dB, except the clock rail at fast_slow_passives, which fell from 31.1 to 30.4 dB.

| corner | DCO rail, before | now | clock rail, before | now |
| --- | --- | --- | --- | --- |
| slow_cold | 27.7 dB | 27.9 dB | 29.5 dB | 29.5 dB |
| fast_hot_low | 24.3 dB | 24.7 dB | 25.7 dB | 26.0 dB |
| slow_fast_passives | 22.6 dB | 23.0 dB | 24.5 dB | 24.9 dB |
| fast_slow_passives | 32.0 dB | 32.2 dB | 31.1 dB | 30.4 dB |

The crossing figures come from `signoff sim crossings/tidra.toml ldo --corner X` (and `make crossings` for the cell of attempt 3), on the schematic.

## Why the loop cannot reach 40 dB

- With a current-sink load the output impedance without feedback is the pass device's output resistance (about 600 Ω at 4 mA and 0.24 to 0.3 V across it), so ripple reaches VOUT at about 0 dB before feedback. Residual gate tracking error of the driver (4 % at typical, 5 % at slow) raises that to +6 to +7 dB. Rejection is therefore about loop gain minus 6 dB, before the feed-forward.
- Loop gain at 4 mA is 51, 43 and 22 dB at 100 kHz, 1 MHz and 5 MHz at typ (46, 37 and 16 dB at slow), with the crossover at 39 MHz (23 MHz at slow). These come from the testbench's loop-gain copy, run outside `signoff` at 4 mA on the cell of attempt 3. With 200 pF at the output, 46 dB of loop gain at 5 MHz would need a crossover near 1 GHz, far above the poles of a driver of about 1 mA.
- The phase margin sets the rest. The crossover moves from 9 MHz at 0.5 mA (slow) to 101 MHz at 8 mA (fast), so a higher flat gain or a smaller lag capacitor puts the light-load crossover back onto the lag zero. In the scans of attempt 3, each dB won at 5 MHz that way cost 2 to 4 ° at 0.5 mA.
- On the first cut, at slow and 5 MHz, the pass gate moved 1.054 times the supply with a lag of 0.86 °. With 43 mS of pass device transconductance, that lag alone put 0.69 mS of ripple current into the output capacitor, whose admittance is about 6 mS. Reaching 40 dB there would need the gate to follow within about 0.1 ° and 0.2 %.
- The bias cell's VREF rejected only 41 to 43 dB at 100 kHz and 37 dB at 1 MHz in the first-cut runs, and the divider gain of 1.5 carries that to VOUT. At slow the least rejection now lies between 0.7 and 5 MHz, where VREF ripple is a large part of the error.
- On the first cut, the feed-forward current that would cancel the ripple exactly was 2.5 to 5.6 µS with a phase of 20 to 60 ° from 1 to 5 MHz, and at 5 MHz it was 2.2 times larger at slow than at fast. A fixed rppd and MIM branch therefore cancels only part of it at each corner.

## Attempts

### Attempt 1: first cut

The first cut had no feed-forward, a 32/1 µm amplifier mirror, a 60/0.5 µm XP5 and a 70 µm lag capacitor. It rejected 26.2, 19.6 and 27.7 dB at typ, slow and fast, with its phase margin below 45 ° (36.7 ° at slow and 0.5 mA).

### Attempt 2: supply feed-forward on the first cut

A series rppd and MIM capacitor from VDD to `fb` (w = 0.5 µm, l = 292 µm, about 150 kΩ, and 9.5 × 9.5 µm, about 0.15 pF) injects a current that follows the supply, so the amplifier starts the gate correction before VOUT has to move. The lead capacitor XCF was enlarged from 17 to 19 µm to win back part of the margin that the branch takes at low load. The branch carries no DC current and leaves VOUT, load regulation and the quiescent current unchanged.

The values were chosen from the current into `fb` that would cancel the ripple exactly, computed from two AC runs of the testbench (supply to VOUT, and current into `fb` to VOUT). From 1 to 5 MHz it is 2.5 to 5.6 µS with a phase of 20 to 60 °, and at 5 MHz it is 2.2 times larger at slow than at fast, so a fixed network cancels only part of it. A larger capacitor helps 1 MHz but hurts 5 MHz and makes the load step ring.

| figure | corner | first cut | attempt 2 |
| --- | --- | --- | --- |
| least rejection, 0.1 to 5 MHz | slow | 19.6 dB | 26.1 dB |
| | typ | 26.2 dB | 28.4 dB |
| | fast | 27.7 dB | 29.7 dB |
| least phase margin, 0.5 to 8 mA | slow | 36.7 ° (0.5 mA) | 36.2 ° (0.5 mA) |
| | typ | 39.6 ° (0.5 mA) | 39.4 ° (0.5 mA) |
| | fast | 37.5 ° (8 mA) | 37.1 ° (8 mA) |
| overshoot on the 2 to 6 mA step | all | below 1 µV | below 1 µV |
| EN to 99 % of VOUT | slow | 112 ns | 108 ns |
| VOUT overshoot after EN | slow | 3.0 mV | 15.2 mV |
| | typ | 19.1 mV | 28.6 mV |
| quiescent current | slow, typ, fast | 1041, 1029, 1013 µA | unchanged |

The runs behind the table, all on the schematic:

- Rejection, step overshoot and quiescent current come from the `ldo` testbench at each corner, with the variant cell in place of `ldo` for attempt 2.
- Phase margin comes from an AC run with the loop broken at the XN2 gate (1 kH from `fb`, AC drive through 1 F), loop gain -v(fb)/v(gate), at loads of 0.5, 1, 2, 4 and 8 mA.
- Start-up comes from EN rising at 1 µs with the bias cell already running and a 225 Ω load, because a current sink would pull VOUT below ground while the regulator is off.

Two other injection points were screened at slow and typical. A capacitor alone from VDD to `fb` (0.3 to 1 pF) lowered the rejection at 5 MHz to between 5 and 20 dB and made the load step ring by up to 59 mV, because it forms a divider with the lead capacitor. A capacitor from VDD to the pass gate (0.5 to 4 pF) left the rejection from 100 kHz to 5 MHz within 0.1 dB, which shows that the gate lag at 5 MHz comes from the loop and not from the pass device's capacitance to VOUT.

The branch raises the least rejection at every corner but leaves slow 14 dB short of 40 dB. It also lowers the least phase margin by 0.2 to 0.6 ° and raises the start-up overshoot, on a loop whose margin is already below 45 °. It is therefore not kept in the `ldo` cell. It costs no current and little area, and it should be retuned and added once the margin has been recovered.

### Attempt 3: compensation for the whole load range, then feed-forward again

The phase-margin note describes the new compensation: a faster amplifier mirror and driver mirror, a smaller XP5, a fixed 9 kΩ sink on the driver mirror, a 0.9 pF lead capacitor, a 3.1 kΩ and 5.4 pF lag network, and a lag capacitor of 120 µm on the clock-rail instance. With at least 50 ° everywhere, the feed-forward branch of attempt 2 was added again and resized by scanning its resistor (200 to 800 µm of 0.5 µm rppd) and capacitor (9.5 to 16 µm square) at every corner. The branch that gave the best least rejection over the corners (400 µm and 12 µm) was kept.

| figure | corner | mirror, XP5 and sink only | new compensation | with feed-forward (kept) |
| --- | --- | --- | --- | --- |
| least rejection, 0.1 to 5 MHz | typ | 24.3 dB | 25.2 dB | 27.4 dB |
| | slow | 19.0 dB | 20.8 dB | 24.7 dB |
| | fast | 26.0 dB | 26.1 dB | 29.3 dB |
| least phase margin, 0.5 to 8 mA | typ | 46.2 ° | 54.0 ° | 54.3 ° |
| | slow | 43.0 ° | 51.1 ° | 50.8 ° |
| | fast | 44.2 ° | 50.5 ° | 51.2 ° |

The kept column comes from `signoff sim` on the committed cell. The other columns come from the same testbench run outside `signoff` (as `signoff` runs it) on variant cells. The first column is the cell after the 16/0.5 µm amplifier mirror, the 36/0.28 µm XP5 and an 18 kΩ sink, with the first cut's lag network and lead capacitor. The larger branches (600 µm and 15 µm, 400 µm and 16 µm) gave 29.5 to 32.7 dB at typ and fast but only 22.7 to 23.6 dB at slow.

A first scan of this attempt read the divider ratio from the supply run, where the feed-forward branch itself drives `fb`, and showed the branch taking the typical margin to 22.6 °. That reading was wrong. The testbench now reads the ratio from a current driven into the output with the supply quiet.

## Options not yet tried

- Filter VREF in the LDO (rppd and MIM, a pole near 50 kHz). This would recover 3 to 7 dB below 1 MHz, but it adds about 2 µs to start-up unless it is bypassed while VREF settles, and start-up already takes 1.2 to 1.8 µs of its 2 µs.
- A wider and longer pass device. Twice the width at L = 0.5 µm lowers its output conductance by about a third (3 dB) but gives 3.6 times the gate capacitance that the driver must move.
- A cascoded pass stage or a higher supply for the driver, which would change the architecture and the headroom budget.

The supply-jitter figure in the model should take the simulated rejection curve of each instance, not 40 dB.
