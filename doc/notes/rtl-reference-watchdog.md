# A stopped reference froze the lock flag

Every flop of the logic runs on the reference, so a reference that stopped froze the codes and the flags with `locked` still high. The design review asked for a watchdog on a DCO-derived clock that raises `ref_lost` and drops `locked`.

## Clock

In lock the divided DCO is exactly 32 times slower than the DCO and runs at the reference rate, so a drifted reference is caught by the search and `range_fail`, and the watchdog only has to see a stopped one. We looked for a divided clock that the search never resets, and there is none. In `spice/divider.sp` the three `cml_div2` stages, `tspc_div4` and `retime` all take the divider reset, and `cml2cmos` follows the third stage, so every divided node stops while `div_rst` is high. Only the tank and the output buffer run on, at 4.8 GHz.

The watchdog is therefore clocked by DIV, the divider output at 150 MHz and the slowest DCO-derived clock there is. DIV runs in RELEASE, in LOOP and during each count of the search, which covers every state in which `locked` can be high. It stops in START, in CAL and in the hold of each search trial. There the watchdog cannot see the reference stop, and the Icarus bench lists that case as a known miss. A free-running stage in the divider would close it, and only the clock pin of the watchdog would change.

## Design

`ref_watchdog` has a reference side and a DIV side:

- A flop toggles on every falling reference edge. In lock DIV rises near the rising reference edge, so the toggle changes half a period away from the sampling edge. A toggle on the rising edge could be hidden completely by a loop that dithers across that edge. Neither bench shows this (a rising-edge toggle also gives `failures = 0` in Icarus), so the choice rests on that timing argument.
- On DIV, a two-flop synchroniser and one more flop detect each change of the toggle. A counter of DIV cycles without a change raises `ref_lost` at 8 (`LIMIT`).
- `ref_lost` crosses back through a two-flop synchroniser. Its first cycle on the reference side clears the lock detector and, with the sequencer running, searches the bands again with the bias code kept.
- `ref_lost` falls only once the reference side has acknowledged it, because that side drops its lock flag on the same edge. The output `locked` is the lock detector's flag gated by `ref_lost`, so it falls as soon as the watchdog fires.
- The divider reset clears the DIV side asynchronously. DIV is stopped while the reset is high, and its first edge comes 14 to 16 DCO cycles after the release, so the clear never ends close to a clock edge.

In the Icarus bench DIV rises at the loop model's divider phase after each reference edge, and runs free at the model DCO's frequency once the reference stops. The watchdog adds 14 flops to the logic (Yosys, 1812 to 1891 cells for the whole controller).

## Transistor decks

The decks connect no divided clock to the logic. `amp_cal` and `loop_cal` hold the divider in reset throughout, and `loop_full` keeps DIV inside the `tidra` subcircuit. The two `.inc` files therefore hold the watchdog clock low with an XSPICE pull-down and leave `REF_LOST` in the digital domain, which adds no bridge input and no kit device to the decks. The `amp_cal` run at typ with this wiring (`signoff sim signoff/tidra.toml amp_cal --corner typ`, schematic) calibrates to codes 6 and 7 as before, with amplitudes of 0.813 to 0.865 V. Wiring DIV into `loop_full` needs a new port on `tidra` with a kit buffer on DIV as `REFCK` has, two more pins on `ctrl` (`DIVCK` and `REFLOST`), and the matching nodes on the `xt` and `xctrl` lines of `loop_full.sp` and on the `xctrl` line of `loop_cal.sp`. It would add one bridge input at 150 MHz, two co-simulation events a reference period against the two that the reference clock gives now, while a stage at 600 MHz would have added eight.

## Checks

| Case | Bench | Result |
|---|---|---|
| Sequencer locked, reference stopped for 1 µs | Icarus | `ref_lost` 66.8 ns after the last reference edge, `locked` low, codes held, flag clear 3 cycles after the return, steps `51345` to lock again |
| Preset path locked, reference stopped for 0.5 µs | Icarus | `ref_lost` 66.7 ns after the last edge, relock |
| Reference stopped during a count of the coarse search | Icarus | flagged, search restarted, lock |
| Reference stopped in START | Icarus | not flagged (known miss), lock after the return |
| Running reference, every case of the bench | Icarus | `ref_lost` never high, at most 3 DIV cycles without a seen change against 8 |
| `reference_stop` at each corner's measured parameters | cocotb | see below |

Every other cocotb case also fails if `ref_lost` rises while the reference runs.

In `reference_stop` the cocotb bench locks from a calibrated cold start, stops the reference for 1 µs between two edges and restarts it with the plant's DCO run on over the gap. The divided clock follows the plant's DCO frequency while the divider is released. The case passes when `ref_lost` rises within 12 reference periods (80 ns) with `locked` low and the codes held, falls within 8 cycles of the return, and the loop locks again at the same bias code.

| Corner | Parameters | `ref_lost` after the last edge | Flag clear after the return | Relock after | Bias code |
|---|---|---|---|---|---|
| typ | `model` bench at typ | 65.0 ns | 3 cycles | 717 cycles | 6 |
| fast | `model` bench at fast | 69.0 ns | 3 cycles | 698 cycles | 4 |

At slow the `model` bench stopped in its bias deck before it wrote the corner's parameters, so the case has not run there yet.
