# Bias cell false operating point

The `bias` core is a current-mode bandgap: two npn13G2 branches (1 and 8 emitters, 12.5 µA each) with an rppd resistor across each, an NMOS-input amplifier that forces the two branch nodes equal, and a PMOS mirror line `pg` that carries the branch current to VREF (into rppd R3) and to the five 50 µA outputs.

## Start-up circuit

A full-size copy of the branch current (XPS) drops across an rppd resistor of 1.6 times R3 (XRS, switched to ground by EN). An inverter on that node drives an NMOS that pulls `pg` to ground. The pull-down is therefore either fully on or off, and it lets go when the copy reaches about half the branch current. Because the branch current is a voltage across rppd, the release point tracks the resistor corner. EN low pulls the sense node high, which turns the pull-down off, and pulls `pg` to VDD.

| corner | release, share of the branch current (`release_pct`) | least of a less b, release to 95 % (`vab_min_mv`) |
| --- | --- | --- |
| typ | 48.4 % | 6.7 mV |
| slow | 46.3 % | 7.3 mV |
| fast | 50.2 % | 6.8 mV |

Both columns come from a DC sweep in the `bias` testbench, on a second cell whose `pg` is forced from outside (schematic, `signoff sim signoff/tidra.toml bias --corner X`).

## What failed

- The first start-up circuit was a PMOS that pulled `pg` down while a weak NMOS load held its sense node low. At -40 °C the cell settled at VREF = 0.37 V with the start-up device still half on. With the NMOS load made weaker, the same kind of state appeared at 27 °C (VREF = 0.05 V). The PMOS can only pull `pg` to one threshold above its gate, so a small core current lifts the sense node, weakens the pull-down, and the two settle together at a low current.
- The next circuit (sense node into a 0.3/40 µm NMOS, inverter, NMOS pull-down) let go at about 1.2 µA, a tenth of the branch current. Powered from zero supply with a 200 ns ramp at fast, that cell settled at VREF = 0.142 V (the power-up part of the `bias` testbench, run outside `signoff` on that cell).
- With the release moved to half the branch current, the same power-up at fast settled at VREF = 0.341 V, above the release point (same run, with equal R2A and R2B). Below the diodes' knee (about 75 % of the branch current at -40 °C) both branches are plain resistors, so equal R2A and R2B hold `a` and `b` equal at any current. The amplifier's own offset then picks the state. The same sweep showed `a` only 0.02 mV above `b` at fast.
- A 4.5 mV systematic offset in the amplifier, whose PMOS loads ran at a different current density from the mirror line, lowered the PTAT term and changed with the supply (15 mV/V at VREF).

## Fix

- The start-up described above, released near half the branch current.
- R2B is 2.4 % shorter than R2A. Below the knee `a` then sits at least 6.7 mV above `b`, which drives the current up, and no state survives between the release point and the nominal one. R3 went from 93 to 91 µm to bring VREF back to 0.6 V.
- The amplifier loads match the mirror line's current density and length, and the input pair uses L = 4 µm.

## Power-up from zero

The `bias` testbench ramps the supply from zero in 200 ns with EN tied to it through 1 kΩ, and runs the bias cell with both LDO instances (resistor loads of 225 Ω and 6 kΩ). It repeats the power-up with a 20 µs ramp. Times run from the start of the ramp to the last instant outside 1 % of the final value. The figures come from the schematic, from `signoff sim signoff/tidra.toml bias --corner X`.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| VREF, 200 ns ramp | 0.6015 V | 0.6007 V | 0.6020 V |
| VREF, 20 µs ramp | 0.6015 V | 0.6007 V | 0.6020 V |
| `t_bias_us` | 1.37 | 1.76 | 1.19 |
| `t_ldo_dco_us` | 1.38 | 1.76 | 1.19 |
| `t_ldo_clk_us` | 1.37 | 1.75 | 1.19 |
| rail overshoot | none | none | none |
| VREF against supply | -6.8 mV/V | 4.6 mV/V | -21.7 mV/V |

The VREF filter (48 kΩ and 5.4 pF) sets most of the start-up time, and both regulators follow VREF within about 10 ns. The rows allow VREF from 0.588 to 0.612 V. Each rail is 1.5 VREF, so ±2 % moves a rail by ±18 mV, which the DCO's amplitude calibration absorbs and which keeps 0.22 V across the pass device at slow. Every false state seen so far (0.05 to 0.37 V) lies far outside. Start-up must finish within 2 µs, the share of the cold-start budget given to the bias cell and the regulators.
