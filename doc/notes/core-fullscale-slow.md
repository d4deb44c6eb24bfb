# DCO core: full-scale amplitude at slow

## What was seen

The drawn core's own row (`fullscale_amplitude`, at least 0.8 V differential peak at bias code 15 in coarse bands 31, 16 and 0, fine code 64) misses at slow in the lowest band. The figures below come from the dco_core testbench (benches/dco_core.sp) in a scratch copy of the tree, with the emitter wire estimate in spice/dco.sp at 6 fF, run as `signoff sim signoff/dco_core.toml dco_core --corner slow -j 1` for the extracted core and with `--schematic` for the schematic core.

| Core | Band 31 | Band 16 | Band 0 | VDD - VB |
|---|---|---|---|---|
| Extracted | 0.433 V | 0.731 V | 1.103 V | 0.159 V |
| Schematic | 0.464 V | 0.759 V | 1.126 V | 0.160 V |

Band 31 reaches 39 % of band 0 at the same current, while the tank's parallel resistance only falls to 72 % of its band 0 value.

## Where the loss goes

A small-signal deck was built from the slow run of the dco_core testbench (same extracted netlist, corner models and operating point at code 15, 4.98 mA from VDCO for both sides). Each part of the tank was driven on its own with a differential AC source at its DC level, and its conductance was read at the resonance of the whole passive tank. The passive tank is the full tank with the core pair left out, loaded with the first divider stage and the output buffer as in the testbench. The active figure is the same tank with the core pair biased, read at the same frequency.

| Figure (slow, extracted core) | Band 31 | Band 16 | Band 0 |
|---|---|---|---|
| Passive resonance | 4.112 GHz | 4.417 GHz | 4.828 GHz |
| Tank parallel resistance, differential | 264 ohm | 303 ohm | 367 ohm |
| Coil L1 | 2.95 mS | 2.57 mS | 2.17 mS |
| Coarse bank | 0.32 mS | 0.20 mS | 0.03 mS |
| Emitter side (C1, C2, de-Q resistors, L2, fine bank) | 0.46 mS | 0.46 mS | 0.46 mS |
| Divider and buffer inputs | 0.04 mS | 0.04 mS | 0.05 mS |
| Whole passive tank | 3.79 mS | 3.30 mS | 2.73 mS |
| Negative conductance of the core pair | 4.10 mS | 4.17 mS | 4.24 mS |
| Small-signal loop gain | 1.08 | 1.26 | 1.56 |

The parts add up to the whole tank within 0.5 %. From these runs:

- The coil is 78 % of the loss in band 31. Its series resistance is set for Q 10 at 4.8 GHz, so its parallel resistance falls with the square of frequency and is 27 % lower at 4.11 GHz than at 4.83 GHz.
- The coarse bank is 8 % of the loss in band 31, and its switches with all 31 units on add 0.28 mS over band 0. Wider switches would win at most that.
- L2's own loss does not matter. With L2 made lossless the emitter side reads 0.47 mS instead of 0.46 mS, and a de-Q resistor shorted in the passive tank moves band 31 by 6 uS.
- The core pair gives almost the same negative conductance in every band (4.1 to 4.2 mS), because its transconductance (about 73 mS a side at 125 C) is below the admittance of C1 plus C2 at these frequencies. Band 31 is then left with 8 % excess loop gain against 56 % in band 0.

The lowest band therefore loses about half its amplitude for two reasons together. The coil and the switches lower the tank resistance by 28 %, and that loss takes most of the small excess gain that the core has at slow, so the oscillation stays close to its start-up condition instead of limiting on its current. The same small-signal deck, with one size changed at a time in the extracted netlist, gives the loop gain in band 31 for each lever in reach.

| Change (small-signal deck, band 31) | Loop gain |
|---|---|
| None | 1.083 |
| Base resistors halved (l = 1 um) | 1.091 |
| Base capacitors 1 pF to 2 pF | 1.132 |
| Base capacitors 1 pF to about 30 pF (a bound) | 1.183 |
| De-Q resistors 84 to 65 ohm, replica unchanged (6.04 mA) | 1.162 |
| Core pair Nx = 6 | 1.002 |

The base capacitor is the lever that costs no current. A 1 pF base capacitor is 39 ohm at 4.1 GHz, which is not a good AC ground next to an emitter at about 14 ohm, so part of the drive is lost as base swing. Smaller core devices make it worse.

## Attempts

Each attempt was made in a scratch copy of the tree. The slow figures come from `signoff sim signoff/dco_core.toml dco_core --corner slow -j 1`, with `--schematic` where the schematic core is named.

| Attempt | Change | Core | Band 31 | Band 16 | Band 0 | VDD - VB |
|---|---|---|---|---|---|---|
| 1 | De-Q resistors 84 to 65 ohm (l = 0.48 um), replica XRE and XRTE shortened to match | Extracted | 0.448 V | 0.756 V | 1.159 V | 0.198 V |
| 2 | Attempt 1 and base capacitors 1 pF to 3 pF (45 um square) | Schematic | 0.585 V | 0.882 V | 1.238 V | 0.200 V |
| 3 | Attempt 2 and the DAC output mirror (XMPO, XMCO and their copies XMPT, XMCT) from 12 to 15 fingers, a gain of 2.5 | Schematic | 0.783 V | 1.054 V | 1.295 V | 0.160 V |
| 3, as drawn | Attempt 3 with the de-Q resistors at l = 0.5 um (66.5 ohm), XRE at 6.15 um and XRTE at 5.83 um | Extracted | 0.757 V | 1.030 V | 1.274 V | 0.156 V |

