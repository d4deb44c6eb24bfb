# CI time

CI runs `.ci/run`, which installs the tools it needs and calls `make check`. That runs the tests, then every configuration in `signoff/` side by side, and then prints the pending list. `signoff run` starts the runs of a configuration in the order of its rows, the locked rows first, with as many workers as cores. After the rows it reruns the row of each fault at every corner, two runs at a time.

## Schedule of the models configuration

We estimated the whole run of `signoff/tidra.toml` from the wall time of each run in the `.ci/run` of de24b60, where eight runs shared the eight cores. The runs were placed on eight workers in the order of the locked rows, each new run on the first worker to come free. Where that CI run gives only a range for a bench, the estimate takes the end of the range named in the table, and 20 min for the `amp_cal` runs at typ and the six mismatch samples. No whole run was made for this estimate.

| Start (min) | End (min) | Runs |
|---|---|---|
| 0 | 42.3 | `loop_full` typ |
| 0 | 15.8 to 26.8 | `amp_cal` typ, slow (26.8), fast (15.8), samples 1 to 4 |
| 15.8 | 40.0 | `amp_cal` samples 5 and 6, each on the first core to come free |
| 20.0 | 48.7 to 53.4 | `loop` typ, slow (28.7 min) and fast (33.4 min) |
| 20.0 | 48.0 | `model` typ and slow as `amp_cal` runs end, then fast after typ |
| 35.8 | 50.8 | `dco_pn`, `dco_tune`, `tdc`, then `buffer`, `logic`, `ldo`, `bias`, `divider` |
| 53.4 | 55.2 | Faults `handover_direction` (`logic`) and `buffer_tail_width` (`buffer`) |
| 55.0 | 61.1 | Fault `fine_unit_size` (`dco_tune` at three corners) |

The critical path is the first wave of `amp_cal` runs (20 min), then `loop` at fast (33.4 min), then the faults, which wait for the last row. Every core is busy until about 51 min. Then only `loop` at fast runs until 53.4 min, and the faults take two cores, so about 70 core-minutes idle at the end.

| Case | Rows | Faults | Whole run |
|---|---|---|---|
| `.ci/run` of de24b60, measured | 67.4 min | 26.5 min | 94 min |
| Longest benches first, fine-unit fault on `model` | 53.4 min | 29.2 min | 82.6 min |
| Longest benches first, fine-unit fault on `dco_tune` | 53.4 min | 7.7 min | 61.1 min |
| The same, with the three analog configurations beside it from the start | | | 63.4 to 66.0 min |
| `amp_cal` at 12 min a run and `loop` at 20 min a corner | | | 50.0 min |

The analog case assumes 1.8 to 5 min a corner for the `dco_core` bench, 0.6 times that for each bank bench and 2 min of layout checks for each configuration, because these runs have not been timed in a whole run yet. Started at once, their time is mostly added to the whole, because every core is busy until about 51 min.

## Faults

Each fault names a row of the shortest bench that shows it.

| Fault | Row | Bench | Runs | Time a run |
|---|---|---|---|---|
| `handover_direction` | `logic_bench` | `logic` | 1 | about 1 min |
| `buffer_tail_width` | `clock_out_swing` | `buffer` | 3 | under 1 min |
| `fine_unit_size` | `fine_step` | `dco_tune` | 3 | 2.8 to 3.7 min |

The fine-unit fault was on `bandwidth`, which reran `model` (13.1 to 14.3 min a corner), two runs and then the third. The patch doubles the area of the fine unit, so the fine step roughly doubles, against 251.6 to 285.3 kHz at the three corners in the run of de24b60. It was run at typ with one `signoff sim signoff/tidra.toml dco_tune --corner typ -j 1 --samples 0` on a patched copy of the tree and one on the tree itself, both on the schematic.

| Run | `fine_step` | `fine_monotonic` | Row `fine_step` (at most 300 kHz) | Wall time |
|---|---|---|---|---|
| Patched copy | 625.5 kHz | 521.0 kHz | missed | 2 min 52 s |
| Tree | 267.5 kHz | 249.9 kHz | met | 2 min 52 s |

Once the fine bank is simulated from its layout, the schematic no longer sets the unit, so the patch must then also change the unit size in the Magic script of the bank.

## Configurations side by side

`make signoff` starts one `signoff run` for each configuration at the same time. Each run writes its own `build/signoff/NAME/` folder, and its log and exit status go to `build/signoff/NAME.log` and `NAME.status` beside it, because `signoff` empties the folder when it starts. When every run has ended, the logs are printed in the order of the configurations, followed by the verdict line and exit status of each. Any run that failed fails the target. `make check` prints the pending list in either case.

