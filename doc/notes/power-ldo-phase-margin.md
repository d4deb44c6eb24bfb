# LDO phase margin over the load range

The `ldo` cell regulates with its 200 pF output capacitor as the dominant pole. The error amplifier drives a PMOS transconductor (XP5) into an NMOS mirror (XN5, XN6) and a diode-connected replica of the pass device (XPD), and a series rppd and MIM capacitor at the amplifier output (`x`, returned to VDD) gives high gain below a few MHz and a flat gain above. Because the driver current follows the load current, the crossover moves with the load, from 3 MHz at 0.1 mA (slow) to 84 MHz at 8 mA (fast).

## What failed

- The first cut missed 45 ° on the DCO rail's load range (0.5 to 8 mA): 36.7 ° at slow and 0.5 mA, 39.6 ° at typ and 0.5 mA, 37.5 ° at fast and 8 mA (broken-loop runs recorded in the supply-rejection note).
- The clock-rail instance (about 0.15 mA) had never been run at its load. A loop-gain scan of the first cut gave 22 to 23 ° at 0.15 mA at every corner.
- At light load the crossover fell onto the lag zero at `x`, which still had 40 to 60 ° of lag there. At heavy load the amplifier's mirror pole (about 140 MHz) and the pole at `x` took about 35 ° at 66 MHz. The mirror input `n5` added another 7 to 13 ° at every load.

## Fix

| device | first cut | now | reason |
| --- | --- | --- | --- |
| XP1, XP2 | 32/1 µm | 16/0.5 µm | amplifier mirror pole above 300 MHz |
| XP5 | 60/0.5 µm | 36/0.28 µm | less capacitance at `x` |
| XN5, XN6 | 8/1 and 64/1 µm | 4/0.5 and 32/0.5 µm | `n5` pole four times higher |
| XRN | none | 9 kΩ rppd, `n5` to ground | XP5 above 30 µA at light load, which lifts the light-load crossover off the lag zero |
| XCF | 0.45 pF | 0.9 pF | lead near 10 MHz |
| XRZ, XCZ | 2.9 kΩ, 7.4 pF | 3.1 kΩ, 5.4 pF | lag zero placed for the new crossover range |

The lag capacitor is an instance parameter (`lag`, default 60u). The clock-rail instance takes `lag=120u` (about 21 pF), which puts its zero well below its 3 to 18 MHz crossover.

## Method

The `ldo` testbench holds a copy of each instance, closed at DC, whose feedback node is tied to an AC source by a 1 F capacitor, so the loop is open in the AC runs. The loop gain is the copy's output times the divider ratio, read from the closed instance with an AC current driven into its output and the supply quiet. The load is an ideal current sink, the worst case for damping.

Note that the divider ratio must not be read from the supply run. The feed-forward branch and the amplifier's gate capacitance put supply signal on `fb` there, and a scan that did so overstated the margin by up to 7 ° without the branch and understated it by about 30 ° with it. The AC-shorted feedback node also loads the copy's output with R1 alone, which changes its gain at low frequency but not at crossover.

## Results

Schematic, from `signoff sim signoff/tidra.toml ldo --corner X` on the committed cell.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| `pm_min_deg`, DCO rail, 0.5, 1, 4 and 8 mA | 54.3 ° | 50.8 ° | 51.2 ° |
| load of the least margin | 0.5 mA | 0.5 mA | 0.5 mA |
| `clk_pm_min_deg`, clock rail, 0.1, 0.15 and 0.2 mA | 62.6 ° | 55.7 ° | 61.1 ° |
| `clk_ripple_mv`, 612 MHz pulses | 0.72 mV | 0.75 mV | 0.80 mV |

As a cross-check, a 10 % load step at the lightest load of each rail (0.5 mA and 0.1 mA, 1 ns edge) was run by hand on the committed cell. After the undershoot the rail rebounds past its final value by 4.6, 12.3 and 0.8 % of the undershoot on the DCO rail and 0.3, 8.0 and 0 % on the clock rail (typ, slow, fast), which fits margins of 50 ° and more.

The ripple row is held at 5 mV. The pulses repeat every clock cycle, so their ripple moves each edge nearly alike, and 5 mV (about 0.5 % of the rail) keeps gate delays on the rail within about 0.5 % until the paths' own supply sensitivity is measured.