Attempt 1 followed the design review. It bought 39 mV of VB headroom but only 3.5 % of amplitude in band 31, because the core current stays set by the replica. It was kept as the base for the next attempts, because its headroom pays for attempt 3. Note that the layout script asked for l = 0.48 um and the core extracted with l = 0.5 um, so the drawn resistor in this run was 66.5 ohm against 64.8 ohm in the schematic. `signoff extract signoff/dco_core.toml dco_core` reports that mismatch, while `signoff sim` ran without it. The drawn copy of attempt 3 therefore uses 0.5 um in both.

Attempt 2 gave 26 % more amplitude in band 31 than the schematic baseline for no current, of which about 3.5 % is from attempt 1. Its small-signal loop gain in band 31 is 1.15. It was run on the schematic core because layout/dco_core.tcl does not follow `cb_side` past 30 um. The kit's cap_cmim PCell clips the capacitor at 30 um unless `wmax` and `lmax` are raised (as they are for C1), and the clipped plate no longer reaches its wiring. With `wmax 50 lmax 50` on the two base capacitors the core extracts and matches again. The two capacitors take about 2,700 um2 more.

Attempt 3 spends the headroom of attempt 1 on current. It misses the row by 17 mV on the schematic core and by 43 mV as drawn. Its small-signal loop gain in band 31 is 1.25. The drawn copy of attempt 3 passes DRC and LVS in `signoff run signoff/dco_core.toml --only drc` and `--only lvs`, at 14,571 um2 against 11,314 um2.

## Cost of attempt 3

Every figure in this table is from the dco_core testbench or dco_tune, run with the command in the last column (with `--schematic` for the schematic columns) in the unchanged copy and in the copy of attempt 3, one corner at a time.

| Figure | Corner | Baseline, schematic | Attempt 3, schematic | Attempt 3, extracted | Run |
|---|---|---|---|---|---|
| Amplitude, bands 31 / 16 / 0 | typ | 0.944 / 1.190 / 1.392 V | 1.177 / 1.336 / 1.504 V | 1.159 / 1.320 / 1.489 V | `signoff sim signoff/dco_core.toml dco_core --corner typ -j 1` |
| Amplitude, bands 31 / 16 / 0 | fast | 1.249 / 1.403 / 1.552 V | 1.380 / 1.509 / 1.651 V | 1.366 / 1.498 / 1.637 V | as above, `--corner fast` |
| Collector-emitter peak, band 0 | fast | 1.182 V | 1.232 V | | the fast deck of the run above, rerun with ngspice for band 0 alone with `max(v(cp) - v(ep))` over the read window |
| VDD - VB | fast | 0.184 V | 0.187 V | 0.182 V | dco_core, `--corner fast` |
| VDD - VB | slow, -40 C | 0.144 V | 0.141 V | | `signoff sim signoff/dco_core.toml dco_core --corner slow --at temp=-40 -j 1 --schematic` |
| Amplitude, bands 31 / 16 / 0 | slow, -40 C | 0.231 / 0.401 / 0.640 V | 0.423 / 0.604 / 0.946 V | | as above |
| f_low, f_high | slow | 4.195, 4.925 GHz | 4.221, 4.943 GHz | | `signoff sim signoff/tidra.toml dco_tune --corner slow -j 1 --schematic` |
| Least band overlap | slow | 22.50 % | 25.78 % | | as above |
| Largest fine step | slow | 282.5 kHz | 297.1 kHz | | as above |
| Code memory | slow | 3.71 % | 2.06 % | | as above |
| f_low, f_high, drawn core | slow | 4.165, 4.877 GHz (extracted) | | 4.189, 4.893 GHz | `signoff sim signoff/tidra.toml dco_tune --corner slow -j 1` |
| Least band overlap, drawn core | slow | 22.29 % (extracted) | | 25.48 % | as above |
| Largest fine step, drawn core | slow | 280.6 kHz (extracted) | | 299.1 kHz | as above |
| Code memory, drawn core | slow | 3.72 % (extracted) | | 3.63 % | as above |

- The collector-emitter peak at fast in fallback rises by 50 mV and stays well under 1.6 V. VB keeps 0.141 V at slow and -40 C, above the 0.1 V that the design review asks for.
- The largest fine step at slow rises by 15 to 19 kHz, to 297.1 kHz on the schematic and 299.1 kHz as drawn, against the 300 kHz limit. This is the row that attempt 3 would move closest to its limit. dco_tune was not run at typ or fast.
- As drawn, the top of the slow range rises from 4.877 to 4.893 GHz, still short of 4.896 GHz.
- The mirror gain raises every code by 25 %, so calibration should land about two codes lower. At fast it calibrated at codes 4 and 5 before (note "amp_cal testbench: two bands and run time"), which leaves little room at the bottom of the DAC. The calibrated amplitude rows (amp_cal) and phase noise (dco_pn) were not run.
- The project's range_high_margin row (4.97 GHz) misses at slow in every dco_tune run above.

## Status

The row stays pending after three attempts. The best figure at slow in band 31 is 0.757 V with the drawn core of attempt 3 (0.783 V on its schematic), which meets the row at typ and fast. Band 31 needs about 6 % more amplitude as drawn, or a small-signal loop gain of about 1.3. The levers left are a base capacitor above 3 pF, which the bound above limits to a few percent, and a full scale that rises with temperature, so that the current added at 125 C does not spend the headroom at -40 C.
