# CML divider latch headroom

## What was seen

The first cml_div2 used a three-level stack (tail, clock pair, data and hold pairs) with 2 to 3 um devices, a 0.4 V swing and 0.6 mA per latch. In a chain of three stages driven at 4.896 GHz nothing divided. The tails sat at about 0.1 V and the outputs settled near 1.06 V on both sides.

A second cut with 8 um pairs and a 0.55 V swing divided in the first stage only. The second stage toggled twice after reset release and then settled with both outputs near 0.94 V, even with a 1 GHz input.

## Cause

The lv NMOS threshold is about 0.55 V, and at 0.8 V gate drive a 1 um device carries only about 80 uA. With three levels on 1.2 V the common source of the data and hold pairs was pulled down to about 0.25 V, so the clock switch that should be on was in triode and the tail node followed it to about 0.17 V. The low clock level (0.6 to 0.7 V from the previous stage) then left the other clock device conducting. In hold, part of the tail current still went through the data pair and the hold pair lost its state.

A version with the clock AC-coupled onto split tails avoided the stack but failed at reset release. The previous stage's outputs step from their reset levels to their running average, the coupled tail gates shift with the 1.5 ns coupling time constant, and the next stage does not toggle for several nanoseconds.

## Fix

We kept the DC-coupled three-level latch and made the data pairs 12 um and the hold pairs 8 um, so their common source stays near 0.4 V and the clock switch works in saturation. The clock pair was reduced to 6 um, which also lowers the load on the DCO. The loads are about 1 kohm for a 0.55 V swing at 0.55 mA per latch.

The chain divides by 8 from 4.4 to 6.5 GHz at typ, and at 4.4 and 5.2 GHz at slow and fast, in runs of a three-stage chain. The first version of benches/divider.sp gave div_ratio = 32 at 4.896 and 4.4 GHz at typ, slow and fast (schematic).
