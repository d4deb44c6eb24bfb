# DCO range ends after extraction

The drawn core and banks load the tank more than the wire-load estimate did, and most of that load is fixed
capacitance, so the range lost more at its top than at its bottom: 2.5 to 3.0 % against 1.3 to 1.6 %
(`dco_tune` at each corner with `signoff sim`, L1 at 1.527 nH). With L1 at 1.46 nH the range is covered at
every corner, but only just: 4.908 GHz at the slow top against 4.896, and 4.693 GHz at the fast bottom
against 4.704 (`.ci/run` on a fresh clone of bd41e3a). These figures leave out the junction of the coarse
bank's keeper wells to the substrate, which the kit's Magic rules do not extract; counted as the kit's n-well
diode, it takes the top below 4.896 GHz at typ and slow (`coarse_nwell_junction`).

## What failed

- The cocotb bench, closed around the model at the corner, does not lock its calibrated cold start at
  153 MHz at slow, nor at 147 MHz at fast, within the case's limit ("no lock within the limit").
- The fallback cold starts at the same references lock (6.0 µs at slow 153 MHz, at coarse 31 and fine 81),
  so the missing margin is what calibration moves. The DCO pulls by about 2.5 MHz a bias code, and the
  calibrated code lies 5 to 11 codes below full scale, while the band at the end of the range keeps only
  about 11 MHz beyond the target. The target then falls into the end segment of band 0 or band 31, where the
  loop takes about 2000 cycles to pull in (the same slow pull-in that the case `range_bottom_inside` shows at
  typ).
- With no calibrated cold-start time at those corners, `lock_time` has no figure there, and
  `logic_closed_loop` counts one failure at slow and one at fast (model, `signoff sim` at each corner on the
  tree after bd41e3a, then cocotb on the parameters that run left).

## A second failure, in the model

In the same runs at slow the model first calibrated nowhere: it read the full-scale amplitude in the middle
band (0.718 V at slow) and carried it to the other bands with a fixed 0.4 % a band, while the transistor
`amp_cal` calibrates near 4.8 GHz, where full scale is 1.06 V. The model now takes the slope from the lowest
and highest bands of its DCO deck (3.25 % a band at slow, 0.73 % at fast), and the calibrated cold starts at
147 and 150 MHz at slow pass. The cases `calibration_fails` and `calibration_low` scale the amplitude table
against the trip level, and now include that slope, so that full scale stays below the trip in every band
and code 0 trips in every band, as the cases intend.

## Fix

- Attempt 1 was L1 itself, centred between the two ends. It covers the range and leaves the ends short of
  the calibration pull.
- The span has to grow, which means less fixed capacitance on the tank: the coarse bank still carries 89 fF
  at code 0 against 59 fF in its schematic, and the fine bank's emitter strips about 45 fF. The supply
  redesign that comes next also moves the tank's loads (the first divider stage off the collectors), so the
  range is taken up again there.
