# Loop chased the bias DAC after release

## What was seen

The first closed-loop run on transistors released the divider 20 ns into the run. The TDC read +5, the fine code rose by ten steps, and then the phase ran the other way to -5 and stayed there for tens of cycles while the fine code sat ten steps below the preset. The reset pin was then released at 100 ns, which was taken to be five time constants of the `bias_dac` filter after the code change.

With that release, `loop_full` at typ still did not set the lock flag within 108 reference cycles in a whole CI run. The TDC read -1 and -2 cycle after cycle and the fine code swung between 45 and 53, so the DCO ran fast and kept moving.

## Cause

In the DC solution the logic's outputs are unknown, and the DAC sees code 0 on its lines. The logic drives the preset code from the first event on, but the DAC does not follow in 20 ns. Its replica (40 pF across the 12.4 kohm base resistor) settles in about 0.5 us, and the hold capacitor tracks the replica copy with 120 ns. When HOLD rises 16 reference cycles after the release, the hold capacitor still holds part of the step and pulls VB down.

Whole-loop decks at typ, run in ngspice outside `signoff` at coarse 19, fine 32 and bias 9 with the loop open (command lines not recorded), show VB as follows.

| Time | Started from the DC solution | Started at the preset code |
|---|---|---|
| 0 | 868.6 mV | 1002.8 mV |
| 50 ns | 1000.9 mV | 999.8 mV |
| 150 ns | 1005.9 mV | 999.6 mV |
| HOLD rises (176 ns) | | |
| 190 ns | 978.3 mV | 1005.1 mV |
| 290 ns | 987.9 mV | 1003.2 mV |

The 26 mV drop moves the DCO by about 13 MHz (50 fine LSB), and VB takes microseconds to recover, so the loop chases the DCO for the whole run.

## Fix

`benches/loop_full.sp` holds the four bias code lines at the preset code in the DC solution (`.ic`), so the DAC starts where the logic puts it. The reset pin is released at 50 ns, once the DCO's amplitude has built up from its kick. In 80 ns runs of `benches/loop_dco.sp` at the presets, the DCO frequency rises by 0.34 MHz from 20 ns to 75 ns at typ and by 1.55 MHz from 30 ns to 75 ns at slow, and stays within 0.05 MHz from 5 ns at fast.

## What remains

HOLD still moves VB when it rises, 16 cycles after the release, because the hold capacitor tracks the replica copy (VT), which does not sit exactly at VB. The offset grows with the code. The same deck, started at the preset code with the loop open, gives:

| Corner, bias code | VB before HOLD | VB 25 ns after | VB 125 ns after |
|---|---|---|---|
| typ, 9 | 999.6 mV | 1005.1 mV | 1003.2 mV |
| slow, 15 | 963.2 mV | 978.7 mV | 973.4 mV |
| fast, 5 | 1011.8 mV | 1013.1 mV | 1012.6 mV |

At typ the DCO jumps by about 2.7 MHz (11 fine LSB at 490 MHz/V) and VB comes back with about 240 ns. The loop takes the step up with -2 words for about 25 cycles and then walks through the inner code while VB decays, which sets the lock time and the wander in the note "Wander of the whole transistor loop at typ". The step windows of `loop` end before HOLD rises, so they do not see it. This is a property of the design in fixed-code mode, not of the testbench. It can be removed in `bias_dac` (VT equal to VB at every code) or in the logic (HOLD raised before the divider's release when the code is fixed from reset).
