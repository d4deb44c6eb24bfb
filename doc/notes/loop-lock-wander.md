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

The hold window opens while the integrator is still about one fine LSB from the DCO. VB steps by +5.5 mV when HOLD rises 16 cycles after the release (`loop-bias-settling.md`), and the integrator follows the step down and then back up as VB decays. Between the two vernier thresholds the tracking gear moves the integrator by 1/512 LSB a cycle and the output by 1/8 LSB, so the loop walks across the whole inner code (about 19 ps in the loop) and corrects only with the outer codes, 1/4 LSB each. With the integrator in place the same filter dithers about 3 ps.

## Fix

Not made, attempt 1 for this row. The step at HOLD belongs to `bias_dac` (the tracking replica sits 5.5 mV below VB at code 9) or to the logic (HOLD raised before the divider's release when the code is fixed from reset). Once the step is gone the loop locks from the preset errors as the behavioural settle does, near cycle 72. Running the hold window later would cost about 10 s of CPU a cycle and would need more than 100 further cycles at the present walk.
