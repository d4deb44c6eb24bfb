# Bandwidth above 3 MHz at slow and the inner tracking weights

In lock the TDC acts as a bang-bang detector around its sign arbiter, and the inner code (|e| = 1) of the tracking gear sets the loop gain. The bandwidth then goes about as the inner proportional weight times the fine step over the rms timing error at the arbiter. That error is set mostly by the DCO's own noise, and it is about three times larger at fast than at slow.

| Corner | Fine step | Jitter (model) | Core phase noise at 1 MHz |
|---|---|---|---|
| typ | 250.5 kHz | 0.37 ps | -107.1 dBc/Hz |
| slow | 236.4 kHz | 0.22 ps | -108.8 dBc/Hz |
| fast | 292.2 kHz | 0.69 ps | -106.4 dBc/Hz |

## What was seen

With 1/8 LSB and 1/512 LSB on the inner code, the whole CI run of 9c61127 gave a bandwidth of 2.44, 3.47 and 1.30 MHz at typ, slow and fast (row 0.8 to 3.0 MHz) and peaking of 0.95, 0.62 and 1.35 dB (row 2 dB). Once the sign threshold was read at the chip's capture time, the arbiter showed no hysteresis at slow (see "Closed-loop peaking at slow from the sign hysteresis of the model's TDC deck"). This run is attempt 1.

## Attempt 2: the two inner weights

The inner proportional and integral weights of the tracking gear were swept in the model, on the `model_parameters.json` of each corner from that CI run. The loop figures were computed with the bench's own functions, seeds and cycle counts (16384 cycles a tone). With the present weights the sweep gives the CI run's figures exactly at slow and fast. The integral weight can only take whole steps of 2^-10 LSB, so 1/1024 and 1/512 LSB are the choices near the present value. The figures are the worst of 147, 150 and 153 MHz (model).

| Proportional | Integral | Bandwidth, slow | Bandwidth, fast | Peaking, fast |
|---|---|---|---|---|
| 1/8 (present) | 1/512 | 3.47 MHz | 1.30 MHz | 1.35 dB |
| 15/128 | 1/512 | 3.24 MHz | 1.17 MHz | 1.59 dB |
| 113/1024 | 1/512 | 3.01 MHz | 1.02 MHz | 1.97 dB |
| 7/64 | 1/512 | 2.997 MHz | 1.04 MHz | 2.02 dB |
| 27/256 | 1/512 | 2.87 MHz | 0.97 MHz | 2.03 dB |
| 13/128 | 1/512 | 2.76 MHz | 0.95 MHz | 2.30 dB |
| 15/128 | 1/1024 | 3.10 MHz | 1.02 MHz | 2.36 dB |
| 7/64 | 1/1024 | 2.87 MHz | 0.94 MHz | 2.76 dB |
| 27/256 | 1/1024 | 2.76 MHz | 0.89 MHz | 2.89 dB |
| 13/128 | 1/1024 | 2.64 MHz | 0.88 MHz | 3.19 dB |
| 7/64 | 3/1024 | 3.13 MHz | 1.27 MHz | 2.36 dB |

Peaking at fast rises faster than the slow bandwidth falls. At fast a lighter loop leaves more of the DCO's noise at the arbiter, so the bang-bang gain falls further and the fast bandwidth drops about as the square of the weight. Near 7/64 LSB both rows sit at their limits, and no pair meets the bandwidth at slow together with the peaking at fast. The row therefore stays missed after attempt 2, and `rtl/pi_filter.sv` keeps 1/8 and 1/512 LSB.

The pair 7/64 and 1/512 LSB was also run through `signoff sim signoff/tidra.toml model --corner slow` and `--corner fast` in a scratch copy of the tree. Its decks gave the same parameters as the CI run, and the bench printed 2.997 MHz and 0.72 dB at slow and 1.04 MHz and 2.02 dB at fast, as the sweep did. The supply jitter, already missed at both corners, rose from 8.06 to 9.19 ps at slow and from 8.41 to 9.16 ps at fast with the lighter loop.

## Scatter of the peaking figure at fast

At fast the 0.5 ps reference tone is smaller than the loop's own jitter, so the lock-in over 16384 cycles is noisy. With the present weights at 150 MHz, four seed sets for the tones, the bench's among them, gave peaking from 0.57 to 1.86 dB and bandwidths from 1.20 to 1.64 MHz. Over six seed sets the largest peaking at 147 MHz was 2.14 dB, so whether the present weights meet the peaking row at fast depends on the bench's seeds.

With 131072 cycles a tone (same seeds, model) the scatter is small enough to read the loop itself:

