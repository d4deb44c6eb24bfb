# Loop chased the bias DAC after release

## What was seen

The first closed-loop run on transistors released the divider 20 ns into the run. The TDC read +5, the fine code rose by ten steps, and then the phase ran the other way to -5 and stayed there for tens of cycles while the fine code sat ten steps below the preset. The preset reference frequency had been set from the DCO frequency in an open-loop run over the same first 60 ns.

## Cause

In the DC solution the logic's outputs are unknown, so the DAC drivers put the full-scale code 15 on the bases. The logic loads the preset code 8 at the first reference edge, and VB then settles with the 20 ns filter of `bias_dac`. The DCO pulls by about 18 MHz between the two codes (about 70 fine steps), so the frequency was still moving when the loop started and the open-loop measurement did not describe it.

## Fix

The reset pin is released at 100 ns, five filter time constants after the code change, in every run of `loop_full`. The open-loop run then reads 4.797 GHz at coarse 18, fine 48, code 8, and the closed loop settles from the preset errors.
