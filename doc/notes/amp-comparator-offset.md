# Comparator offset and decision time

## What was seen

The detector output moves by only about 88 mV per volt of collector amplitude near the trip point, so 1 mV at the comparator input is about 1.4 % of the 0.8 V target. The first comparator, a PMOS pair with an NMOS mirror followed directly by two inverters, tripped 6.8 mV above its negative input at typ (7.9 mV at slow), which alone moved the calibrated amplitude by about 10 %.

After that was fixed, eight mismatch samples of the comparator at typ gave offsets between -2.9 and +2.4 mV, about 2.2 mV standard deviation, although the 16 um2 input devices alone account for about 0.8 mV.

In the first amp_cal run at typ the comparator rose 67 ns after the detector output crossed VREF at code 13, only 14 ns before the end of the 16-cycle step. The logic reads the comparator through a two-flop synchroniser, so one cycle less would have let the code step on to 14.

## Cause

The mirror output balances at the mirror gate voltage (about 0.27 V), while the first inverter switches near 0.5 V. The first stage had to be driven well off balance to reach the inverter threshold, which is a systematic offset of the first-stage swing divided by its gain.

The mirror runs in weak inversion, so its transconductance is as high as that of the input pair, and its threshold mismatch reaches the input almost unscaled.

At the trip the overdrive grows only as fast as the detector output, a few mV per step, and the 5 uA tail charged the mirror and gain-stage gates slowly.

## Fix

- A gain stage is placed between the mirror and the inverters. Its NMOS is a copy of the mirror device and its PMOS load carries half the tail current, so it switches where both mirror drains are equal. The systematic offset dropped to 0.1 mV at typ, slow and fast (DC sweep of the comparator alone).
- The mirror devices and the gain-stage NMOS have rppd source degeneration.
- The tail was raised to 10 uA and the detector filter capacitors were reduced to 0.39 pF, which keeps the detector time constant near 18 ns with the comparator input on it.

With the final comparator, the decision time for a 2 mV step is 36 ns rising and 23 ns falling at typ. Eight mismatch samples at typ gave offsets between -2.0 and +0.8 mV, about 1.0 mV standard deviation. The comparator draws 21 uA at typ.
