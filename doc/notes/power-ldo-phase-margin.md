# LDO phase margin over the load range

The `ldo` cell regulates with its 200 pF output capacitor as the dominant pole. The error amplifier drives a PMOS transconductor (XP5) into an NMOS mirror (XN5, XN6) and a diode-connected replica of the pass device (XPD), and a series rppd and MIM capacitor at the amplifier output (`x`, returned to VDD) gives high gain below a few MHz and a flat gain above. Because the driver current follows the load current, the crossover moves with the load, from 3.5 MHz at 0.1 mA (slow) to 101 MHz at 8 mA (fast).

Three quantities set the margin:

- At light load the crossover sits above the lag zero, f_z = 1/(2π R_Z C_Z), and the amplifier stage still lags there by about atan(f_z/f_c).
- At heavy load the crossover approaches the pole at `x` (R_Z with the gate of XP5 and the drains on `x`) and the pole at the pass gate.
- Between the lag pole and the lag zero the loop gain is g_m1/(2π f C_Z), which sets the supply rejection from 0.1 to 5 MHz.

The flat gain is g_m1 R_Z, so the light-load ratio f_c/f_z goes as g_m1 R_Z² C_Z and the heavy-load ratio f_c/f_x as g_m1 R_Z² C_x. Raising g_m1 and C_Z by the same factor therefore widens the span between the lag zero and the `x` pole without touching the mid-band gain, and R_Z then places the crossover range inside that span.

## What failed

- The first cut missed 45 ° on the DCO rail's load range (0.5 to 8 mA): 36.7 ° at slow and 0.5 mA, 39.6 ° at typ and 0.5 mA, 37.5 ° at fast and 8 mA (broken-loop runs recorded in the supply-rejection note).
- The clock-rail instance (about 0.15 mA) had never been run at its load. A loop-gain scan of the first cut gave 22 to 23 ° at 0.15 mA at every corner.
- At light load the crossover fell onto the lag zero at `x`, which still had 40 to 60 ° of lag there. At heavy load the amplifier's mirror pole (about 140 MHz) and the pole at `x` took about 35 ° at 66 MHz. The mirror input `n5` added another 7 to 13 ° at every load.
- The second cut met 45 ° at typ, slow and fast but missed it at two corner crossings, both hot with low-resistance passives (see below).

## Fix

| device | first cut | second cut | now | reason |
| --- | --- | --- | --- | --- |
| XP1, XP2 | 32/1 µm | 16/0.5 µm | 16/0.5 µm | amplifier mirror pole above 300 MHz |
| XP5 | 60/0.5 µm | 36/0.28 µm | 36/0.28 µm | less capacitance at `x` |
| XN5, XN6 | 8/1 and 64/1 µm | 4/0.5 and 32/0.5 µm | 4/0.5 and 32/0.5 µm | `n5` pole four times higher |
| XRN | none | 9 kΩ rppd | 9 kΩ rppd | XP5 above 30 µA at light load |
| XCF | 0.45 pF | 0.9 pF | 0.9 pF | lead near 10 MHz |
| XRT | 4.9 kΩ | 4.9 kΩ | 2.5 kΩ | tail from 53 to 94 µA (typ), for g_m1 |
| XRZ | 2.9 kΩ | 3.1 kΩ | 2.7 kΩ | flat gain and `x` pole placed for the wider span |
| XCZ, DCO rail | 7.4 pF | 5.4 pF (`lag` 60u) | 9.6 pF (`lag` 80u) | lag zero below the hot light-load crossover |
| XCZ, clock rail | 7.4 pF | 21 pF (`lag` 120u) | 31 pF (`lag` 145u) | same, at 0.1 to 0.2 mA |

The lag capacitor is the instance parameter `lag` (side of the square MIM, default 80u). The clock-rail instance must take `lag=145u` wherever it is placed, in `spice/tidra.sp` and in the testbenches.

## Method

The `ldo` testbench holds a copy of each instance, closed at DC, whose feedback node is tied to an AC source by a 1 F capacitor, so the loop is open in the AC runs. The loop gain is the copy's output times the divider ratio, read from the closed instance with an AC current driven into its output and the supply quiet. The load is an ideal current sink, the worst case for damping.

Note that the divider ratio must not be read from the supply run. The feed-forward branch and the amplifier's gate capacitance put supply signal on `fb` there, and a scan that did so overstated the margin by up to 7 ° without the branch and understated it by about 30 ° with it. The AC-shorted feedback node also loads the copy's output with R1 alone, which changes its gain at low frequency but not at crossover.

