# TDC testbench threshold search

## Method

Each transient of `benches/tdc.sp` is a train of START and STOP edge pairs, one every 2.4 ns with START high for 0.6 ns, with the offset of every pair chosen by the control section. Every arbiter is read 0.45 ns after its own clock edge by the sign of reset_b - set_b. At typ that difference is linear in the offset to about ±1.3 ps around a threshold (about 30 mV/ps for the sign arbiter), and it has the sign of the final decision long before Q settles.

The pair ahead of a test pair sets the prior decision. In an ascending train it lies below the threshold under test, in a descending train above it. The search runs in this order:

- one run of two pairs for the skew of the two paths and the clock arrival at each arbiter,
- an ascending sweep over ±75 ps at the pins in 12.5 ps steps,
- an ascending run with two pairs a threshold, 2 ps apart around the point interpolated from the sweep, which gives the threshold after a -1 and the local slope (repeated for a threshold that the two pairs do not bracket),
- a descending run with one pair a threshold, placed at the ascending result, whose reading and slope give the threshold after a +1, followed by two timing pairs that take every arbiter from below to above with START held high for 3.33 ns,
- the sign threshold again at VCLK 0.86 V and 0.94 V, each after its own skew run.

A descending reading above 0.2 V means the threshold moved by more than the linear range, and then a descending sweep and two-pair runs find it. The hysteresis figure also carries the interpolation error of the ascending pairs, so it reads high rather than low.

The first pair of every run is a conditioning pair 50 ps beyond the end of the range and is not used as a reading, because the first STOP edge after the flop reset arrives later than the following ones (22 ps at typ, about 40 ps at slow). Placed at the end of the range, its late STOP edge put it above the outer lag threshold at slow, so that threshold was tested after the wrong decision and its ascending pairs never bracketed it. The first pair must also come after the reset pulse of the flop ends, or its STOP edge is lost and every later pair is counted one off.

## What was seen

- The first search returned thresholds out of order. In the ngspice control language `>` and `<` in a `let` or `if` line are taken as redirection, so every comparison uses `gt` and `lt`.
- A 20 ps maximum time step let the StrongARM regenerate across one step. The transient now runs at 5 ps.
- With pairs every 1.6 ns and START high for 1 ns the fourth vernier stages never precharged. The line cells pass a rising edge in about 0.125 ns a stage and a falling edge in about 0.3 ns at typ, so a low pulse shrinks by about 0.7 ns over four stages, and more at slow. A STOP pulse held 0.15 ns longer moved the outer lag threshold at slow below -75 ps for the same reason. At 1.9 ns a pair the outer stages at slow still remembered the previous pair: the lag stage 4 threshold read 0.7 ps lower after a pair above it than after one below, and the hysteresis figure was 1.07 ps, while the inner thresholds agreed within 0.1 ps. The lines had not settled from the last falling edge. The chip has 3.3 ns between edges, and at 2.4 ns a pair the figure at slow fell to 0.30 ps (run: `signoff sim signoff/tidra.toml tdc --corner slow`), so the testbench uses 2.4 ns.
- The flop needs its clock high while its output stage switches, because the output inverter couples STOP back onto the dynamic node. With 0.15 ns clock pulses STOP reached only 0.77 V, so the pulses are now 0.35 ns and 0.3 ns wide.
- `compose v values` reads a list with negative numbers as one expression (`1 -1` is 0), and a `set` variable keeps only about 1 kB. Offsets are therefore written element by element into vectors made before the transient. An element assignment made while the transient plot is current reaches the vector in the constants plot, while a whole-vector `let` there creates a new vector that `destroy all` removes.

## Run time

Every run is a string of pairs at the 5 ps step, so the CPU time follows the number of pairs. The transient takes about 220 time points a ns (200 from the step limit, the rest at the edges), at about 5 ms a point. The table is from the deck as `signoff` writes it at typ, rerun outside `signoff` with `rusage` after each transient and one other ngspice run on the machine.

| Run | Pairs | Simulated | Time points | CPU |
|---|---|---|---|---|
| Skew and clock arrival at 0.9 V | 2 | 5.3 ns | 1158 | 8.6 s |
| Ascending sweep | 14 | 34.1 ns | 7518 | 40.4 s |
| Ascending pairs | 19 | 46.1 ns | 10170 | 53.4 s |
| Ascending pairs again (three thresholds not bracketed) | 7 | 17.3 ns | 3832 | 21.9 s |
| Descending pairs and timing pairs | 12 | 30.8 ns | 6765 | 38.3 s |
| Skew and lock point at 0.86 V and 0.94 V (four runs) | 8 | 21.2 ns | 4656 | 28.6 s |

The whole bench took 177 s of CPU at typ (62 pairs), 155 s at slow (55 pairs, no second ascending run) and 220 s at fast (68 pairs, six thresholds in the second ascending run) in `signoff sim signoff/tidra.toml tdc --corner X -j 1`, with the load average of the eight cores between 1 and 7. The budget is 6 CPU-minutes. Every run feeds the next one, and each pair is either a reading or the conditioning pair that sets the prior decision, so no run can be dropped without losing a figure. The second ascending run is the only optional part, and placing the first pairs further apart would save it at the cost of a larger interpolation error in the hysteresis figure.

## Open point: the flop clock between pairs

The testbench clocks `retime` only at the two STOP edges of each pair, so the flop's clock stays low for about 1.5 ns between pairs, against 0.83 ns at 600 MHz in the chip. The flop's output node floats while the clock is low and droops at 125 °C. In runs of the model's TDC deck at slow outside `signoff` (netlists of the last slow model run), a clock held low for 1.6 ns before the STOP edge let that node fall to 0.66 V, and STOP reached the pins 38 ps earlier than with a 600 MHz clock. With 3 ns gaps the node fell to 0.5 V, STOP sat at 65 mV ahead of its edge, and the sign threshold at the pins moved by 25 ps. Every pair of a train sees the same gap, so the steps and the hysteresis of this testbench keep their meaning, but its thresholds at slow may sit a few picoseconds from the chip's. The model's deck now runs the flop clock at 600 MHz around each pair.