| Proportional | Integral | Bandwidth, slow | Bandwidth, typ | Bandwidth, fast | Peaking, typ | Peaking, fast |
|---|---|---|---|---|---|---|
| 1/8 | 1/512 | 3.12 to 3.52 MHz | 1.99 to 2.39 MHz | 1.27 to 1.54 MHz | 0.88 dB | 1.49 dB |
| 7/64 | 1/512 | 2.70 to 3.04 MHz | 1.67 to 2.04 MHz | 1.11 to 1.31 MHz | 1.07 dB | 1.92 dB |
| 7/64 | 1/1024 | 2.56 to 2.92 MHz | | 0.98 to 1.17 MHz | | 1.41 dB |
| 27/256 | 1/1024 | 2.44 to 2.81 MHz | 1.44 to 1.75 MHz | 0.94 to 1.13 MHz | 0.82 dB | 1.45 dB |

The peak at fast lies between 0.2 and 0.4 MHz and comes from the integral path. With the inner integral weight at zero it falls to 0.5 to 0.6 dB at fast, 147 MHz (65536 cycles a tone). Halving the integral weight lowers it in the long runs but raises it at the bench's seeds, because the lighter integrator leaves more low-frequency wander in the 16384-cycle lock-in. Read with long tones, 27/256 and 1/1024 LSB keep the three corners inside the row (2.81 MHz at slow, 0.94 MHz at fast) with peaking under 1.5 dB. That pair gave 0.41, 0.22 and 0.80 ps of jitter and 1.36 ps of supply jitter at typ (bench seeds, model).

## Lock from the presets with the lighter integrator

The cocotb run with the parameters of each corner (`tb/cocotb/run.py` outside the `model` bench, command line not recorded) was repeated with two candidate pairs:

| Weights | Cases failing | `preset_start`, cycles to lock (typ / slow / fast) | Lock time | Hand-over error |
|---|---|---|---|---|
| 1/8, 1/512 (CI run) | one cold start a corner | 75 / 75 / 91 | 8.92 / 11.05 / 6.82 µs | 22.4 / 27.9 / 15.3 ps |
| 7/64, 1/512 | the same | 75 / 75 / 91 | 8.92 / 11.05 / 6.81 µs | 23.0 / 28.1 / 15.4 ps |
| 27/256, 1/1024 | the same, and `preset_start` at fast | 75 / 75 / none within 134 | 8.92 / 11.05 / 6.78 µs | 22.8 / 27.5 / 15.6 ps |

With 1/1024 LSB the case did not lock within its 134 cycles at fast, most likely because the 2 LSB frequency error of the preset start is taken up more slowly and the phase returns to code 2, which restarts the lock count. The case was not read cycle by cycle. Raising the tracking integral of code 2 from 2/8 to 3/8 LSB let the case lock at fast after 89 cycles, but it then failed at typ and slow, so the outer weights give no margin there either.

## Attempt 3: the tone transfer read against a twin run

The scatter above was a fault of the measurement, not of the loop. Each tone ran 16384 cycles with a seed of its own, and the lock-in of the output held, besides the tone, the loop's own noise in the same bin. At fast that noise is comparable with the 0.5 ps tone. Lock-in alone over 131072 cycles still gave 0.49 to 1.24 dB of peaking at fast, 150 MHz (six seeds, 27/256 and 1/1024 LSB), so longer tones alone would have needed well over 8 times the CPU.

Each tone now runs with the seed of the jitter run, which is its tone-free twin. The twin's output is subtracted sample by sample before the lock-in (`tone_gain`), so the DCO, reference and TDC noise cancel exactly, and only the loop's response to the tone remains, together with the sign decisions that the tone changed. The jitter run already exists, so the twin costs nothing. The decision noise that remains falls as the run grows, and each tone now runs 131072 cycles, the length of the jitter run. The tone set, its amplitude and the supply tones (16384 cycles, their own seeds) are unchanged.

The scatter over five seed sets at the worst reference frequency of each corner, with the weights chosen below (model, parameters of the CI run of 9c61127):

| Corner | Lock-in alone, 16384 cycles: bandwidth | Peaking | Twin, 131072 cycles: bandwidth | Peaking |
|---|---|---|---|---|
| fast, 147 MHz | 0.568 to 0.877 MHz | 1.58 to 3.19 dB | 0.872 to 0.914 MHz | 1.07 to 1.14 dB |
| typ, 150 MHz | 1.444 to 1.713 MHz | 0.55 to 1.55 dB | 1.540 to 1.597 MHz | 0.68 to 0.82 dB |
| slow, 153 MHz | 2.610 to 2.685 MHz | 0.31 to 0.43 dB | 2.639 to 2.655 MHz | 0.41 to 0.44 dB |

