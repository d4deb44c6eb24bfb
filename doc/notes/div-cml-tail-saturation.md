# CML latch tails at the slow corner

## What was seen

At slow (1.14 V, 125 C) with a 20 mV sine on VDD, the tail nodes of the three `cml_div2` stages fell to
0.15 to 0.17 V at each clock crossing, while the 12 um tails needed about 0.30 V (the PSP saturation voltage
`vdss` of the tail device at that bias). At the ripple's low point every tail was 0.13 to 0.15 V into
triode, so the latch current followed the clock common mode.

## Cause

The tail node is the common source of the clock pair. For stages 2 and 3 the clock is the previous stage's
output, whose common mode is VDD less half the swing, about 0.86 V at slow. For stage 1 it is the DCO's
0.9 V collector common mode. Less the clock device's gate-source voltage at half the latch current, that
leaves 0.15 to 0.2 V. The clock pair can not simply be widened, because stage 1 is a load on the DCO tank.

## Fix

The tails and the reference diode were made four times wider (48 um and 4 um, the same 12 to 1 ratio), so
the latch current is unchanged and the tail saturation voltage falls to about 0.2 V. The input load on the
tank is unchanged, so `dco_tune` and `amp_cal` are not affected. The tail nodes fall a little with the lower
saturation voltage, and the margin is still short at slow.

## Attempts

Margin is the lowest tail voltage less `vdss` over eight DIV periods, at slow with the 20 mV VDD sine. The
runs are the divider testbench with the tail devices' `vdss` saved, which needs the schematic's device names
and so is not part of the committed bench. The tank load is the effective capacitance that stage 1 presents
on each collector at 4.896 GHz and 0.42 V a side (19.5 fF with the first cell, typ).

| Attempt | Change | Lowest tail | Margin | Tank load added | Kept |
|---|---|---|---|---|---|
| 0 | First cell, 12 um tails | 0.15 V | -0.13 to -0.15 V | | |
| 1 | 48 um tails, 4 um diode | 0.11 V | -0.06 to -0.10 V | none | Yes |
| 2 | 10 um clock pairs, 24 um tails | 0.18 V | -0.04 to -0.05 V | 12.4 fF a side | No, the tank |
| 3 | 16 um clock pairs, 48 um tails | 0.16 V | -0.02 to -0.05 V | 28.5 fF a side | No, the tank |

A lower latch current (450 uA with 1.33 kohm loads) gave -0.12 to -0.14 V and was not kept. Attempt 2 costs
about 0.4 % of the DCO frequency, which the slow corner's top band can not spare. The best figure is
attempt 1. The committed testbench prints `div_tail_min_v`, the lowest of the six tail voltages (0.156 V at
typ, 0.109 V at slow, 0.213 V at fast, `signoff sim signoff/tidra.toml divider` at each corner).

## Checks with the wider tails

A sweep of the reset release over one DCO cycle at slow (eight release times, 25 ps apart, 4.896 GHz) gives
a first DIV period of 32 input cycles in every case, with a release latency of 3.10 to 3.28 ns. The chain
also divides by 32 at 4.2 and 5.0 GHz at slow, 4.4 and 5.25 GHz at typ, and 4.7 and 5.5 GHz at fast, which
covers the DCO range of each corner. These runs are the divider testbench without supply ripple, one run
per case, not committed.

At the crossings (`signoff sim signoff/tidra.toml divider` with `--at temp=-40` at slow, and `--at temp=125
--at vdd=1.14` at fast) the lowest tail voltage is 0.069 V and 0.190 V, so slow and cold is the lowest case.
