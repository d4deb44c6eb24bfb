# Co-simulated logic not found from a fresh clone

## What was seen

In `loop_full` run from a fresh clone whose folder name had capital letters, the calibration deck never finished. Its log said the compiled logic could not be opened, under the folder name in lower case, and d_cosim then ran with no ports, so `cal_done` never rose. The same script had run in a folder with a lower-case name.

## Cause

ngspice lowercases the `.model` line, including the quoted path in `sim_args`.

## Fix

`tidra.loop` copies `build/rtl/ctrl_cosim.vvp` into each run folder and names it `./ctrl_cosim.vvp`, relative to the folder that ngspice runs in.
