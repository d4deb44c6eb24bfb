# TDC testbench threshold search

## What was seen

The first versions of the threshold search returned thresholds out of order and all brackets collapsed after two or three runs. A faster variant with a 100 ps (and a 40 ps) maximum time step gave thresholds that were not monotonic in the offset.

## Cause

In the ngspice control language the characters `>` and `<` in a `let` or `if` line are taken as output and input redirection, so the bit comparisons wrote files instead of comparing. The large time step let the StrongARM regeneration run across a single step, which made the decision near the threshold depend on the step grid.

## Fix

Every comparison in the control section uses `gt` and `lt`, and vector elements are indexed through a string variable. The transient keeps a 20 ps maximum step. With these, the search runs of benches/tdc.sp give ordered thresholds at typ, slow and fast and no end-of-range violations.
