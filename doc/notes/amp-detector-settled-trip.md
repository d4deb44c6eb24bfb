# Peak detector trip with settled codes

The comparator trips when the detector output rises above VREF, and VREF is a tap on the replica string. Calibration raises the bias code until that happens, so the calibrated amplitude lies between the trip and the trip plus one code step (0.035 V at slow, 0.06 V at typ and up to 0.12 V at fast near the target).

## What was seen

`amp_cal` now holds each code for 32 cycles, so the comparator is read after the code has settled (note "Closed-loop cocotb cases at the measured parameters"). With the detector as it was (VREF at 0.486 of the bias node), `signoff sim signoff/tidra.toml amp_cal --corner fast` froze code 2 in band A at 0.643 V, below the 0.68 V limit. Band B froze code 4 at 0.730 V as before. At typ band A kept code 5 (0.817 V) and band B fell from code 7 to code 6 (0.747 V).

## Cause

The 16-cycle step read the comparator before the detector and the comparator had settled, which added about 0.05 V to the effective trip at typ (note "Peak detector matching and trip level"). Attempt 3 of that note lowered VREF from 0.5 to 0.486 of the bias node to make up for this late decision. The longer step removes the late decision, and with it the reason for the lower VREF.

The settled trip was read in scratch decks built from the `amp_cal` decks of each corner, with the logic removed and the DAC code driven by kit inverters. Each deck starts at code 15, then holds three codes for 200 ns each in band A. The table gives the detector output less VREF at the end of each hold, and the amplitude where it crosses zero.

| Corner | Amplitude, lowest code | Over VREF | Amplitude, middle code | Over VREF | Amplitude, top code | Over VREF | Zero crossing |
|---|---|---|---|---|---|---|---|
| Fast (codes 1, 2, 3) | 0.405 V | -32.9 mV | 0.533 V | -16.2 mV | 0.653 V | +3.1 mV | 0.647 V |
| Typ (codes 3, 4, 5) | 0.483 V | -31.2 mV | 0.602 V | -15.9 mV | 0.713 V | +1.7 mV | 0.711 V |
| Slow (codes 7, 8, 9) | 0.627 V | -7.1 mV | 0.719 V | +3.2 mV | 0.804 V | +16.5 mV | 0.690 V |

Near the trip the detector gives about 160 mV per volt of amplitude at typ and fast, and 110 to 160 mV/V at slow. The comparator rose 60 to 80 ns after the crossing, with 1.7 to 3.2 mV of overdrive. At fast the settled trip therefore sits at 0.65 V, below the window, and at typ and slow near 0.70 V.

The amplitude at a given code in these decks is about one code lower than in `amp_cal`, because VB sits 13 mV lower after the direct step from code 15 (0.9334 V against 0.9467 V at code 5, typ). The trip is read against the amplitude, so this does not change it.

## Fix

VREF is back at half of the bias node (two 70 um rppd of 1 um width, the same total length as before). The matching sizes are unchanged. This raises VREF by 10.5 mV at typ and 9.9 mV at slow, 0.065 to 0.09 V of amplitude at the detector gain above, and puts the settled trip near 0.71 V at fast, 0.77 V at typ and 0.78 V at slow. The codes at which the runs below tripped agree with these figures.

