# Supply jitter above 3 ps from the bias DAC's supply gain

The model bench gives 12.8 ps peak-to-peak at typ and 28.6 ps at slow for a 10 mV supply sine, against the specification's 3 ps. The worst tone is near 500 kHz. At slow the DCO pushes 178 MHz/V on VB and 5.4 MHz/V directly from VDD, which alone gives 9.7 ps. The figures below are from the model, with its parameters from the schematic decks of `signoff sim signoff/tidra.toml model --corner typ`.

## What was seen

Each path was also run alone at the worst tone (`dj_150_vb_ps` and the like in the bench's output):

| Path | Gain measured at typ | Alone, 150 MHz, 504 kHz |
|---|---|---|
| VB through the bias DAC | VB/VDD -9.6 dB, pushing 27.6 MHz/V on VB | 12.3 ps |
| CML dividers on VDD | -0.065 ps/mV on DIV | 1.36 ps |
| Clock rail | LDO 25.1 dB, -1.07 ps/mV on DIV | 0.25 ps |
| DCO rail | LDO 32.6 dB, 52.4 MHz/V | 0.18 ps |
| Direct pushing from VDD, VB held | 0.65 MHz/V | 0.08 ps |
| All together | | 12.8 ps |

## Cause

- The bias DAC passes a third of the supply ripple to VB (VB/VDD of -9.6 dB from 100 kHz to 20 MHz in the `rails` deck, DAC with HOLD high and the DCO at its DC point as load). With the pushing on VB, 10 mV on VDD moves the DCO by about 90 kHz.
- The tracking filter does not follow such a modulation inside the inner TDC code. Its inner weights (1/8 LSB proportional, 1/512 LSB integral) ramp the frequency by about 0.5 kHz a cycle, while a 90 kHz sine at 500 kHz needs about 1.9 kHz a cycle. The phase error then reaches the first vernier threshold, where the outer weight takes over, and the response is no longer that of the linearised loop.

## Fix

The two rails are not the problem. The supply must be kept off VB, and at slow off the tank as well:

- The bias DAC needs about 20 dB more rejection (VB/VDD below -30 dB) at typ, and about 30 dB more at slow, where the pushing on VB is 6 times larger. The `rails` deck reads VB with the whole DAC on VDD, so the path through the cascode gate line, the replica and the hold tracking has to be found in the DAC's own bench.
- The direct pushing from VDD (0.65 MHz/V at typ, 5.4 MHz/V at slow, with the DAC on a supply of its own) must fall to about 1 MHz/V at slow. The bank drivers and the tank's loads (divider and buffer inputs) all sit on VDD and are not yet separated.

A model run with the typ parameters and only the DAC's supply gain cut to a tenth gives 1.2 ps at the worst tone, 500 kHz, and 1.1 ps or less elsewhere. The divider's own path then takes the largest share. The row stays open until the DAC changes, since the model has nothing to trim here.

## Note on the pushing on VB

The pushing on VB is read from a bias code step from 15 to 13, 30 ns after the step. With a step of 2 ns the same deck gave 12 MHz/V, because VB had moved only 1.3 mV, and a reference-current step through the new DAC's 80 kHz gate filter moved it by 0.1 mV. The DCO's rest frequency drifts by 0.1 to 0.9 MHz over the deck as VB settles, so the figure is good to about 10 % at typ.
