# Band search by frequency count

`band_search` finds the band and fine segment that hold 32 times the reference. Each trial sets the codes, holds the divider in reset for two cycles while they settle, releases it and reads the sign arbiter M cycles later. `tidra_ctrl` moves the release to the falling reference edge while `SEARCH` is high, so a count spans M - 1/2 reference periods (see "Release path and START replica in band search"). A late divider (sign 1) means the DCO is slow at the trial codes. `SEARCH` is high from the first trial until one cycle after the last, so START can take the replica of the release path during every count.

## Trials

| Trial | Codes | M |
|---|---|---|
| Coarse bit 4 | coarse 16, fine 22 | 2 |
| Coarse bit 3 | | 4 |
| Coarse bits 2 and 1 | | 8 |
| Coarse bit 0 | | 16 |
| Fine bit 2 | fine 72 | 16 |
| Fine bits 1 and 0 | fine 16 s + 8 | 32 |
| Margin | upper band, fine (127 - band step) / 2 | 32 |
| End check | fine 0 or 127 | 128 |

The coarse trials run at fine 22, half a band step below the middle, so the band found holds the target near its middle and the margin rule is met in most cases without a move. The fine search keeps a segment s and starts the loop at fine 16 s + 16.

- A result within 26 LSB of an end moves one band and searches the fine code again, at most twice.
- When a move lands near the opposite end, both bands hold the target. One more count at the middle of their overlap picks the band with the larger margin.
- At coarse 0 and 31 the end segment is kept. A count at fine 0 or 127 sets `range_fail` when the target lies beyond it.

## Counts that wrapped

The plan counted M from 4 to 64. In the cocotb case `range_top_beyond` (target 13 LSB above fine 127 of band 31), the search ended at coarse 28 and 29 without `range_fail` (model, default `Parameters`). A target beyond the top lies up to four bands from the trials at coarse 30 and 31, because the fine step of band 31 is 24 % larger than that of band 16, and at M = 32 and 64 its phase wrapped and read as fast.

The counts now stop at 16 for the coarse code, and the first fine trial counts 16, because after calibration the target can lie more than a band from it. The end checks count 64, so that a mismatch between the replica and the release path moves the flag least. A cocotb run with a parameter set made for the purpose covers this (band step 96 LSB of 286 kHz, 11 ps of arbiter hysteresis, a 1.2 ns release path against a 1.1 ns replica). There a count of 32 flagged a target 5 LSB inside band 31 as beyond it, and a count of 64 did not. The whole cocotb run then passed at the default and at that set, apart from the filter copy.

Note that the model plant takes the sign from the divider phase wrapped at 16 DCO cycles before it subtracts the replica delay, so during search it wraps `release_s` early on the late side. In the chip the arbiter compares START, delayed by the replica, with the divider, so its wrap lies half a reference period either side of their difference. The counts above keep clear of both.

## End checks of 128 cycles

With the falling-edge release and the START replica, the residual between the release path and the replica reads -165 to +166 ps over the corners (schematic). At 64 cycles, 165 ps is 7.5 fine LSB, more than the 6 LSB by which the cocotb range cases place a target inside an end, and `range_bottom_inside` failed at fast and `range_top_inside` at slow with replica delays set directly 150 to 160 ps away from the release path. The end checks now count 128, where that residual is 3.8 LSB. A target more than about 75 LSB beyond an end then wraps and reads as inside, against 150 LSB at 64. Only a reference well outside 147 to 153 MHz can place the target there, because the range reaches 115 to 135 LSB beyond the reference range at its tightest corners (`dco_tune` at slow and fast).

The note above about the model plant's wrap no longer applies. The plant now adds every shift before it wraps (see "Closed-loop cocotb cases at the measured parameters").
