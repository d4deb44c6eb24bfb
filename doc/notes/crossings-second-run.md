# Corner crossings: second whole run

`make crossings` ran again on commit a472932, after the detector, the DAC and the DCO base resistors had changed (the generated record "Crossings" holds every figure of this run). As before, each block's shortest bench runs on the schematic at the four crossings, with no mismatch samples. Divider, buffer and bias meet every row at every crossing. The failures below are recorded and not mended.

## amp_cal at slow and cold

Full scale reads 0.573 V (at 68 ns, before VB has settled, see `amp_fullscale_settling` in the pending list), and calibration runs up to code 15 in both bands with `cal_fail`, at 0.681 V in the band of 4.704 GHz and 0.532 V in the band of 4.896 GHz. The 275 Ω base resistors cost amplitude where the HBTs are slow and cold, and the first run had already shown 0.618 V there. The DCO needs more tail current or a lower trip loss at -40 °C with slow devices and 1.14 V before this crossing can meet the 0.68 V floor.

## amp_cal at fast and hot, 1.14 V

Calibration no longer ends at code 0 with a dead oscillator, as it did in the first run. It freezes codes 4 and 5, at 0.630 and 0.610 V, under the 0.68 V floor. Full scale is 1.338 V. The detector appears to trip lower at 125 °C, so it stops the ramp early. Its trip was not read on its own at this crossing. A trip level that tracks the DCO's swing over temperature (a reference derived from a replica of the detector's own rectifier at the same temperature) is the fix to try.

## tdc at slow and cold

The vernier step grows to 17.9 ps (least 13.7 ps), so the fourth lag threshold lies at or beyond the bench's ±75 ps search range and two thresholds are reported missing. One search run also found no second STOP edge within its window, and ngspice's failed measure voided that run. The hysteresis stays at 0.72 ps.

## dco_tune and ldo

The range margins miss at the crossings as they do at the signed-off corners (4.642 GHz lowest at fast and hot, 4.930 GHz highest at slow and cold), and the LDO rejection is 23.0 to 32.2 dB. These rows are already listed as unmet at the signed-off corners.
