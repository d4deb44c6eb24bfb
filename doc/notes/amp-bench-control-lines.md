# amp_cal testbench control lines

## What was seen

- The first run of benches/amp_cal.sp printed an empty cal_code and current_saving_pct, and the full-scale window measured nothing.
- The full-scale figures were first read in the code-15 hold that follows reset. When that hold was shortened to 16 reference cycles, the tank had not reached its full amplitude by the end of it.
- A second transient in fallback mode, run after the calibration in the same session, oscillated at 4.69 GHz instead of 4.98 GHz at fast. The log shows "This VVP simulation has already run and can not be reused" and zero co-simulator inputs and outputs, so the logic was absent from that run and the bank and DAC controls were wrong.

## Cause

- In ngspice control lines, `>` inside `let` is read as output redirection, so the expression for cal_code was never evaluated.
- The run starts with `uic`, and the CODE3 buffer passes through 0.6 V within the first 11 ps. The measurement of the first falling edge of CODE3 found that glitch instead of the drop to code 0.
- From `uic` the DAC filter and the base capacitors take about 250 ns before the tank settles at code 15, longer than 16 cycles (107 ns).
- The Icarus co-simulation can be started only once per ngspice session.

## Fix

- The comparisons use `gt`.
- The calibration run is paused 25 ns after CALDONE, the calibrated figures are read, MODE is raised with `alter`, and the same transient resumes for 300 ns. The full-scale figures are read over its last 20 ns, with the logic still running and the DAC at code 15 in fallback mode.

The 6 ps and 4 ps runs at typ agreed to within 0.1 % on every amplitude figure and gave the same code.
