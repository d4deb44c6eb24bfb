# Behavioural DIV edge moved the TDC's lock point

## What was seen

In the second `signoff sim signoff/tidra.toml loop --corner typ`, the behavioural settle held DIV 32 to 33 ps late at the TDC pins (0.45 V crossings) with the TDC reading +1. The model's TDC deck at the same corner puts the sign threshold at 0.8 ps and the first vernier threshold at 13.3 ps, and the transistor phase-step run of the first `loop` run at typ read +4 at 39.9 ps and +3 at 27.6 ps, in line with that deck. So with the behavioural divider the TDC saw DIV about 20 to 30 ps earlier than with the transistor divider at the same 0.45 V crossing.

## Cause

The transistor divider's DIV rises from 10 % to 90 % of the clock rail in 112 ps (pre-run of the second run at typ). The behavioural DIV, with its tanh gain fixed at 100, rose in 27 ps. The TDC's inputs switch above half the rail, so a slower edge reaches them later for the same 0.45 V crossing.

## Fix

The gain of the behavioural divider's tanh is now fitted from the pre-run's rise time, 2 atanh(0.8) x 32 / (2 pi f t_rise), which is 20.9 at typ. With the fitted edge the behavioural settle sets the lock flag near cycle 72 at every corner, against cycle 160 with the 27 ps edge (note "Loop bench at every corner").
