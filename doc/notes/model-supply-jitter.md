# Supply jitter far above 3 ps in the model

The model bench gives about 30 ps peak-to-peak for a 10 mV supply sine, against the specification's 3 ps. The worst tone is near 200 kHz at every reference frequency. The figures below are from the model, with its parameters from the schematic decks of the run `signoff sim signoff/tidra.toml model --corner typ`.

## What was seen

Each path was also run alone at the worst tone (`dj_150_vb_ps` and the like in the bench's output):

| Path | Gain measured at typ | Alone, 150 MHz, 201 kHz |
|---|---|---|
| VB through the bias DAC | VB/VDD -9.7 dB, pushing -78 MHz/V | 30.3 ps |
| Direct pushing from VDD, VB held | 12.5 MHz/V | 28.3 ps |
| CML dividers on VDD | -0.065 ps/mV on DIV | 1.3 ps |
| Clock rail | LDO 32.5 dB, -1.07 ps/mV on DIV | 0.34 ps |
| DCO rail | LDO 27.9 dB, 53 MHz/V | 0.06 ps |
| All together | | 29.4 ps |

## Cause

- The bias DAC passes a third of the supply ripple to VB (VB/VDD of -9.7 dB from 100 kHz to 20 MHz). With the pushing on VB, 10 mV on VDD moves the DCO by about 250 kHz.
- The DCO moves by 12.5 MHz/V with VDD while its rail and VB are held. The decks do not yet separate the bank drivers from the tank's loads (divider and buffer inputs), which both sit on VDD.
- The tracking filter cannot follow such a modulation inside the inner TDC code. Its inner weights (1/8 LSB proportional, 1/512 LSB integral) ramp the frequency by about 0.5 kHz a cycle, while a 250 kHz sine at 200 kHz needs about 2 kHz a cycle. The phase error therefore runs out to the first vernier threshold on each side (16.1 and -13.2 ps at typ), where the outer weight of 8 LSB takes over. The peak-to-peak is then set by those two thresholds, so any path that exceeds the inner slew gives about 30 ps.

## Fix

The rails are not the problem: the DCO rail and the clock rail add well under 1 ps. The supply must be kept off the DCO's frequency by the two larger paths:

- The bias DAC needs about 30 dB more rejection (VB/VDD below -40 dB), which a cascode on the mirror output and the narrow HOLD filter referred to ground rather than to VDD should give.
- The direct VDD pushing must fall to about 1 MHz/V. The source has to be found first, with the bank drivers and the tank's loads moved one at a time in the `dco` deck.

A model run with the typ parameters and both gains cut to a tenth (VB/VDD and the direct pushing, every other path as measured) gives 2.1 ps at the worst tone, 500 kHz, and 1.5 ps or less elsewhere. The modulation then stays inside the inner code. The row stays open until those blocks change, since the model itself has nothing to trim here.