The transient (load step and clock-rail pulses) ends at 0.45 µs and reads its settled values from 0.4 to 0.45 µs, which keeps the testbench under one CPU minute a corner (62 s at slow with the former 0.6 µs run). On the fast corner the shorter run moved the droop by 0.015 mV, the settling time by 0.3 ns and the clock ripple by 0.001 mV. At slow the clock ripple reads 0.74 mV instead of 0.67 mV, because the clock rail is still drifting slightly in the earlier window.

## Results

Schematic, from `signoff sim signoff/tidra.toml ldo --corner X` for typ, slow and fast, and from `signoff sim crossings/tidra.toml ldo --corner X` for the crossings, on the cell as it stands in `spice/ldo.sp`.

| corner | `pm_min_deg`, DCO rail | load | crossover | `clk_pm_min_deg` | load | `clk_ripple_mv` |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 63.6 ° | 0.5 mA | 18.5 MHz | 67.1 ° | 0.1 mA | 0.75 mV |
| slow | 62.8 ° | 0.5 mA | 9.4 MHz | 63.3 ° | 0.1 mA | 0.74 mV |
| fast | 53.8 ° | 8 mA | 101 MHz | 61.6 ° | 0.1 mA | 0.80 mV |
| slow_cold | 65.0 ° | 8 mA | 69 MHz | 70.3 ° | 0.1 mA | 0.70 mV |
| fast_hot_low | 54.4 ° | 0.5 mA | 10.7 MHz | 53.5 ° | 0.1 mA | 0.95 mV |
| slow_fast_passives | 54.1 ° | 0.5 mA | 10.8 MHz | 55.9 ° | 0.1 mA | 0.83 mV |
| fast_slow_passives | 54.2 ° | 8 mA | 93 MHz | 64.8 ° | 0.1 mA | 0.69 mV |

The same runs give the load step (2 to 6 mA, 1 ns edge) and the quiescent current. Where the second cut's figure is known from its own runs it is given in parentheses.

| corner | droop | settling to 1 mV | quiescent current |
| --- | --- | --- | --- |
| typ | 60.0 mV | 111 ns | 1131 µA (1091 µA before) |
| slow | 89.4 mV | 148 ns | 1136 µA |
| fast | 46.3 mV | 83 ns | 1124 µA |
| slow_cold | 49.8 mV (60.8 mV before) | 132 ns | 1183 µA |
| fast_hot_low | 83.5 mV (95.0 mV before) | 95 ns | 1147 µA |
| slow_fast_passives | 98.3 mV (109.9 mV before) | 95 ns | 1171 µA |
| fast_slow_passives | 41.1 mV (49.6 mV before) | 123 ns | 1090 µA |

The ring above the final value stays below 0.1 mV at every corner. VOUT at 4 mA moved from 0.899 to 0.903 V at typ, because the larger tail changes the amplifier's systematic offset, and it spans 0.898 to 0.908 V over the seven corners.

## Corner crossings

The corners that the specification's ranges allow beyond typ, slow and fast (`crossings/tidra.toml`) showed the second cut below 45 ° at two of them.

| corner | crossover at 0.5 mA | amplifier stage at crossover | `pm_min_deg` | `clk_pm_min_deg` |
| --- | --- | --- | --- | --- |
| typ | 16.2 MHz | -32 ° | 54.3 ° | 62.6 ° |
| slow | 8.9 MHz | -40 ° | 50.8 ° | 55.7 ° |
| fast | 27.8 MHz | -28 ° | 51.2 ° | 61.1 ° |
| slow_cold | 19.5 MHz | -26 ° | 60.6 ° | 69.9 ° |
| fast_hot_low | 10.8 MHz | -45 ° | 42.4 ° | 45.2 ° |
| slow_fast_passives | 10.7 MHz | -46 ° | 42.2 ° | 48.1 ° |
| fast_slow_passives | 24.8 MHz | -23 ° | 55.7 ° (8 mA) | 66.3 ° |

These come from the crossings run (`make crossings`) on the second cut and from the testbench's AC part run outside `signoff` at each corner, which also split the loop gain at `x`, `pg` and VOUT. Between slow and slow_fast_passives, which share transistors and temperature, the driver and pass stages differ by 1.4 ° at 0.5 mA and the feedback lead by 1.4 °, while the amplifier stage lags 6 ° more. Between fast and fast_hot_low the amplifier stage lags 17 ° more. The cause is the following.