Every configuration gets every core. The machine is CPU-bound for the first 51 min, so giving the analog configurations fewer cores would only move their work later, and the idle cores at the end can take about 70 core-minutes.

## Bench time-outs

The time-outs are 1.5 to 1.7 times the longest run of de24b60, so that a stuck run fails within the 90 min budget. They are 70 min for `loop_full`, 55 min for `loop` and 40 min for `amp_cal`.

## What stays above its aim

### amp_cal

`signoff sim signoff/tidra.toml amp_cal --corner typ -j 1 --samples 0` on the circuits and logic of 98b6a4d (schematic) took 20.3 min wall and 19.9 CPU-min, with two to five other ngspice runs on the machine. Every figure of its rows equals that of the `.ci/run` of de24b60 (amplitude 0.8068 to 0.8568 V, collector over rail 0.3982 to 0.4228 V, collector-emitter peak 0.9926 to 1.019 V, codes 6 and 7). The span is 3.42 µs, so at the 8 ps step it is about 428000 points at 2.8 ms each.

The two ramps are 88 % of the span, at the 32 reference cycles a code that the logic holds. Only the reset, the full-scale read, the reads 40 ns after each HOLD and the pause between the bands belong to the testbench, and these are already cut (section "Cuts with the 32-cycle dwell" of "amp_cal testbench: time a step"). A run of 12 min at this span needs 1.7 ms a point, 40 % less than now.

The first 100 ns of the typ deck that `signoff sim` writes were profiled in ngspice outside `signoff`, with one block taken out at a time. The three decks ran one after another beside two to four other ngspice runs. They are profile decks only and were never carried.

| Profile deck, 0 to 100 ns | Points | Iterations | Transient time |
|---|---|---|---|
| Deck as it is | 12523 | 57278 | 50.0 s |
| Bias DAC replaced by a source on VB | 12521 | 57158 | 32.3 s |
| Both banks taken out | 13001 | 64407 | 34.0 s |

- The bias DAC (34 MOS and 5 HBT) is about a third of a point, and the two banks (64 MOS) about another third. The testbench cannot drop either.
- `option bypass=1` and `bypass=0` gave the same points, iterations and figures as the deck.
- The logic, its bridges and its drivers are about a tenth of a point, as measured before, and KLU gave no gain.

So `amp_cal` stays near 20 min a run at typ and 27 min at slow until the dwell a code comes down, which needs a faster comparator first.

### loop

No `loop` run was made. The corner takes 28.7 to 33.4 min in the `.ci/run` of de24b60, against the 20 min aim. The split from "Loop bench at every corner" still holds: the span before the release in the four whole-deck runs is about a third of a corner, the behavioural settle about a quarter and the model's TDC deck about a tenth.

- The span before the release cannot be shared between the runs, because ngspice cannot save the state of the co-simulated logic. A restart from node voltages would start the logic with unknown outputs, which put the banks at code 0 until its first clock edge.
- A release 20 ns earlier would save about 10 % of a corner but doubles the DCO drift inside the windows at slow. The fine-step deck of `loop` at typ (`benches/loop_dco.sp` at coarse 19, fine 24 and bias 9, as `signoff sim` writes it) was run outside `signoff` for 120 ns. In 10 ns windows the DCO rose by 0.62 MHz from the window at 5 ns to the one at 75 ns, and then by 0.02 MHz to 120 ns, while its rail rose by 20 mV from 10 to 110 ns and was still rising. The DC solution has the DCO at rest, and the rail then settles to the load of the running DCO. An earlier release therefore needs the rail started near its running level, which was not tried here.
- Running the independent parts of a corner (the TDC deck, the settle, the two step runs) as parallel ngspice processes would shorten the corner but not its CPU. `signoff` counts one core a run, and the whole run is CPU-bound until about 51 min, so the end would move by about 2 min.

## Coming work

- The extracted banks must keep four MOS a cell. One MOS a unit roughly doubles the time a step of every DCO deck, which would put `loop_full` alone past 80 min.
- The flow's rows come after `clock_out_swing` in the locked order, so the flow will start at about 47 min. It must end within about 35 min to keep the whole run within 90 min.
- `dco_pn` now runs the DCO from its LDO, which adds devices to its decks. Its runs start at about 36 min and do not move the end of the rows while they stay under about 12 min.
