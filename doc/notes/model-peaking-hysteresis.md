# Closed-loop peaking at slow from the sign arbiter's hysteresis

At the slow corner the model's reference tone transfer rises to +5.9 to +6.8 dB near 1 to 1.4 MHz and then falls steeply, against the specification's 2 dB of peaking. At typ the same sweep peaks at 0.9 to 1.2 dB. The figures are from the model, with parameters from the schematic decks of `signoff sim signoff/tidra.toml model --corner slow` and `--corner typ`.

## What was seen

| Corner | Sign hysteresis | Edge noise | Peaking, 147 / 150 / 153 MHz | Jitter (model) |
|---|---|---|---|---|
| typ | 0.56 ps | 33 fs | 1.16 / 1.11 / 0.88 dB | 0.37 ps |
| slow | 2.25 ps | 52 fs | 5.89 / 6.27 / 6.80 dB | 0.75 ps |

## Cause

The `tdc` deck reads the sign threshold after a +1 and after a -1 decision. At slow the two differ by 2.25 ps, about 30 times the rms timing noise at the arbiter, so the noise no longer smooths the hysteresis. The loop then runs a limit cycle near 1.4 MHz, and a small reference tone near that frequency is amplified.

The model was rerun at slow, 150 MHz, with only the hysteresis changed:

| Hysteresis | 0.7 MHz | 1.4 MHz | 2.8 MHz | Jitter |
|---|---|---|---|---|
| 2.25 ps (measured) | +2.67 dB | +6.19 dB | -8.58 dB | 0.74 ps |
| 1.0 ps | +0.95 dB | +1.90 dB | +0.02 dB | 0.37 ps |
| 0 | +0.52 dB | +0.41 dB | -1.38 dB | 0.20 ps |

These runs took the slow parameters of an earlier run of the same bench, whose TDC figures were the same, and used 65536 cycles for the jitter and 16384 for each tone.

## Fix

The hysteresis must stay at or below 1 ps at every corner, which the TDC's own row asks for as well. The loop filter can't remove it, since a wider inner weight only raises the bandwidth, which is 2.6 MHz at slow and close to 3 MHz at typ already. The row stays open until the arbiter is mended at slow.
