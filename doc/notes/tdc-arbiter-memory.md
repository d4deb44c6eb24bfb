# TDC arbiter memory

## What was seen

The sign decision in the locked loop had about 11 ps of hysteresis. A deck of one `sense_arbiter` alone reproduces it. D and CK were each driven from a 50 Ω source through a kit inv_1 and inv_2 on the 0.9 V rail and loaded with 20 fF. Each transient held two edge pairs 6.67 ns apart, with D and CK high for 3.33 ns as in the chip. The first pair had D leading or lagging by 50 ps, and the lead of the second pair was bisected to 0.02 ps, reading Q 3.2 ns after the second pair (just ahead of the capture edge).

| Arbiter | Corner | Threshold after a 0 | Threshold after a 1 | Memory |
|---|---|---|---|---|
| First cut | typ | -9.83 ps | -18.56 ps | 8.73 ps |
| First cut | slow | | | 10.04 ps |
| First cut, SR latch replaced by a readout of set_b - reset_b | typ | -14.13 ps | -14.21 ps | 0.08 ps |

The thresholds are D leads at the sources. The readout without the latch was a diagnostic copy of the netlist only.

## Cause

Just before the second decision every StrongARM node was the same within 7 mV in both histories, except the internal stack nodes of the SR latch. The latch was a pair of NAND gates on set_b and reset_b. With the latch holding 0, the source of the NMOS under set_b sat at 0 V and its channel was fully inverted, so set_b carried the whole gate capacitance. With the latch holding 1, that source charged to 0.51 V and the device was nearly off, so set_b saw much less. The node with the larger load falls more slowly, which favours the last decision.

A small load difference matters because the timing signal is small. At 0.9 V the cross-coupled pair settles near mid-rail with all four devices close to threshold, so regeneration is slow (a time constant near 190 ps at typ) and the decision rests on a few millivolts built up while the two nodes fall together. Near the threshold the arbiter needs most of a reference half-period to resolve.

## Fix

- set_b and reset_b drive one small inverter each, and the SR latch (now NOR gates) sits behind them. Both inverters start every decision from the same state, so the load on the regeneration nodes no longer depends on the stored bit.
- The input pair drains (left, right) are precharged to VDD with set_b and reset_b. Before, they were left near 0.49 V by the cross-coupled NMOS, a few millivolts apart depending on the last decision.
- The tail is held at ground during precharge through two NMOS gated by set_b and reset_b, which adds no load on CK. Left alone it floats about 0.23 V below ground, 6 mV apart between the two histories.

The same two-decision transient on the new arbiter:

| Arbiter | Typ | Slow | Fast |
|---|---|---|---|
| Inverters and NOR latch only | 0.08 ps | | |
| Plus precharge of left and right | 0.04 ps | 0.08 ps | 0.04 ps |
| Plus tail reset (as built) | 0.00 ps | 0.00 ps | 0.00 ps |

The bisection resolution of the last row is 0.02 ps, and of the first 0.08 ps. All figures are from the schematic, in ngspice runs of that deck outside `signoff` with the start-up file that `signoff` writes (kit models at each corner, one thread). In the whole TDC the `tdc` testbench gives the hysteresis row at every corner.

The memory also depends on when Q is read, because an arbiter that has not resolved keeps its old bit. An intermediate version (two inverters before the latch, left and right precharged, no tail reset) gave 1.2 ps with Q read 1.45 ns after the edges and 0.08 ps with Q read after 3.2 ns. In the chip Q is captured a reference half-period after the edges. The `tdc` testbench reads each arbiter at its regeneration nodes instead, which settle on the final sign long before Q does (see "TDC testbench threshold search").
