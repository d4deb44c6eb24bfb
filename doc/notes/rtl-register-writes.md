# Register writes hung the sequencer

The design review found that a write of `reg_auto` or `reg_mode` after reset could leave the sequencer stuck. With `reg_auto` written to 1 after a reset in the preset path, the sequencer stayed in OFF with the divider in reset. A fallback write during CAL stopped `cal_done`, so the sequencer never left CAL. A mode write in lock either moved the bias code by about 20 MHz with no search (0 to 1) or started a calibration with the loop closed (1 to 0). `cal_fail` and `cal_low` were cleared only by reset.

## Cause

The sequencer took `reg_auto` and `reg_mode` as levels. OFF had no way out but reset, CAL waited only for `cal_done`, and `amp_cal` set its flags without ever clearing them. `band_search` also ignored a new start while a trial was still counting, so a sequence restarted in the middle of a search would have waited for a result that belonged to the old one.

## Fix

`tidra_ctrl` keeps the register values of the last cycle in two flops without reset, so a write is a change while the logic runs and never the value that reset ends with. The register port is taken as written on the reference clock, as the presets are. A write then does the following:

- The sequencer returns to START with the calibration forgotten, so the DCO starts again at code 15 and the whole sequence of the new mode follows. A fallback write during CAL therefore leaves CAL on the next edge.
- `band_search` is sent back to idle with the divider in reset. It is also held idle while `reg_auto` is low.
- `amp_cal` returns to its start-up wait at code 15 and clears `cal_fail` and `cal_low`. The flags are also cleared whenever a calibration starts from idle.
- The presets are loaded again and the 16-cycle start-up wait restarts, so the preset path also begins afresh after a write.
- `dachold` and the lock flag fall on the edge that sees the write. The first bench run with the fix showed both one cycle late, because their flops still saw the old step on that edge.

A write of `reg_auto` to 0 hands the loop to the preset path at once, and a write back to 1 starts from START.

## Checks

The Icarus bench (`make -s logic-bench`) writes `reg_mode` both ways at START, COARSE, FINE, RELEASE, in the loop before lock and in lock, and from calibrated to fallback in CAL. It writes `reg_auto` from 1 to 0 at each of these steps, then back to 1, and once after a reset in the preset path. After every write it checks START at code 15 with the divider in reset and the wide filter, then lock with the steps of the new mode (`012345` calibrated, `01345` fallback). Two more cases show the flags cleared by a new calibration, once through the sequencer and once in the preset path. The run gives `failures = 0` and `unknown_outputs = 0`.
