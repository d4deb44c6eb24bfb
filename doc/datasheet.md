# Tidra datasheet

Tidra is a 4.8 GHz integer-N all-digital PLL for an ADC sampling clock on SG13G2, with a reference of 147 to
153 MHz, N = 32 and a 1.2 V supply. Every figure below comes from a transistor-level ngspice run on the
hand-written schematics (no layout is drawn yet), and names its bench. The loop model is not built yet, so
jitter, bandwidth, peaking, cold-start time and phase noise are not given.

## Calibrated and fallback operation

In calibrated mode the logic raises the bias code until the amplitude detector trips. In fallback mode it
holds the full-scale code 15.

| Figure | Corner | Calibrated | Fallback | Bench |
|---|---|---|---|---|
| Bias code | typ | 9 | 15 | amp_cal |
| Differential amplitude, peak | typ | 0.840 V | 1.170 V | amp_cal |
| Collector-emitter peak | typ | 0.999 V | 1.045 V | amp_cal |
| DCO current saved against fallback | typ | 26.1 % | | amp_cal |
| Bias code | fast | 5 | 15 | amp_cal |
| Differential amplitude, peak | fast | 0.841 V | 1.424 V | amp_cal |
| Collector-emitter peak | fast | 1.039 V | 1.126 V | amp_cal |
| DCO current saved against fallback | fast | 45.0 % | | amp_cal |
| Differential amplitude, peak | slow | 0.609 V (cal_fail) | 0.609 V | amp_cal |

At slow the DCO does not reach the amplitude target even at code 15, so calibration ends with `cal_fail`
and both modes run at full scale. This is listed as unmet.

## Tuning

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| Range, every bank on to every bank off | 4.442 to 5.200 GHz | 4.207 to 4.953 GHz | 4.700 to 5.464 GHz | dco_tune |
| Mean fine step | 255 kHz | 286 kHz | 243 kHz | dco_tune |
| Least band overlap | 27.2 % | 24.8 % | 35.1 % | dco_tune |

## Loop

| Figure | Value | Run |
|---|---|---|
| Lock from preset codes, 3 TDC LSB late and 2 fine LSB slow | locked after about 100 cycles, held | loop_full dev run A, typ |
| Power from 1.2 V in lock | 14.6 mW | loop_full dev run A, typ |
| TDC largest step | 15.0 ps typ, 17.6 ps slow | tdc |
| Output swing at 4.896 GHz into 150 fF | 0.88 V typ, 0.78 V slow | buffer |
