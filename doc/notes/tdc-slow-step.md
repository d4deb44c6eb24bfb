# TDC step above 20 ps at the slow corner

## What was seen

With 3 um output PMOS in both line cells, the testbench (benches/tdc.sp) gave step_ps = 18.1 ps at typ but 20.4 ps at slow, above the 20 ps limit. The largest steps were the two next to the lock point (lock point to threshold 1 and threshold -1 to the lock point).

## Cause

The line arbiters favour their data input by about 4 ps, so the first threshold of each line sits one LSB plus that offset away from the lock point. At slow the LSB itself was 17.8 ps, which left no room for the extra offset.

## Fix

The output PMOS of both cells was widened to 4 um, which makes the cell delay less sensitive to the arbiter clock load and reduces the LSB. The testbench now gives step_ps = 15.0 ps at typ and 17.6 ps at slow, with lsb_ps = 12.6 ps and 15.1 ps.
