# Model against the transistor steps at typ

## What was seen

In the second `signoff sim signoff/tidra.toml loop --corner typ` the model missed both agreement rows, with 30.45 % on the phase step and 34.06 % on the frequency step (limit 20 %). Read cycle by cycle (ps, cycles 0 to 9 of the window):

| Trace | Phase step | Frequency step |
|---|---|---|
| Transistor correction | −4.4 −7.3 −8.5 −15.5 −24.1 −32.7 −38.9 −43.1 −46.4 −47.1 | −4.4 −7.2 −8.5 −8.9 −11.1 −13.6 −16.3 −21.1 −27.0 −32.7 |
| Model correction | 0 0 0 −7.7 −16.1 −21.9 −25.4 −28.8 −32.1 −35.5 | 0 0 0 0 0 −2.6 −5.6 −10.9 −16.9 −22.6 |

## Cause

Two things, both visible in the table.

- The transistor correction is already −4.4 ps at the first edge and −8.5 ps at the third, while the codes are still the presets. The open-loop trajectory comes from the pre-run, whose reference runs at the nominal 6.667 ns, while the step runs place theirs at 6.69 ns. The divider edges of the two runs therefore differ before the loop acts, most likely through the reference buffer's current on the clock rail, which also feeds cml2cmos, the TSPC stage and the retime flop.
- The TDC acts about 7 ps earlier in the loop than in the model's TDC deck. In the frequency step the transistor loop gave code +2 at 7.1 ps, and in the phase step code +4 at 32.5 ps, where the deck's thresholds (13.3, 26.3, 39.3 and 52.3 ps) give +1 and +3. The deck drives STOP through a reference buffer, while in the loop STOP comes from the retime flop.

With the first cause taken out by hand (both corrections started from zero), the phase step still differs by about 23 %.

## Fix

Not made yet, attempt 1 of 3 for both rows.

- The open-loop trajectory should come from a run with the same reference edges and the loop open. That costs a third whole-deck run of about 12 CPU-minutes, or a pre-run whose reference is already placed from a first short pre-run.
- The model's TDC thresholds should be measured with STOP driven by `retime`, as the loop drives it.

With the presets of `loop-bench.md` and the DC solution at the preset bias code, the rows read 31.53 % and 40.76 % at typ, 38.34 % and 51.99 % at slow and 29.05 % and 33.62 % at fast. Neither fix above was in these runs. The whole settle of `loop_full` at typ agrees with the model within 16.62 %.
