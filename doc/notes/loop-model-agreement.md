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

With the first cause taken out (both corrections started from zero), the phase step still differs by about 23 %.

## Fix

We made three attempts on the first cause. Every run is `signoff sim` of `loop` at typ (schematic), with `start_replica` between REFB and START and `set xtrtol=7`, on the DAC and TDC deck of the tree before the changes in the next section unless said otherwise.

| Run | Open-loop trajectory from | Phase step | Frequency step | `correction_lsb` | CPU |
|---|---|---|---|---|---|
| Attempt 1 (earlier, START from REFB) | Pre-run under nominal reference edges | 31.53 % | 40.76 % | 5.00 | 1088 s |
| START replica placed | Pre-run under nominal reference edges | 41.71 % | 46.32 % | 2.33 | 1019 s |
| Attempt 2 | Open run under the phase step's reference edges, used for both steps | 31.62 % | 28.61 % | 2.33 | 1073 s |
| Attempt 3 | An open run under each step's own reference edges | 31.62 % | 28.98 % | 2.33 | 1294 s |

In attempt 2 a short pre-run gives the release and the first divider edges, and the reference edges of the phase step are placed from it. The open run with those edges then gives the open-loop trajectory and the DCO's frequency over the window. Under the placed edges the divider edges come 4.8 ps earlier at the first placed edge than under the nominal edges of the old pre-run, 9.3 ps earlier three cycles later, and 7.1 ps earlier at the end of the window. The open-loop trajectory is nearly flat (DIV leads START by 42.3 ps at the first edge and 40.1 ps at the last).

The transistor correction of both steps is now zero within 0.2 ps at the three edges where the presets hold, so the first cause is gone. Attempt 3 changed the frequency step by 0.4 % at the cost of a fifth whole-deck run, and was not kept. The CPU times were taken with five to seven other ngspice runs on the eight cores.

Read cycle by cycle in attempt 2 (ps, cycles 0 to 9):

| Trace | Phase step | Frequency step |
|---|---|---|
| Transistor correction | 0.0 0.0 0.0 −9.1 −20.2 −30.0 −36.6 −41.3 −42.6 −43.6 | 0.0 0.2 0.1 0.2 −2.2 −7.6 −13.4 −19.1 −25.2 −31.3 |
| Model correction | 0 0 0 −7.6 −15.9 −21.6 −25.0 −28.4 −31.7 −32.5 | 0 0 0 0 0 −2.5 −5.5 −10.7 −16.7 −22.3 |
| Fine code (transistor) | 32 32 64 65 58 50 43 34 35 34 | 32 32 32 40 49 49 49 50 50 50 |

The model now falls behind from the first code change on, by 1.5 ps at cycle 3 and 11 ps at the end of the phase step, and it moves one cycle late in the frequency step (its first change is at cycle 5, the transistors' at cycle 4). Both are what the second cause predicts, a TDC that acts earlier in the loop than in the model's TDC deck. The deck of these runs still drove both pins through `ref_buffer`, while the loop's START now leaves the replica's output stage, which most likely made the rows worse with the replica alone. This was not run separately.

## With the TDC deck on the loop's drivers

The model's TDC deck now drives START through `ref_buffer` and `start_replica` and STOP from `retime`, as the top level does (note "Release path and START replica in band search"). With attempt 2 kept, the present `bias_dac`, and the presets of the note "Loop bench at every corner", `signoff sim` of `loop` gave (schematic):

| Figure | Typ | Slow | Fast |
|---|---|---|---|
| `phase_step_error_pct` | 11.46 | 20.16 | 4.17 |
| `freq_step_error_pct` | 11.71 | 12.23 | 7.17 |
| TDC deck sign threshold | -5.25 ps | -6.15 ps | -4.02 ps |

Both rows are met at typ and fast. At slow the phase step misses by 0.16 %, and the slow run has not been read cycle by cycle.
