# Settling runs start in the acquisition gear

## What was seen

The tracking gear of `pi_filter` was changed to a fractional inner-code gain (1/8 LSB proportional, 1/512 LSB integral) with heavy outer weights (8 to 32 LSB). We ran the bit-true filter copy of `tidra/model.py` around the noiseless plant from the preset state of `loop_full` (coarse 18, fine 48, DIV 39 ps late, DCO two fine LSB slow) and counted the cycles until 64 cycles in a row within one LSB.

| Start | Sign threshold | Cycles to the lock flag |
|---|---|---|
| Tracking gear (`reg_track` = 1) | 0 ps | 320 |
| Tracking gear | 18 ps | 354 |
| Acquisition gear (`reg_track` = 0) | 0 ps | 69 |
| Acquisition gear | 18 ps | 67 |

## Cause

In tracking, a frequency error is only taken up through the integral path. The inner code adds 1/512 LSB a cycle, and the outer code +2 is reached only each time the phase drifts past the first vernier threshold, so two LSB of frequency error take several hundred cycles. `loop_full` stops 200 cycles after the release, so it would report no lock.

## Fix

The settling runs of `loop_full` and of the behavioural `loop` run now start in the acquisition gear (the deck's `track` parameter is 0), which pulls in the frequency within about ten cycles and hands over to tracking after eight cycles within one LSB. The transistor runs started in lock keep the tracking gear.

This is a property of the filter, so we note it for the logic and the model as well: a cold start that enters tracking with more than about one fine LSB of frequency error will take hundreds of cycles to set the lock flag.