## Results

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner X --samples 0` with the 32-cycle step. The slow run was made outside `signoff` from a copy of the deck that `signoff` writes at slow, with the transient extended from 5 to 7 us, because the two calibrations at slow no longer end within 5 us. The bench now runs each calibration until CALDONE rises, within a 20 us bound (note "amp_cal testbench: time a step").

| Run | `amp_pk_v` A | `amp_pk_v` B | `cal_code` A, B | `amp_fullscale_pk_v` | `current_saving_pct` | Span |
|---|---|---|---|---|---|---|
| Fast, VREF 0.486 | 0.643 V | 0.730 V | 2, 4 | 1.366 V | 53.2 | 2.21 us |
| Typ, VREF 0.486 | 0.817 V | 0.747 V | 5, 6 | 1.273 V | 34.3 | 3.27 us |
| Fast, VREF 0.5 | 0.762 V | 0.728 V | 3, 4 | 1.366 V | 45.7 | 2.42 us |
| Typ, VREF 0.5 | 0.817 V | 0.815 V | 5, 7 | 1.273 V | 34.3 | 3.49 us |
| Slow, VREF 0.5 | 0.840 V | 0.800 V | 9, 12 | 1.034 V | 14.0 | 5.41 us |

The collector-over-rail and collector-emitter figures are met in every run (0.318 V least above the rail, 1.021 V most collector-emitter, after calibration). At slow, band B ends calibration at 5.26 us, after the testbench's transient of 5 us. Run through `signoff` as it stands, the slow deck stopped at 5 us with band B still ramping and printed `amp_pk_v` = 0.742 V and `cal_code` = 11 for band B, which the amplitude row counted as met. The transient must be extended, and the testbench should fail when CALDONE has not risen, before the slow figure of band B can be taken from `signoff`.

Three of the six mismatch samples at typ were run in the same way outside `signoff`, from copies of the sample decks with the transient extended:

| Sample | `amp_pk_v` A | `amp_pk_v` B | `cal_code` A, B | Before (CI run, 16-cycle step, VREF 0.486) |
|---|---|---|---|---|
| 2 | 0.760 V | 0.709 V | 5, 7 | 0.765 V, 0.671 V |
| 3 | 0.797 V | 0.764 V | 5, 8 | 0.800 V, 0.731 V |
| 5 | 0.722 V | 0.723 V | 8, 15 | 0.653 V, 0.645 V |

Sample 3 has the highest trip of the six, so it checks the top of the window against the higher VREF. Samples 2 and 5 now lie inside the window, but in band B sample 5 still ramps to code 15 without a trip and sets `cal_fail`, and VB still falls by 11 mV after HOLD, as described in the note "Peak detector matching and trip level". Samples 1, 4 and 6 have not been run.

VB at a given code depends on how long the ramp took to reach it. After the longer steps, VB at slow code 9 was 4.2 mV higher than with the 16-cycle step (0.9208 V against 0.9166 V), and the amplitude 0.840 V against 0.816 V. At typ band B code 7 it was 1.3 mV higher (0.815 V against 0.808 V). The DAC therefore has a slow part in its response to the ramp, which has not been looked into.

The corner runs took 13 to 17 CPU-minutes at fast and typ and 25 at slow, and the samples 17 to 29, with the machine shared by four to eight other runs.

## Trip reads in `dco_pn`

`dco_pn` now finds its calibrated code with the detector and comparator themselves, in place of the fixed 0.76 V it used before (note "DCO phase noise estimate"). Each read holds one code from the DC solution for 200 ns at 4.79 GHz, with the comparator on the detector, and the code is the lowest at which the comparator output is high. The table gives the two reads around the chosen code and the amplitude where the line through them reaches VREF. Schematic, `signoff sim signoff/tidra.toml dco_pn --corner X`.

| Corner | Code below: amplitude, over VREF | Chosen code: amplitude, over VREF | Trip | Code, fixed 0.76 V | `amp_cal` codes, CI run of c648336 |
|---|---|---|---|---|---|
| Fast | 3: 0.657 V, −7.2 mV | 4: 0.752 V, +10.9 mV | 0.695 V | 5 | 3, 4 |
| Typ | 5: 0.694 V, −11.8 mV | 6: 0.782 V, +3.5 mV | 0.762 V | 6 | 5, 7 |
| Slow | 9: 0.735 V, −4.2 mV | 10: 0.803 V, +5.8 mV | 0.764 V | 10 | 8, 11 |

The trips lie 0.01 to 0.02 V below the figures above (0.71, 0.77 and 0.78 V), which were read after a direct step from code 15 in the band near 4.896 GHz. The detector gives 170 to 190 mV per volt of amplitude here at typ and fast and 150 mV/V at slow. The code at 4.79 GHz falls between the codes that `amp_cal` freezes in its two bands at every corner, and at fast it is now one code lower than with the fixed level.
