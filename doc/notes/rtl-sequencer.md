# Start-up sequencer and register path

With `AUTO` high, `sequencer` takes the loop from the first clock after reset to lock. The clock comes from the clock rail, so the sequencer starts once that rail is up.

| Step | Code | What happens | Ends |
|---|---|---|---|
| START | 0 | Divider in reset, bias code 15 | 64 cycles, the DCO start at full scale |
| COARSE | 1 | Coarse search at bias code 15 | search done |
| CAL | 2 | `amp_cal` in the band found, fine 64, divider in reset | `cal_done` |
| FINE | 3 | Fine search at the frozen code, with its band moves | search done |
| RELEASE | 4 | Divider released, codes held two cycles | 2 cycles |
| LOOP | 5 | Acquisition gear, then tracking and the lock flag | loss of lock, or 4096 cycles in LOOP without the lock flag |

In fallback (`MODE` high) CAL is skipped and the bias code stays 15. A loss of lock in tracking, or an acquisition that never settles, goes back to COARSE and searches again with the bias code kept. `amp_cal` holds code 0 for 32 cycles (five times the 20 ns base filter and the detector), then steps every 32 cycles until the comparator trips. The step is as long as the wait because the comparator must see each code settled, so that a trip just above a code is read at that code and not one later. A trip at code 0 sets `cal_low`, and code 15 without a trip sets `cal_fail` and stays.

With `AUTO` low the register path is unchanged: the presets, `reg_run_cal`, `reg_loop_en` and `reg_track`. The whole-loop transistor run uses it.

## Ports

New ports are appended to those of the `ctrl` subcircuit in `benches/ctrl.inc` and of `ctrl_cosim`.

| Port | Direction | Meaning |
|---|---|---|
| `AUTO` | in | 1 runs the sequencer from reset, 0 keeps the register path |
| `DACHOLD` | out | High once the bias code is frozen: after calibration, or after the 16-cycle start-up wait when the code is fixed (fallback or a preset code). Selects the narrow bias filter |
| `RANGEFAIL` | out | The target lies beyond coarse 0 or 31 |
| `SEARCH` | out | High while band search counts, selects the replica release path on START |

`DACHOLD`, `SEARCH`, the divider reset and the DAC code leave through kit inverters, and the flags through bridges. `DACHOLD`, `SEARCH` and the divider reset come straight from flops, because a decode of a state register can glitch while several of its bits change. The divider reset is the AND of two such flops, of which only one changes on any edge.

In the decks, `AUTO` is tied to a 0 V source and the three outputs are appended to the `xctrl` line of `amp_cal.sp`, `loop_cal.sp` and `loop_full.sp`. The co-simulation trace `ctrl_trace.csv` gains the columns `step` and `band_step`.

## Checks

The Icarus bench `tb/tidra_ctrl_tb.sv` runs the sequencer around its phase-accumulator DCO. It checks the order of the steps in both modes, that the bias code is 15 during the coarse search and that `DACHOLD` stays low until calibration ends, calibration failure and `cal_low`, a comparator that trips only after 20 cycles at its code, the search at both ends and beyond them, the margin rule, at most two band moves, a relock after a 40 MHz jump without a second calibration, the acquisition time-out, and unlock only in tracking. Its last run gives `failures = 0`, `unknown_outputs = 0` and `known_misses = 0` (`signoff sim signoff/tidra.toml logic`, RTL in Icarus, 2.9 s of CPU).
