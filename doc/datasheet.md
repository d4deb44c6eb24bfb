# Tidra datasheet

Tidra is a 4.8 GHz integer-N all-digital PLL for an ADC sampling clock on SG13G2, with a reference of 147 to
153 MHz, N = 32 and a 1.2 V supply. Every figure below comes from the `.ci/run` of 9c61127 on the
hand-written schematics (no layout is drawn yet). Each row says whether it is a transistor-level ngspice
figure (schematic) or a figure of the sampled loop model with parameters measured on the schematic at that
corner (model). Corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C).
The figures that miss a limit are listed in `signoff/pending`.

## Calibrated and fallback operation

In calibrated mode the logic raises the bias code from 0, one code every 32 reference cycles, until the
amplitude detector trips, in the band that the coarse search found. In fallback mode it holds the
full-scale code 15. Where two values are given, they are the bands that hold 4.896 and 4.704 GHz.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Calibrated bias code | 5, 7 | 9, 12 | 3, 4 | schematic |
| Differential amplitude, calibrated, peak | 0.817, 0.808 V | 0.816, 0.805 V | 0.763, 0.730 V | schematic |
| Collector-emitter peak, calibrated | 1.012, 0.993 V | 0.979, 0.948 V | 1.021, 1.002 V | schematic |
| Differential amplitude, fallback, peak | 1.273 V | 1.034 V | 1.366 V | schematic |
| Collector-emitter peak, fallback | 1.081 V | 1.014 V | 1.114 V | schematic |
| DCO current saved against fallback | 34.4 % | 15.7 % | 45.7 % | schematic |

Over six mismatch samples at typ the calibrated amplitude reads 0.645 to 0.800 V. Samples 2 and 5 fall
below the 0.68 V limit, because VB moves after the bias code is frozen in those samples.

## Tuning

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Range, every bank on to every bank off | 4.420 to 5.163 GHz | 4.195 to 4.925 GHz | 4.670 to 5.413 GHz | schematic |
| Largest fine step | 265 kHz | 284 kHz | 249 kHz | schematic |
| Least band overlap | 26.2 % | 23.0 % | 32.4 % | schematic |
| DCO phase noise at 1 MHz, calibrated code (estimate) | -106.5 dBc/Hz | -108.3 dBc/Hz | -105.8 dBc/Hz | schematic |

## Loop

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 75 MHz, rms (estimate) | 0.37 ps | 0.22 ps | 0.69 ps | model |
| Jitter from a 10 mV supply sine, peak-to-peak | 1.48 ps | 8.06 ps | 8.41 ps | model |
| Closed-loop bandwidth | 2.44 MHz | 3.47 MHz | 1.30 MHz | model |
| Closed-loop peaking | 0.95 dB | 0.62 dB | 1.35 dB | model |
| Cold start to lock, calibrated | 8.9 µs | 11.0 µs | 6.8 µs | model |
| Cold start to lock, fallback | 7.4 µs | 7.0 µs | 6.7 µs | model |
| Lock from preset codes, 3 TDC LSB late and 2 fine LSB slow | flag at cycle 72, held | | | schematic |
| Peak-to-peak phase error over the hold window | 4.7 ps | | | schematic |
| Power from 1.2 V in lock | 18.7 mW | | | schematic |
| TDC largest step | 13.3 ps | 15.9 ps | 10.8 ps | schematic |
| Output swing at 4.896 GHz into 150 fF, differential | 0.81 V | 0.73 V | 0.79 V (1.00 V fallback) | schematic |

The jitter and phase-noise figures are estimates from simulated sensitivities and device noise, because
ngspice devices are silent in transient. The model takes the DCO core's noise from the same estimate as
`dco_pn`, at the calibrated code of each corner.
