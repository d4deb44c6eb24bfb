# Tidra datasheet

Tidra is a 4.8 GHz integer-N all-digital PLL for an ADC sampling clock on SG13G2, with a reference of 147 to
153 MHz, N = 32 and a 1.2 V supply. Every figure below comes from the `.ci/run` of de24b60 on the
hand-written schematics (no layout is drawn yet). Each row says whether it is a transistor-level ngspice
figure (schematic) or a figure of the sampled loop model with parameters measured on the schematic at that
corner (model). Corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C).
Every figure that misses a limit is on the pending list, the stretch row for the phase noise of the
calibrated code against code 15 included.

## Calibrated and fallback operation

In calibrated mode the logic raises the bias code from 0, one code every 32 reference cycles, until the
amplitude detector trips, in the band that the coarse search found. In fallback mode it holds the
full-scale code 15. Where two values are given, they are the bands that hold 4.896 and 4.704 GHz.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Calibrated bias code | 6, 7 | 9, 11 | 4, 5 | schematic |
| Differential amplitude, calibrated, peak | 0.857, 0.807 V | 0.842, 0.783 V | 0.800, 0.784 V | schematic |
| Collector-emitter peak, calibrated | 1.019, 0.993 V | 0.984, 0.945 V | 1.028, 1.011 V | schematic |
| Differential amplitude, fallback, peak | 1.295 V | 1.119 V | 1.378 V | schematic |
| Collector-emitter peak, fallback | 1.082 V | 1.025 V | 1.115 V | schematic |
| DCO current saved against fallback | 34.1 % | 20.9 % | 44.3 % | schematic |

Over six mismatch samples at typ the calibrated amplitude reads 0.760 to 0.882 V.

## Tuning

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Range, every bank on to every bank off | 4.418 to 5.161 GHz | 4.194 to 4.924 GHz | 4.668 to 5.408 GHz | schematic |
| Largest fine step | 267 kHz | 285 kHz | 252 kHz | schematic |
| Least band overlap | 26.4 % | 23.1 % | 32.2 % | schematic |
| DCO phase noise at 1 MHz, calibrated code (estimate) | -106.5 dBc/Hz | -109.3 dBc/Hz | -106.4 dBc/Hz | schematic |
| Phase noise at 1 MHz, calibrated code less code 15 (estimate) | | | 7.4 dB | schematic |

## Loop

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 75 MHz, rms (estimate) | 0.45 ps | 0.21 ps | 0.87 ps | model |
| Jitter from a 10 mV supply sine, peak-to-peak | 1.42 ps | 11.56 ps | 8.38 ps | model |
| Closed-loop bandwidth | 1.35 MHz | 2.74 MHz | 0.86 MHz | model |
| Closed-loop peaking | 0.81 dB | 0.44 dB | 1.18 dB | model |
| Cold start to lock, calibrated | 9.8 µs | 11.0 µs | 7.7 µs | model |
| Cold start to lock, fallback | 6.5 µs | 10.0 µs | 6.8 µs | model |
| Lock from preset codes, 3 TDC LSB late and 2 fine LSB slow | flag near cycle 72 in the lock plot of that run, held | | | schematic |
| Peak-to-peak phase error over the hold window | 4.15 ps | | | schematic |
| Power from 1.2 V in lock | 18.7 mW | | | schematic |
| TDC largest step | 13.3 ps | 15.9 ps | 10.8 ps | schematic |
| Output swing at 4.896 GHz into 150 fF, differential | 0.81 V | 0.73 V | 0.79 V (1.00 V fallback) | schematic |

The jitter and phase-noise figures are estimates from simulated sensitivities and device noise, because
ngspice devices are silent in transient. The model takes the DCO core's noise from the same estimate as
`dco_pn`, at the calibrated code of each corner.