The bandwidth now scatters by at most 4.7 % and the peaking by at most 0.14 dB. Shorter twin runs were not enough at fast. At 147 MHz with 27/256 and 1/1024 LSB, the five seeds spread the bandwidth by 16, 9.5, 6.5 and 3.7 % and the peaking by 0.35, 0.34, 0.28 and 0.14 dB for 16384, 32768, 65536 and 131072 cycles.

The loop figures of one corner took 18.4 s of CPU before and 57.8 s after (typ, the same parameters, on a machine shared with other runs). The jitter and supply figures are unchanged by the new reading, since their runs are the same.

## Attempt 3: the inner weights

A second sweep of the inner weights used the twin reading, at the binding reference frequency of each row (seed 1, outer integral weights as chosen in "Loop filter gains, gears and hand-over", model):

| Proportional | Integral | Bandwidth, slow, 153 MHz | Bandwidth, fast, 147 MHz | Peaking, fast, 147 MHz |
|---|---|---|---|---|
| 23/256 | 1/512 | 2.47 MHz | 0.96 MHz | 2.49 dB |
| 25/256 | 1/512 | 2.68 MHz | 1.04 MHz | 2.24 dB |
| 13/128 (chosen) | 1/1024 | 2.64 MHz | 0.88 MHz | 1.11 dB |
| 27/256 | 1/1024 | 2.79 MHz | 0.92 MHz | 1.06 dB |
| 7/64 | 1/1024 | 2.90 MHz | 0.99 MHz | 1.03 dB |

An integral weight of 1/512 LSB keeps the peaking at fast above 2 dB. With 1/1024 LSB the peaking stays near 1.1 dB, and 13/128 LSB leaves about the same share of margin to both bandwidth limits, 12 % at slow and 9.5 % at fast. `rtl/pi_filter.sv` now uses 13/128 and 1/1024 LSB.

The lighter integrator made `preset_start` miss its window at fast. The case was read cycle by cycle and mended in the outer integral weights (see "Loop filter gains, gears and hand-over", section "Overshoot of the integrator from codes 4 and 5").

## Results, attempt 3

`signoff sim signoff/tidra.toml model --corner X -j 1` ran at each corner with these weights and the twin reading (schematic decks, model loop). The bandwidth and peaking rows are met at every corner:

| Corner | Bandwidth, 147 / 150 / 153 MHz | Peaking, worst | Jitter | Supply jitter | Lock time | Fallback | Hand-over error | `preset_start` |
|---|---|---|---|---|---|---|---|---|
| typ | 1.40 / 1.55 / 1.66 MHz | 0.79 dB | 0.43 ps | 1.38 ps | 8.92 µs | 7.40 µs | 21.9 ps | 75 cycles |
| slow | 2.32 / 2.47 / 2.64 MHz | 0.44 dB | 0.22 ps | 12.2 ps | 11.04 µs | 7.04 µs | 27.6 ps | 75 cycles |
| fast | 0.88 / 0.96 / 1.07 MHz | 1.11 dB | 0.83 ps | 8.18 ps | 6.78 µs | 6.64 µs | 15.5 ps | 74 cycles |

The jitter, lock time and hand-over rows stay met, and the supply jitter stays met at typ. At slow the supply jitter, missed before and after, rose from 8.06 to 12.2 ps with the lighter loop, and at fast it went from 8.41 to 8.18 ps. The logic row still misses one cold start a corner, the same case as in the CI run.

The loop figures took 65.6, 63.7 and 64.7 s of CPU at slow, fast and typ (`cpu_model_s`), against 21.2, 22.8 and 21.0 s in the CI run. The decks took 466, 515 and 496 s. The whole bench ran 10.6, 9.8 and 9.5 minutes on a machine shared with a `loop_full` run and other work, where the slow run of attempt 2 took 8.2 minutes earlier the same day. The 43 s added a corner therefore bring the bench to its 10-minute budget, and at slow past it under that load. Shorter runs for the tones above 4 MHz, which lie 8 dB or more below the passband at every corner, would save about 12 s a corner and were not made.

A doubled fine step, as the fine-unit fault makes it, raised the bandwidth at typ with 7/64 and 1/512 LSB from 1.70 to 2.15 MHz to 3.94 to 4.24 MHz (model, fine table of the CI run doubled, not the patched deck, lock-in alone). With the patch applied to a copy of the design with these weights, `signoff sim signoff/tidra.toml model` read 4.05 MHz at typ and 4.74 MHz at slow (schematic decks, model loop), so the fault moves the row out.
