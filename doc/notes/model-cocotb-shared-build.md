# The logic's closed-loop count at slow: three failures from a shared build folder

The whole CI run of f101842 printed `logic_failures` = 3 at slow, while the run of c648336 before it, with the same circuits and logic, printed 0 at every corner. The supply-jitter and bandwidth figures of the two runs are the same to four digits, so the model's parameters did not move.

## Cause

The `model` bench runs at the three corners at once. Each corner called `make -s cocotb`, which built and ran Icarus in the one folder `build/cocotb`, and wrote the case records to `build/cocotb/records.jsonl` there. Whichever corner started second deleted that file and rebuilt the simulation under the first, so a corner could read another corner's records or a half-written results file. Whether the runs overlapped depended on when each corner's decks finished, which is why one run showed it and the other did not.

It is not a margin of the logic. The slow parameters of the c648336 run, each figure moved by a random relative 1e-9, 1e-5 or 1e-3 (eight draws of each, and the same at typ and fast), gave no failure in 48 cocotb runs outside the `model` bench (one build folder a run, command lines not recorded).

## Fix

`run_cocotb` in `tidra/model.py` sets `TIDRA_COCOTB_BUILD` to a `cocotb` folder inside the corner's own run folder, so each corner builds, records and reads in its own place. `test_cocotb_runs_of_two_corners_build_in_their_own_folders` in `tests/test_model.py` checks that two corners get two folders.
