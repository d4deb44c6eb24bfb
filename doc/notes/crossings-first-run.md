# Corner crossings: first whole run

`make crossings` ran once on the schematic of commit 9b6d649 (its benches and circuits were those of the runs), with each block's shortest bench at slow and cold, fast and hot at 1.14 V, and with passives against transistors both ways (the generated record "Crossings" holds every figure). The mismatch samples stay with the typical corner in CI, so the crossings run none. Divider, buffer and bias meet every row at every crossing. The failures below are real and none has been mended yet. Their causes are first readings of the logs, not finished analyses.

## amp_cal at fast and hot, 1.14 V

The comparator trips at code 0 in both bands, so calibration ends with `cal_low` and the DCO stops (0.6 mV peak, 5.87 GHz read from the decaying ring). At full scale the same run oscillates at 1.336 V. The detector or the comparator must therefore report an amplitude that is not there, either through an offset at 125 °C or because the detector output has not fallen from full scale within the 32-cycle wait at this corner. A trip at code 0 that leaves a dead oscillator is the worst outcome of the calibration, so the logic should not accept a trip at code 0 without a check of the swing, and the detector's trip must be read at fast and hot. Not fixed, attempt 0.

## amp_cal at slow and cold

Full scale gives only 0.618 V at -40 °C with slow devices and wcs passives, against the 0.68 V floor, and calibration ends at code 15 with `cal_fail` (0.673 and 0.541 V in the two bands). The DAC's full-scale current does not reach the target with cold HBTs at low supply. The slow corner at 125 °C reads 1.115 V, so the DCO's start-up margin falls steeply with temperature at slow. Not fixed, attempt 0.

## tdc at slow and cold

The bench stops in its threshold search. One `tb` measure finds no second STOP rise (`meas tran tb when v(stop)=0.43 rise=2`), and the decision reads that rest on it fail with it. Every other crossing prints all TDC figures. Whether STOP is too slow at this corner or the search runs past the end of its window has not been read yet.

## dco_tune and ldo

The range margins fail at the crossings as they do at the signed-off corners (4.644 GHz lowest at fast and hot, 4.932 GHz highest at slow and cold), and the LDO rejection stays near 23 to 32 dB. Both LDO phase margins are met at every crossing (54.1° and 53.5° least). The range and rejection rows are already listed as unmet at the signed-off corners.
