# Closed-loop peaking at slow from the sign hysteresis of the model's TDC deck

At the slow corner the model's reference tone transfer rose to +5.9 to +6.8 dB near 1 to 1.4 MHz and then fell steeply, against the specification's 2 dB of peaking. At typ the same sweep peaked at 0.9 to 1.2 dB. The cause was the model's TDC deck, which read the sign arbiter before it had settled. The arbiter itself has no hysteresis at the time the logic captures it, so `sense_arbiter` is unchanged.

## What was seen

The figures are from the model, with parameters from the schematic decks of `signoff sim signoff/tidra.toml model --corner slow` and `--corner typ`.

| Corner | Sign hysteresis | Edge noise | Peaking, 147 / 150 / 153 MHz | Jitter (model) |
|---|---|---|---|---|
| typ | 0.56 ps | 33 fs | 1.16 / 1.11 / 0.88 dB | 0.37 ps |
| slow | 2.25 ps | 52 fs | 5.89 / 6.27 / 6.80 dB | 0.75 ps |

The TDC testbench gave 0.30 ps of hysteresis at slow for the same arbiter.

With 2.25 ps of hysteresis, about 30 times the rms timing noise at the arbiter, the noise no longer smooths the hysteresis. The loop runs a limit cycle near 1.4 MHz, and a small reference tone near that frequency is amplified. The model was rerun at slow, 150 MHz, with only the hysteresis changed (65536 cycles for the jitter, 16384 for each tone):

| Hysteresis | 0.7 MHz | 1.4 MHz | 2.8 MHz | Jitter |
|---|---|---|---|---|
| 2.25 ps (deck reading) | +2.67 dB | +6.19 dB | -8.58 dB | 0.74 ps |
| 1.0 ps | +0.95 dB | +1.90 dB | +0.02 dB | 0.37 ps |
| 0 | +0.52 dB | +0.41 dB | -1.38 dB | 0.20 ps |

## Cause

The deck read the sign threshold after a +1 and after a -1 decision by bisection to 0.19 ps, so 2.25 ps, 0.56 ps and 0 are whole numbers of its steps but well above its resolution. The search was not too coarse. Its edge pairs came every 3.33 ns, half the reference period, and Q was read 1.6 ns after the test pair.

At slow the StrongARM regenerates slowly near its threshold. In the deck, after a +1 and with the test pair 0.84 ps above the threshold found after a -1, the regeneration nodes split about 1.3 ns after the edges, and Q crossed 0.6 V about 1.7 ns after them. A read at 1.6 ns still saw the old bit, so every offset that needed longer than the read to resolve counted for the previous decision. That window is what the deck reported as hysteresis. In the chip the logic captures Q on the falling reference edge, 3.33 ns after the edges.

The same deck rerun at slow outside `signoff`, with the netlists of the last slow model run and bisection to 0.1 ps:

| Pair spacing, Q read after the test pair | After a +1 | After a -1 | Hysteresis |
|---|---|---|---|
| 3.33 ns, 1.6 ns (as run) | 0.32 ps | 2.57 ps | 2.25 ps |
| 6.67 ns, 3.2 ns (chip) | 1.17 ps | 1.17 ps | 0 |

The arbiter therefore resolves well before the capture edge at slow, with about 1.6 ns to spare near its threshold at 150 MHz.

## Fix, attempt 2

The `tdc` deck of the model now places the deciding pair one reference period ahead of the test pair and reads Q half a reference period after it, when the logic captures it. It also drives START through `start_replica` and STOP through `retime` (see "Sampled loop model and the model bench", section "The model bench"). Run outside `signoff` at slow with the same netlists, it gave -8.699 ps after a +1 and -8.708 ps after a -1, so -0.01 ps of hysteresis at a resolution of 0.25 ps.

The model bench with the new deck gave the peaking below (`signoff sim signoff/tidra.toml model --corner X`), so the row is met at every corner. The full set of figures is in the note "Sampled loop model and the model bench", section "Results".

| Corner | Hysteresis | Peaking, 147 / 150 / 153 MHz | Bandwidth, 147 / 150 / 153 MHz |
|---|---|---|---|
| typ | 0.00 ps | 0.74 / 0.98 / 0.67 dB | 2.12 / 2.38 / 2.44 MHz |
| slow | -0.01 ps | 0.59 / 0.66 / 0.59 dB | 3.22 / 3.25 / 3.51 MHz |
| fast | 0.00 ps | 1.45 / 1.71 / 1.38 dB | 1.34 / 1.70 / 1.78 MHz |

The hysteresis had also held the slow bandwidth down. Without it the slow corner exceeds the 3 MHz bound of the bandwidth row, which the filter's inner weights must now meet.

Attempt 1 was the note of the measured hysteresis and the request to mend the arbiter, which the readings above showed was not needed.
