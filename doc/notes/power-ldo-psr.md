# LDO supply rejection falls short of 40 dB

The first-cut `ldo` rejects 40 dB only near 100 kHz at typical and nowhere in the band at slow. The `ldo` testbench (4 mA current sink, bias cell on the same supply) gives the following on the schematic, from `signoff sim` at each corner:

| corner | headroom | 100 kHz | 1 MHz | 5 MHz | 20 MHz | least, 0.1 to 5 MHz |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 0.30 V | 39.7 dB | 27.0 dB | 26.2 dB | 21.1 dB | 26.2 dB |
| slow | 0.24 V | 31.7 dB | 25.7 dB | 19.6 dB | 17.6 dB | 19.6 dB |
| fast | 0.36 V | 34.9 dB | 28.2 dB | 29.5 dB | 25.0 dB | 27.7 dB |

## Design as simulated

The error amplifier is an NMOS pair (VREF and FB at 0.6 V) with a PMOS mirror load and an rppd tail. Its output `x` follows the supply, so it drives a PMOS transconductor (XP5) whose current is mirrored 1:8 by NMOS devices into a diode-connected PMOS (XPD), a one-fifth replica of the pass device. The pass gate therefore sits at a diode impedance referenced to VDD, its pole scales with the load, and the gate tracks the supply without help from the loop. A series rppd and MIM capacitor at `x`, returned to VDD, shape the loop: high gain below about 3 MHz and a flat gain of about 3 above it. The output capacitor is the dominant pole, and a 0.45 pF capacitor across the upper divider resistor adds phase lead.

An NMOS source follower was not simulated. Its body effect would let the pass gate follow the supply by only about 0.8 (an estimate), which would inject more ripple than the pass device's own conductance. Our first driver, an NMOS transconductor on the amplifier output, failed because that output follows VDD while the NMOS is referenced to ground. The amplifier output then injected the whole ripple, and VOUT moved 17 to 24 dB more than the supply with the loop open.

## Why the loop cannot reach 40 dB

- With a current-sink load the output impedance without feedback is the pass device's output resistance (about 600 Ω at 4 mA and 0.24 to 0.3 V across it), so ripple reaches VOUT at about 0 dB before feedback. Residual gate tracking error of the driver (4 % at typical, 5 % at slow) raises that to +6 to +7 dB. Rejection is therefore about loop gain minus 6 dB.
- Loop gain at typical and 4 mA is about 52 dB at 100 kHz, 40 dB at 1 MHz and 18 dB at 5 MHz, with crossover near 30 MHz. With 200 pF at the output, 46 dB of loop gain at 5 MHz would need crossover near 1 GHz, far beyond what a driver of about 1 mA can hold with the pass gate pole at a few hundred MHz.
- Phase margin is already the limit, and it is short of the 45 ° that the regulator needs from 0.5 to 8 mA. The least margin is 36.7 ° (slow, 0.5 mA), 39.6 ° (typical, 0.5 mA) and 37.5 ° (fast, 8 mA). A higher flat gain or a lower lag capacitor buys 2 to 5 dB at 1 to 5 MHz but costs 15 to 25 ° of margin at 0.5 mA.
- At slow and 5 MHz the pass gate moves 1.054 times the supply with a lag of 0.86 °. With 43 mS of pass device transconductance, that lag alone puts 0.69 mS of ripple current into the output capacitor, whose admittance is about 6 mS. Reaching 40 dB there would need the gate to follow within about 0.1 ° and 0.2 %.
- The bias cell's VREF rejects only 41 to 43 dB at 100 kHz and 37 dB at 1 MHz, and the divider gain of 1.5 carries that to VOUT. With the bias cell on a clean supply, the LDO alone gives 44.6, 36.4 and 25.6 dB at typical and 39.1, 30.6 and 19.1 dB at slow (100 kHz, 1 MHz, 5 MHz).

## Attempts

The row needs three recorded attempts before it can be called out of reach. The first cut above is attempt 1.

### Attempt 2: supply feed-forward into the feedback node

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

## Options not yet tried

- Recover the phase margin at 0.5 mA and at 8 mA before any further change to the rejection.
- Filter VREF in the LDO (rppd and MIM, a pole near 50 kHz). This recovers 3 to 7 dB below 1 MHz. With the feed-forward branch in place the least rejection lies at 0.7 to 1.5 MHz, where VREF ripple is a large part of the error. The filter adds microseconds to start-up unless it is bypassed while VREF settles.
- A wider and longer pass device. Twice the width at L = 0.5 µm lowers its output conductance by about a third (3 dB) but gives 3.6 times the gate capacitance that the driver must move.

The supply-jitter budget in the model should take this PSR curve, not 40 dB.
