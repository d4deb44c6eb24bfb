# Peak detector matching and trip level

## Design

The detector pair is two 4 um2 PMOS devices (w=4u, l=1u, four 1 um fingers), AC-coupled to the emitters through 160 fF. The replica is twenty of the same fingers. R_P is 62.4 kohm with 0.1 pF, which gives 17 ns with the pair drains and the comparator input, and VREF is 0.486 of the bias node. The pair gates sit 4.4 % of the replica source-gate voltage above the bias node. Every resistor that carries DC current, except the 92 kohm top of the gate-offset divider, is 1 um wide.

Because calibration raises the code until the comparator trips, the calibrated amplitude lies between the trip level and the trip level plus one code step, and a code step is 0.07 to 0.10 V near the target. The trip level is therefore set near 0.75 V, so that both ends of that span sit inside the 0.68 to 0.92 V window.

## What was seen

Mismatch sample 3 at typ calibrated to 0.979 V (code 7, band A) and 0.955 V (code 9, band B) in the CI run. Run again outside `signoff` from its own folder with the detector and comparator nodes saved, it read the detector output 1.7 mV above VREF at code 6 (0.910 V) and 0.1 mV above at code 8 in band B (0.899 V), so its trip level was about 0.90 V against about 0.805 V for the typ corner.

## Cause

The DC operating point of each CI sample's own deck (same netlist and seed, so the same mismatch draws) gives the gap between VREF and the detector output with no signal, and a DC sweep of the same comparator gives its offset. One millivolt of gap moved the trip by about 11 mV of amplitude (detector gain 86 to 88 mV/V).

| Deck | Gap | Comparator offset | Sum against typ |
|---|---|---|---|
| typ | 35.0 mV | 0.0 mV | 0 |
| Sample 1 | 38.8 mV | -1.8 mV | +2.0 mV |
| Sample 2 | 30.5 mV | -0.3 mV | -4.8 mV |
| Sample 3 | 42.6 mV | +1.5 mV | +9.2 mV |
| Sample 4 | 39.9 mV | -0.5 mV | +4.4 mV |
| Sample 5 | 34.5 mV | -2.2 mV | -2.8 mV |
| Sample 6 | 38.2 mV | -0.7 mV | +2.5 mV |

In sample 3 both 1 um2 pair devices drew a weaker threshold (+0.9 and +3.5 mV) and the replica a stronger one (-1.8 mV), about 4 mV between the pair average and the replica, or 2.3 sigma. The reference ladder moved VREF by only 0.3 mV. The cause is therefore detector pair mismatch against the replica. The comparator added 1.5 mV.

A Monte Carlo of the detector and comparator alone (300 seeds, typ, kit mismatch models) gave a gap sigma of 3.45 mV (1.3 mV of it from the resistors) and a comparator offset sigma of 1.32 mV, or a trip sigma of 0.044 V (5.6 %).

## Attempts

Attempt 1 is the detector of the note "Peak detector trip point over corners and mismatch".

Attempt 2 sized the detector for matching. The pair went from 1 to 4 um2 per device and the replica from 5 to 20 um2, the coupling capacitors from 40 to 160 fF to keep 0.8 of the emitter swing on the gates, and the resistors in the DC path to 1 um width at the same values. R_P was doubled, so the comparator offset counts half as much against the detector gain. The gate offset fell from 8 % to 4.4 %, which tracks the trip at slow and keeps the detector below VREF with no signal at fast and 125 C (see below). A 200-seed Monte Carlo gave a gap sigma of 4.15 mV and a comparator offset sigma of 1.28 mV at a detector gain of 181 mV/V, which is a trip sigma of 0.025 V (3.3 %), down from 0.044 V. The stand-in sweep (4.8 GHz sine on the emitters at 0.28 of the collector swing) put the trip at 0.750 V at typ, 0.763 V at slow and 0.679 V at fast. Sample 3, rerun outside `signoff` from its CI folder with only the detector replaced, calibrated to 0.882 V (code 6) and 0.883 V (code 8), with the detector 9.6 mV above the typ gap. The typ corner in `signoff sim` with the DAC as it then stood gave 0.923 V (code 6) in band A and 0.829 V (code 7) in band B, so the top of the window was missed at typ.

The saved detector and comparator nodes of that typ run show why. At code 5 (0.819 V) the detector sat 7.9 mV above VREF, but the comparator rose 99 ns after the code step, too late for the two-flop synchroniser within the 16-cycle step, so the code went on to 6. The comparator needs 45 to 55 ns for a few millivolts of overdrive in the stand-in sweep. A 7 ns detector did not shorten it, and twice the comparator tail current saved only about 8 ns. The late decision adds about 0.05 V to the effective trip at typ.

