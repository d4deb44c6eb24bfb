# Tidra datasheet

Tidra is a 4.8 GHz integer-N all-digital PLL for an ADC sampling clock on SG13G2, with a reference of 147 to
153 MHz, N = 32 and a 1.2 V supply. Every figure below comes from the `.ci/run` of 9b6d649 on the
hand-written schematics (no layout is drawn yet). Each row says whether it is a transistor-level ngspice
figure (schematic) or a figure of the sampled loop model with parameters measured on the schematic at that
corner (model). Corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C).
The figures that miss a limit are listed in `signoff/pending`.

## Calibrated and fallback operation

In calibrated mode the logic raises the bias code from 0 until the amplitude detector trips, in the band
that the coarse search found. In fallback mode it holds the full-scale code 15. Where two values are given,
they are the bands that hold 4.896 and 4.704 GHz.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Calibrated bias code | 6, 8 | 8, 11 | 4, 5 | schematic |
| Differential amplitude, calibrated, peak | 0.889, 0.891 V | 0.790, 0.798 V | 0.844, 0.792 V | schematic |
| Collector-emitter peak, calibrated | 1.024, 1.004 V | 0.975, 0.947 V | 1.034, 1.011 V | schematic |
| Differential amplitude, fallback, peak | 1.298 V | 1.116 V | 1.380 V | schematic |
| Collector-emitter peak, fallback | 1.079 V | 1.024 V | 1.110 V | schematic |
| DCO current saved against fallback | 32.7 % | 24.0 % | 42.6 % | schematic |

Over six mismatch samples at typ the calibrated amplitude reads 0.806 to 0.979 V, and one sample exceeds the
0.92 V limit.

## Tuning

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Range, every bank on to every bank off | 4.420 to 5.163 GHz | 4.195 to 4.925 GHz | 4.670 to 5.413 GHz | schematic |
| Largest fine step | 266 kHz | 284 kHz | 248 kHz | schematic |
| Least band overlap | 26.3 % | 22.9 % | 32.3 % | schematic |
| DCO phase noise at 1 MHz, calibrated code (estimate) | -106.2 dBc/Hz | -109.2 dBc/Hz | -104.4 dBc/Hz | schematic |

## Loop

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 75 MHz, rms (estimate) | 0.37 ps | 0.75 ps | 0.54 ps | model |
| Jitter from a 10 mV supply sine, peak-to-peak | 12.8 ps | 28.6 ps | 18.7 ps | model |
| Closed-loop bandwidth | 3.00 MHz | 2.47 MHz | 1.51 MHz | model |
| Closed-loop peaking | 1.2 dB | 6.8 dB | 1.2 dB | model |
| Cold start to lock, calibrated | 8.4 µs | 9.3 µs | 7.3 µs | model |
| Cold start to lock, fallback | 6.7 µs | 7.3 µs | 6.8 µs | model |
| Lock from preset codes, 3 TDC LSB late and 2 fine LSB slow | flag at cycle 108, held | | | schematic |
| Peak-to-peak phase error over the hold window | 9.6 ps | | | schematic |
| Power from 1.2 V in lock | 18.5 mW | | | schematic |
| TDC largest step | 12.8 ps | 15.3 ps | 10.3 ps | schematic |
| Output swing at 4.896 GHz into 150 fF, differential | 0.81 V | 0.73 V | 0.79 V (1.00 V fallback) | schematic |

The jitter and phase-noise figures are estimates from simulated sensitivities and device noise, because
ngspice devices are silent in transient. The model takes the DCO core's noise as -111 dBc/Hz at 1 MHz.
