# TDC characterised with a STOP driver the chip does not have

## What was seen

`ref_buffer` drove START with kit inv_2 sizes, while the `retime` output stage that drives STOP in the chip was about 1.8 times stronger. The testbench drove STOP from a kit inv_2 instead of `retime`, so its thresholds did not describe the chip. It also limited only the largest step, so a missing code or a reversed LSB could pass, and its 20 ps maximum time step was above the LSB it measured.

## Fix

- `ref_buffer` and `retime` now end in the same output stage (NMOS 2 um, PMOS 4 um, two fingers each).
- The testbench drives START through `ref_buffer` and STOP through `retime`, with the loads of the chip: the TDC, the logic clock buffer (`sg13g2_buf_1`) and 5 fF of wire on START, the TDC and 5 fF on STOP. Kit inverters stand in for `cml2cmos` and `tspc_div4` ahead of the flop.
- The transient runs at a 5 ps maximum step.
- Two project rows were added: the smallest step (`tdc_step_min`, at least 5 ps) and the thresholds not found inside ±75 ps at the pins (`tdc_thresholds_missing`, none).

## Vernier LSB after the arbiter change

The arbiter fix for the decision memory (note "TDC arbiter memory") put two more precharge gates on the arbiter clock input, which is driven by the slow line. With the new drivers the LSB rose from 12.6 ps to about 14.5 ps at typ, and the outer lag threshold moved to about -62 ps. A 0.6 um PMOS gate on the fast-line output of every stage restores the difference of the two line loads. The sweep of the testbench at typ then put the outer thresholds at about +42 ps and -52 ps.

| Version (typ, schematic) | Sign | +1 | -1 | +4 | -4 | Largest step | Smallest step |
|---|---|---|---|---|---|---|---|
| First cut, STOP from inv_2 | -0.4 ps | 15.4 ps | -13.9 ps | 50.3 ps | -50.4 ps | 15.0 ps | 10.8 ps |
| Chip drivers, new arbiter, no fast-line gate | -5.1 ps | 9.1 ps | -19.4 ps | 53.8 ps | about -62 ps | | |
| Chip drivers, new arbiter, fast-line gate | -5.0 ps | 6.4 ps | -16.8 ps | 43.2 ps | -53.5 ps | 12.8 ps | 11.5 ps |

Thresholds are START leads at the pins. The first row is from the earlier testbench at typ. The second is from a sweep of the new testbench run in ngspice outside `signoff` (same netlists and kit corner, 10 ps steps), and the third from `signoff sim signoff/tidra.toml tdc --corner typ`.

With the chip drivers the sign flips when START lags STOP by about 5 ps. The two first steps (sign to +1 and -1 to sign) stay equal within 0.3 ps, so the code around lock has no missing or doubled step.

## START through the replica

At the top START now comes from REFB through `start_replica`, which in tracking passes an AND-OR-INVERT select and the same output stage as `retime`. The testbench drives START the same way, with SEARCH held low by a kit inverter on the logic supply and 2 fF of wire between the replica and the TDC. The logic clock buffer and the 5 fF of reference wire now load REFB, and the capture edge for the Q timing is the falling REFB edge, from which the logic clock comes.

| Corner (schematic) | Sign | +1 | -1 | +4 | -4 | Largest step | Smallest step | Hysteresis |
|---|---|---|---|---|---|---|---|---|
| typ | -5.23 ps | 4.60 ps | -18.49 ps | 41.20 ps | -55.27 ps | 13.27 ps | 9.83 ps | 0.02 ps |
| slow | -6.14 ps | 5.68 ps | -22.05 ps | 49.24 ps | -65.82 ps | 15.91 ps | 11.82 ps | 0.02 ps |
| fast | -3.98 ps | 3.61 ps | -14.81 ps | 33.05 ps | -44.33 ps | 10.82 ps | 7.60 ps | 0.07 ps |

The figures are from `signoff sim signoff/tidra.toml tdc --corner X`, and every TDC row is met at every corner. The sign threshold barely moved at typ (-5.0 ps before), but the first step above it shrank from 11.4 ps to 9.8 ps and the one below it grew to 13.3 ps, so the two first steps now differ by 3.4 ps at typ and 4.1 ps at slow. The model's TDC deck, driven the same way, agrees with these thresholds within 1 ps at every corner.
