# Negative fine codes read as 127

In the first Icarus run of the new `pi_filter`, two cases failed. A loop held at coarse 0 with errors of -5 showed fine code 127 instead of 0, and the acquisition pull-in of -83 LSB stopped at fine 74 instead of 24 (`make -s logic-bench`, RTL in Icarus).

## Cause

The fine code was `(code_value >>> FRAC) + W'(sd_sum[FRAC])`. The carry is unsigned, so the whole expression was unsigned, and the arithmetic shift of a negative `code_value` became a logical one. A negative sum then read as a large positive code and was clamped to 127. The old filter had the same expression but never a negative sum, because its proportional term was added after the shift.

## Fix

The carry and the band step are held in signed variables before they enter any sum, so every operand of the shifts and compares is signed. The rerun gives `failures = 0` and `unknown_outputs = 0`.
