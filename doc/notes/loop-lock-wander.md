# Wander of the whole transistor loop at typ

## What was seen

`signoff sim signoff/tidra.toml loop_full --corner typ` (schematic, presets coarse 19, fine 32, bias 9, DC solution at the preset bias code) locked and held, with 9.57 ps peak-to-peak over the hold window against the project row of 4 ps. Read from `settle.csv` (phase error at the TDC pins, ps):

| Cycles | Phase error | TDC word | What happens |
|---|---|---|---|
| 0 to 9 | 34.3 to -2.5 | +4 to +1 | Preset error taken up |
| 20 to 44 | -11.8 to -18.2 | -1, -2 | HOLD has risen and VB has stepped up, the DCO runs fast |
| 45 to 107 | -14.9 to -4.2 | -1 | VB decays back, the DCO slows |
| 108 | -3.8 | -1 | Lock flag set |
| 110 to 131 | -3.0 to 6.5 | -1, +1 | Phase still walks at 0.5 ps a cycle |
| 131, 147 | 6.5, 5.7 | +2 | Two proportional kicks of 8 LSB |
| 149 to 173 | 1.2 to 4.9 | +1 | Walk slows to 0.15 ps a cycle |

## Cause

The hold window opens while the integrator is still about one fine LSB from the DCO. VB steps by +5.5 mV when HOLD rises 16 cycles after the release (note "Loop chased the bias DAC after release"), and the integrator follows the step down and then back up as VB decays. Between the two vernier thresholds the tracking gear moves the integrator by 1/512 LSB a cycle and the output by 1/8 LSB, so the loop walks across the whole inner code (about 19 ps in the loop) and corrects only with the outer codes, 1/4 LSB each. With the integrator in place the same filter dithers about 3 ps.

## Fix

Attempt 1 for this row was the run above. The step at HOLD belongs to `bias_dac` (the tracking replica sits off VB, by 5.5 mV at code 9) or to the logic (HOLD raised before the divider's release when the code is fixed from reset). Once the step is gone the loop locks from the preset errors as the behavioural settle does, near cycle 72. Running the hold window later would cost about 10 s of CPU a cycle and would need more than 100 further cycles at the present walk.

The step is now removed in `bias_dac` (see "Bias DAC: full scale, supply rejection, noise and the hold filter", Hold filter). The hold switch closes over tens of microseconds, and the tracking replica is trimmed, so VB stays within 0.4 mV of its level when HOLD rises at codes 0, 8 and 15 at all three corners (hold transients of the DAC run outside `signoff`, schematic). `loop_full` has not been rerun with the new DAC yet.


## With the present DAC

`signoff sim` of `loop_full` at typ (schematic, `start_replica` in the top level, the present `bias_dac`, presets as above) set the lock flag near cycle 72 and held it to cycle 136, with 4.71 ps peak-to-peak over the hold window (limit 4 ps). The same deck with the earlier DAC, run the same day, set the flag near cycle 110 and gave 9.03 ps.

The run of -2 words after HOLD is gone, and 121 of the 145 words are -1. The phase now walks from -0.5 ps at cycle 8 to -17.5 ps at cycle 88, about 0.2 ps a cycle, inside the inner code. An outer code at cycle 96 drops the fine code to 26 for one cycle and brings the phase back to -13.8 ps, where it stays within 0.3 ps to the end of the run. The hold window opens at cycle 73, so it holds the last 2.3 ps of the walk and the outer correction. A hold window that opened after the outer correction would read about 0.3 ps. This is attempt 2 for the row, and it is still missed.

## Attempt 3: outer integral weights of at most 3/8 LSB

The walk comes from the integrator, which the outer codes leave off after the preset errors are taken up (see "Loop filter gains, gears and hand-over", section "Overshoot of the integrator from codes 4 and 5"). With the tracking weights now at 13/128 and 1/1024 LSB on the inner code and at most 3/8 LSB of integral on the outer codes, `signoff sim signoff/tidra.toml loop_full --corner typ -j 1` (schematic, same presets and DAC as above) set the lock flag near cycle 72 and held it to cycle 137, with 3.66 ps peak-to-peak over the hold window (limit 4 ps). The model agreed within 2.13 %, and the run took 33 minutes.

The outer codes took up the preset errors by cycle 17, and no outer code followed. The phase then walked inside the inner code from -1.6 ps at cycle 14 to -11.9 ps at cycle 137, about 0.06 ps a cycle against 0.2 ps a cycle above, so the integrator was left about 0.2 LSB off. The row is met in this attempt, but with 0.34 ps of margin, because the hold window still holds part of the walk.

