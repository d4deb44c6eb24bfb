# TDC lock point offset from unequal pin loads

## What was seen

With the sign arbiter on the undelayed edges, the testbench at typ put the Q0 flip at a START lag of 8.1 ps (STOP had to lead by 8.1 ps), with the two 0.45 V pin crossings as the time reference. The STOP-leads vernier line was shifted by the same amount, while the START-leads line was not.

## Cause

The sign arbiter clock (STOP) drives the tail, the reference gate and the two precharge PMOS, while START drives one data gate. Both pins are driven by inverters of the same size, so the STOP edge is slower above mid-rail, where the arbiter decides, although the mid-rail crossings coincide.

## Fix

A dummy NMOS gate (1.5 um) on START in the TDC level evens the two pin loads. The testbench at typ now gives a lock offset of -0.4 ps and nearly symmetric lines (threshold_1 = 15.4 ps, threshold_m1 = -13.9 ps). A wider reference transistor in the arbiter also moves the lock point, but it moves the vernier lines with it, so it was not used.

## With the chip drivers

Once START came from `ref_buffer` with the logic clock buffer on it and STOP from `retime` (note "TDC characterised with a STOP driver the chip does not have"), the sign threshold moved to a START lag of about 5 ps at typ and 6 ps at slow. The first steps on both sides stay equal, so the dummy gate was kept as it is.
