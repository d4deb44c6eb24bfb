# Bias cell false operating point

The `bias` core is a current-mode bandgap: two npn13G2 branches (1 and 8 emitters, 12.5 µA each) with an rppd resistor across each, an NMOS-input amplifier that forces the two branch nodes equal, and a PMOS mirror line `pg` that carries the branch current to VREF (into rppd R3) and to the five 50 µA outputs.

## What failed

The first start-up circuit was a PMOS that pulled `pg` down while a weak NMOS load held its sense node low. At -40 °C the cell settled at VREF = 0.37 V with the start-up device still half on. With the NMOS load made weaker, the same kind of state appeared at 27 °C (VREF = 0.05 V). The PMOS can only pull `pg` to one threshold above its gate, so a small core current lifts the sense node, weakens the pull-down, and the two settle together at a low current.

A second cause was a 4.5 mV systematic offset in the amplifier, whose PMOS loads ran at a different current density from the mirror line. That offset lowered the PTAT term and changed with the supply (15 mV/V at VREF).

## Fix

- The sense node (a full-size copy of the branch current into a 0.3/40 µm NMOS gated by EN) now drives an inverter, and the inverter drives an NMOS that pulls `pg` to ground. The pull-down is either fully on or off, so no low-current state survives. EN low pulls the sense node high, which turns the start-up device off, and pulls `pg` to VDD.
- The amplifier loads now match the mirror line's current density and length, and the input pair uses L = 4 µm. The offset fell below 0.2 mV and VREF moves -6.8, 4.1 and -21 mV/V at typical, slow and fast.

The `bias` deck starts the cell from EN rising at each corner and reports the time to reach 99 % of the final VREF.
