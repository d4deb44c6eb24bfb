# TDC vernier cells inverted the LSB

## What was seen

The first vernier stage had a slow cell with a longer-channel pull-down (l = 0.2 um) and an identical fast cell, with the fast line on the arbiter clock input. In the first functional run at typ the fast cell was 30 ps slower than the slow cell, so the LSB came out negative. Upsizing the fast cell output made it worse (-49 ps), and a longer channel even made the slow cell faster at the 0.9 V clock rail.

## Cause

The arbiter clock input drives the tail and the reference gate of the StrongARM, about three times the gate load of the data input. That load difference, and the slower edge it hands to the next cell, outweighed the intended starving. At 0.9 V the halo-doped short channel has the higher threshold, so a longer channel does not reduce the drive as expected.

## Fix

The slow and fast cells are now identical, and the slow cell is the one that drives the arbiter clock. The clock load is therefore what sets the LSB, and the output PMOS width (4 um) sets its size. The arbiter then reports the fast edge, so the stage takes its output from the arbiter QB. The testbench (benches/tdc.sp) at typ shows thresholds about 13 ps apart on both sides.