- The lag zero is made of rppd and MIM alone. Estimated from the kit's sheet resistance and MIM corners, it lies near 9.4 MHz at typ and moves up to about 11.4 MHz with bcs passives at 125 °C (234 against 260 Ω/sq, MIM 10 % low, rppd 2 % high from its temperature coefficient), and down to about 7.7 MHz with wcs.
- The light-load crossover is set by the transistors. The driver and pass devices run near weak inversion at 0.5 mA, where g_m/I falls as the temperature rises, and the 9 kΩ sink on `n5` draws less current when hot (`n5` at 0.23 V at fast_hot_low against 0.32 V at fast). The crossover at 0.5 mA therefore falls 2.6 times from fast (-40 °C, 1.26 V) to fast_hot_low (125 °C, 1.14 V).
- The MIM corner cancels between the output capacitor and C_Z, but the rppd corner does not, because a low R_Z raises the lag zero and lowers the flat gain at once.
- The three signed-off corners pair hot with wcs (slow) and cold with bcs (fast), so they never put the highest zero under the lowest crossover. The crossings that pair hot with bcs do, and the clock rail follows the same path at 0.1 mA.

## Attempts at the crossings

The scans below come from the testbench's AC part (operating point, rejection and phase margin, without the transient) run outside `signoff` on variant cells at all seven corners. Tail currents are at typ.

| variant | tail | R_Z | `lag`, DCO and clock | least DCO margin | least clock margin | rejection, DCO (typ, slow, fast) |
| --- | --- | --- | --- | --- | --- | --- |
| second cut | 53 µA | 3.1 kΩ | 60u, 120u | 42.2 ° (slow_fast_passives, 0.5 mA) | 45.2 ° | 27.4, 24.7, 29.3 dB |
| 1 | 53 µA | 3.6 kΩ | 60u, 120u | 47.1 ° (slow_fast_passives, 0.5 mA) | 50.3 ° | 27.4, 24.7, 29.3 dB |
| 1 | 53 µA | 4.2 kΩ | 60u, 120u | 44.8 ° (fast, 8 mA) | 54.6 ° | 27.4, 24.7, 29.3 dB |
| 2 | 75 µA | 3.1 kΩ | 73.5u, 147u | 51.9 ° (fast, 8 mA) | 56.2 ° | 27.5, 24.9, 29.3 dB |
| 2 | 94 µA | 2.7 kΩ | 85u, 170u | 54.2 ° (fast, 8 mA) | 59.4 ° | 27.5, 24.5, 29.3 dB |
| 3 (kept) | 94 µA | 2.7 kΩ | 80u, 145u | 53.8 ° (fast, 8 mA) | 53.5 ° | 27.7, 25.1, 29.5 dB |

- Attempt 1 raised R_Z alone. It lowers the lag zero and raises the light-load crossover together, but it also lowers the `x` pole under a higher heavy-load crossover, so the least margin moved from the hot light-load corners to fast at 8 mA and never passed 47.1 °. It was not kept.
- Attempt 2 raised the tail conductance and the lag capacitor area by the same factor (1.5 and 2), which keeps g_m1/C_Z and the rejection, and widened the span as expected. Each 10 % of R_Z then traded about 3 ° between fast at 8 mA and the hot corners at 0.5 mA. The 85u and 170u version gave the most margin but lowered the clock-rail rejection by up to 0.5 dB, so it was not kept.
- Attempt 3 took 94 µA of tail and 2.7 kΩ from attempt 2 with a lag capacitor a little smaller (80u and 145u), which balances fast at 8 mA against the hot corners at 0.5 mA and raises the rejection slightly. It was kept. The clock rail at `lag=120u` on this cell gave only 46.4 ° at fast_hot_low, so its instance parameter moved to 145u.

The kept cell holds at least 53.5 ° on both rails at all seven corners. The cost is about 40 µA more quiescent current per instance and 2800 µm² more MIM on the DCO-rail instance and 6600 µm² on the clock rail.

As a cross-check on the second cut, a 10 % load step at the lightest load of each rail (0.5 mA and 0.1 mA, 1 ns edge) was run outside `signoff`. After the undershoot the rail rebounded past its final value by 4.6, 12.3 and 0.8 % of the undershoot on the DCO rail and 0.3, 8.0 and 0 % on the clock rail (typ, slow, fast), which fits margins of 50 ° and more. This check has not been repeated on the kept cell.

The ripple row is held at 5 mV. The pulses repeat every clock cycle, so their ripple moves each edge nearly alike, and 5 mV (about 0.5 % of the rail) keeps gate delays on the rail within about 0.5 % until the paths' own supply sensitivity is measured.
