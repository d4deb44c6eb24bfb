# DCO fine bank: off plates and code memory

## What failed

The fine cells had a pull-down that grounded their plates only while the cell was on. An off plate had no DC path, so it kept the charge of its last on state and the charge injected at turn-off. A code's frequency then depended on the codes before it. A DCO transient at typ that turned one 16-unit cell off moved the frequency by 4.10 MHz at once and by another −21 kHz over the next 25 ns, and `dco_tune` had to read the bands in a fixed order and every fine code in a run of its own.

## Fix

Every fine unit now has two minimum-width PMOS keepers (l = 1 µm), one on each plate, gated with the cell's line. While the cell is off they hold both plates at the DCO rail, so the switch sits at Vgs = −0.9 V and the off capacitance no longer depends on history. While it is on they are off, and the pull-down and switch ground both plates.

- The keepers are fed from the rail (the bank's `VKP` and `VKN` ports, both on `VDCO` in `dco`) and not from the collectors. A keeper from a collector to an emitter-tap plate would carry the collector swing into the emitter tap, and at 254 plates that would cost about a fifth of the tank's Q.
- The keeper length sets the off-state loss. In AC at 4.8 GHz (typ, one unit, plates at 0.9 V) the off conductance of a unit is 11.5 µS at l = 0.13 µm, 3.8 µS at 0.5 µm, 1.7 µS at 1 µm and 0.65 µS at 2 µm, against about 0.001 µS with floating plates. At 1 µm the 127 off units load the tank by about 1 %, and a plate settles in about 0.3 ns. Longer keepers add channel capacitance to the off state.
- The off capacitance of a unit is 0.49 fF against 0.38 fF with floating plates, because of the keepers' junctions and channel. The unit MIM was enlarged from 1.19 µm to 1.28 µm square to keep the band overlap.

The coarse cells keep their keepers from the collectors. Their plates sit on a MIM from the same collector, so a keeper there only shunts its own MIM.

## Unit cells

Both banks are now built of one unit cell each, repeated. A binary cell of k units and every 16-unit thermometer cell are k whole units with their plates strapped together, written as the unit's kit devices with m equal to the units (kit MOS and `cap_cmim` take m as a parameter; an AC check at typ gave the same admittance to ten digits for m = 16 and for sixteen separate devices). The binary weights are therefore exact in the schematic, and the fixed trim of the first cut (`c_trim`) is gone.

## Results

Figures from the schematic, `signoff sim signoff/tidra.toml dco_tune --corner X`. `code_memory_pct` is fine code 64 of the preset band read one reference cycle (6.67 ns) after a change from 48 and from 80, as a share of that band's fine LSB.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `code_memory_pct` | 0 | 5.2 | 0 | 10 |

In a run at typ, code 48 read 4.1 MHz (16 LSB) above code 64 before the change, and both runs read the same frequency within 1 kHz from 2 ns after it. At typ and fast the two runs give the same period to the last digit at the fixed 4 ps step, so 0 means that the difference is below the window's resolution of about 1 kHz. At slow the difference is 14 kHz, which we take to be the slower settling of the weaker oscillation there.
