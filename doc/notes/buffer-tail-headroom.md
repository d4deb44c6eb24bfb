# Output buffer tail headroom

## Design

`cml_buffer` is one CML pair with a 3 mA tail, 160 ohm loads and 150 fF on each output. Its gates are now
AC-coupled from the DCO collectors through 5 um by 5 um MIM capacitors and biased at VDD through about
18 kohm of rppd each. The pair is 16 um wide. The coupling capacitors were chosen so that the tank sees the
same load as before.

## What was seen

With the gates DC-coupled to the collectors at their 0.9 V common mode, the tail node at the crossing was
0.9 V less the gate-source voltage of the 12 um pair at half the tail current, 0.79 to 0.88 V. In the buffer
testbench at each corner's calibrated drive the tail fell to 0.13 V at typ, 0.12 V at slow and 0.15 V at
fast (schematic, a 1 ps step), and its current followed the collector peak.

## Results

Schematic, `signoff sim signoff/tidra.toml buffer --corner CORNER`:

| Figure | typ | slow | fast |
|---|---|---|---|
| Drive, peak a side | 0.42 V | 0.40 V | 0.42 V and 0.71 V |
| `swing_ppd_v` | 0.809 V | 0.727 V | 0.790 V, 1.004 V at 0.71 V |
| `tail_headroom_v` | 0.361 V | 0.286 V | 0.441 V, 0.447 V at 0.71 V |
| `swing_floor_ppd_v` (0.34 V a side) | 0.694 V | 0.639 V | 0.678 V |
| Power from VDD | 4.04 mW | 3.49 mW | 4.44 mW |

The swing is lower than with the DC-coupled pair (0.882 V at typ before) because only 0.50 to 0.58 of the
collector swing reaches the gates, against the gate capacitance of the pair and its Miller part. At 0.30 V a side, the slow corner's amplitude before its full-scale current was raised,
the swing at slow is 0.574 V, below the 0.6 V limit, so the buffer relies on calibration reaching the
amplitude window. The tail current rose from 2.7 to 3.4 mA at typ because the tail now has room, so the
power rose by 0.8 mW.

## Tank load

The effective capacitance of the buffer input at 4.896 GHz and 0.42 V a side went from 18.0, 17.1 and
18.8 fF (typ, slow, fast) to 17.7, 17.7 and 17.4 fF. With the divider's first stage, the tank sees 37.6,
37.2 and 37.8 fF a side against 37.5, 36.2 and 38.8 fF before, within 1 fF of 1.4 pF. These come from a
load deck that drives both cells from ideal 0.42 V sines and reads the fundamental of each input current
(schematic, not committed).

## Crossings

Outside CI, `signoff sim signoff/tidra.toml buffer` at slow with `--at temp=-40` gives 0.879 V of swing and
0.249 V of tail headroom, and at fast with `--at temp=125 --at vdd=1.14` it gives 0.648 V and 0.382 V at
0.42 V a side (0.872 V and 0.384 V at the fallback drive). Fast, hot and at low supply is the lowest swing
at the calibrated drive.
