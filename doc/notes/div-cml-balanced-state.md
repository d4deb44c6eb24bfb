# CML divider stuck in the balanced state

## What was seen

With 8 um hold pairs, benches/divider.sp divided by 32 at every corner, but a sweep of the reset release time over one DCO cycle (eight release times, 25 ps apart) found one case at slow where DIV never rose. The third cml_div2 settled with both outputs near 0.9 V and a differential ripple of about 30 mV, and stayed there for the rest of the 18 ns run while its clock from the second stage was full swing.

## Cause

When the outputs of a latch are equal, every data and hold gate sits about 0.25 V below the normal high level. The common sources of the pairs drop to about 0.3 V, the tail node to about 0.16 V, and the clock switches lose their steering, so track and hold are both partly on. At slow the hold pair then has a loop gain below one and the balanced state is stable. A runt clock edge at release can leave a stage there, and noise would not reliably remove it.

## Fix

The hold pairs were widened from 8 um to 14 um. A stage started with its tail current off (so exactly balanced), with a 0.2 fF seed on one output, now reaches full swing within a few nanoseconds at typ, slow and fast, and at 4.4 and 5.2 GHz at slow. With 8 um it stays balanced at slow and 10 um is the smallest width that escapes, so 14 um leaves margin. The release sweep now gives a clean first DIV period of 32 input cycles in all eight cases at each corner, with a release latency of 2.6 to 3.0 ns. The chain still divides up to 6.2 GHz at slow.