Attempt 3 lowered VREF from 0.5 to 0.486 of the bias node, so that the effective trip, decision time included, sits near 0.76 V at typ. The stand-in trip is then about 0.70 V at typ and 0.63 V at fast.

## Corners

The stand-in sweep shows the trip at 0.785, 0.725 and 0.733 V (typ, slow, fast) for attempt 1, and 0.750, 0.763 and 0.679 V for attempt 2. A smaller gate offset raises the trip at slow and lowers it at fast, and a larger one does the opposite:

| Gate offset | Typ | Slow | Fast | Fast, 125 C, 1.14 V |
|---|---|---|---|---|
| 8.4 % | 0.745 V | 0.688 V | 0.695 V | trips with no signal |
| 6.3 % | 0.745 V | 0.723 V | 0.685 V | 0.26 V |
| 4.4 % | 0.745 V | 0.757 V | 0.672 V | 0.44 V |
| 2.3 % | 0.745 V | 0.797 V | 0.657 V | 0.60 V |

(stand-in sweep, VREF set for 0.745 V at typ in each row)

The offset follows the replica's source-gate voltage, which is lowest with fast devices at 125 C (378 mV against 464 mV at typ). With the 8 % offset of attempt 1, the detector output at that crossing sat 1.3 mV above VREF with no signal at all, so calibration tripped at code 0, which leaves the DCO dead (codes 0 and 1 do not start the oscillator at typ either). With 4.4 % it sits 18 mV below VREF, and the trip needs about 0.45 V of amplitude. The crossing has not been rerun in amp_cal. The trip at fast and 125 C is still far below the window, because the offset follows the process as well as the temperature. A gate offset that does not follow the threshold voltage is needed to hold the fast corners, and the logic should not freeze code 0 after a trip there.

## Results

Schematic, `signoff sim signoff/tidra.toml amp_cal --corner typ --samples 6`, `--corner fast --samples 0` and `--corner slow --samples 0`, with attempt 3 and the bias DAC with its supply loop and slow hold switch. The co-simulated logic is the built `ctrl_cosim.vvp` of the committed RTL.

| Run | `amp_pk_v` A | `amp_pk_v` B | `cal_code` A, B | `vb_settle_mv` A, B | `amp_fullscale_pk_v` | `current_saving_pct` |
|---|---|---|---|---|---|---|
| typ | 0.817 V | 0.808 V | 5, 7 | +0.2, +0.3 | 1.273 V | 34.4 |
| fast | 0.763 V | 0.730 V | 3, 4 | +0.1, +0.1 | 1.366 V | 45.7 |
| slow | 0.816 V | 0.805 V | 9, 12 | +1.0, +2.2 | 1.034 V | 15.7 |
| Sample 1 | 0.755 V | 0.719 V | 5, 7 | -0.9, -0.8 | 1.252 V | 36.6 |
| Sample 2 | 0.765 V | 0.671 V | 5, 6 | -4.2, -4.2 | 1.260 V | 36.9 |
| Sample 3 | 0.800 V | 0.731 V | 5, 7 | -2.1, -1.8 | 1.267 V | 35.4 |
| Sample 4 | 0.751 V | 0.682 V | 5, 7 | -7.7, -7.5 | 1.260 V | 37.6 |
| Sample 5 | 0.653 V | 0.645 V | 6, 15 | -11.8, -10.9 | 1.219 V | 41.3 |
| Sample 6 | 0.781 V | 0.737 V | 5, 7 | -1.7, -1.5 | 1.253 V | 35.3 |

The top of the window now holds at every run, and sample 3 reads 0.800 and 0.731 V. The bottom is missed by sample 2 in band B (0.671 V), and sample 5 misses in both bands. Every collector-over-rail and collector-emitter figure is met (0.318 V least, 1.021 V most). At slow the calibrated amplitude is now 0.816 and 0.805 V, against 0.790 and 0.798 V before, and fast reads 0.763 and 0.730 V.

The samples are not the draws of the CI run, because the DAC now holds more devices ahead of the detector in the netlist. The misses follow the VB step after HOLD. VB fell by 4.2 mV in sample 2, 7.7 mV in sample 4 and 11.8 mV in sample 5, against 0.2 mV at typ, and 4 mV of VB is about 3 % of the amplitude. In band B of sample 5 the code ramped to 15 with no trip while VB stayed near 0.95 V (code 6 gives 0.94 V in band A), so the DAC did not follow its code there. Both belong to the DAC's hold path under mismatch and not to the detector.
