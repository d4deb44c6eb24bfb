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

## Attempts on the bias DAC

The analysis above is attempt 1 for this row. Both later attempts change `bias_dac` and are described with their DAC figures in "Bias DAC: full scale, supply rejection, noise and the hold filter" (Supply loop).

- Attempt 2, a supply loop that ran in both HOLD states. It reached -35 dB at code 15 (typ, 100 kHz, DAC bench conditions) but held back every calibration step, so it was not kept and not run in the model.
- Attempt 3, the same loop with an active load, run only while HOLD is high. Kept.

`signoff sim signoff/tidra.toml model --corner typ` with attempt 3 (schematic):

| Figure | Before | Attempt 3 |
|---|---|---|
| `dac_supply_db` | -9.6 dB | -29.0 dB |
| `push_vb_mhz_per_v` | 27.6 MHz/V | 46.2 MHz/V |
| `dj_150_vb_ps` | 12.29 ps | 0.079 ps |
| `dj_150_supply_ps` | 12.8 ps | 1.72 ps |
| `supply_jitter` row (worst of 147, 150, 153 MHz) | 12.8 ps | 1.97 ps |

The row is met at typ, and the divider's own path (1.37 ps) now sets the figure. Other blocks and the model changed between the two runs, which moved the pushing on VB and the rail paths, so only the VB path compares directly. An earlier run with attempt 3, before those changes, gave 1.30 ps with 0.005 ps through VB.

At slow the same bench (with the band search of the working model) gives:

| Figure | Before | Attempt 3 |
|---|---|---|
| `dac_supply_db` | -10.3 dB | -24.4 dB |
| `dj_150_vb_ps` | 28.44 ps | 1.74 ps |
| `dj_150_vdd_ps` | 9.66 ps | 0.31 ps |
| `dj_150_divider_ps` | 1.18 ps | 1.05 ps |
| `supply_jitter` row | 28.6 ps | 10.99 ps |

The row is still missed at slow. Each path alone stays under 2 ps, but all of them together give 10.7 ps at 504 kHz, far more than their sum. This is the behaviour described under Cause: the phase error reaches the first vernier threshold, and the outer weight takes over. The direct pushing from VDD was also read differently in this run (2.2 MHz/V), so that path is not comparable with the earlier 9.7 ps. The VB path is still the largest single one, and the loop gain of the DAC's supply loop is lowest at slow (-29.4 dB at 500 kHz, code 15). An earlier run at slow, with the band search of the last commit, stopped in the band table ("no band holds 4.7040 GHz with room for the fine code"), which the DAC does not move: at typ the model reads the same base frequency (4.74875 GHz) with the old and the new DAC.

## Supply paths at the calibrated bias code

Every figure above was read at bias code 15. The `rails` deck held the DAC at code 15, and the pushing on VB came from the step from 15 to 13 in the `dco` deck. In lock the bias code is the calibrated one, and both gains depend on it. The DCO's pushing changes sign and size with the code (+406 MHz/V at code 5 and -48 MHz/V at code 15 at fast in `dco_pn`), and the DAC's cascode has less headroom at the top codes. What follows is a correction of the measurement, not an attempt on the design. The bias DAC and the DCO are unchanged.

The model bench now runs the `dco_pn` decks before the supply decks and takes three things at the code their bisection finds, with the DCO in their band near 4.8 GHz at fine code 64:

- `push_vb_hz_per_v` is the pushing of the `dco_pn` pushing run (HOLD high, reference current 2 % up). No run was added.
- The `rails` and `noise` decks hold the same bias code and bank codes, so `dac_supply` (gain and phase), `dac_noise_v` and the DCO rail's load belong to that code.
- The code is kept as `supply_code` in the parameter file and printed with `supply_band`, `push_vb_locked_mhz_per_v`, `dac_supply_locked_db` (largest VB/VDD from 100 kHz to 20 MHz, the `dac_supply_db` of the runs before) and `dac_supply_locked_deg_500k`.

The pull across the bias codes (`bias_hz`) still uses the pushing of the code 15 window, which is what the full-scale search sees. It is not measured per code, so the pull below code 15 is an estimate. The figure `push_vb_mhz_per_v` is still printed and is that code 15 window.

`signoff sim signoff/tidra.toml model --corner X` (schematic), before at code 15 and after at the calibrated code:

| Corner, code | `push_vb` (MHz/V) | `dac_supply_db` (dB) | `dj_150_vb_ps` | `dj_150_vdd_ps` | `dj_150_divider_ps` | `dj_150_supply_ps` | `dj_supply_ps` |
|---|---|---|---|---|---|---|---|
| Typ, 15 | 46.2 | -29.0 | 0.079 | 0.40 | 1.37 | 1.72 | 1.97 |
| Typ, 6 | 346.4 | -35.9 | 0.386 | 0.39 | 1.37 | 1.37 | 1.48 |
| Slow, 15 | 186.6 | -24.4 | 1.75 | 0.31 | 1.05 | 10.75 | 10.98 |
| Slow, 10 | 200.3 | -29.3 | 0.570 | 0.31 | 1.05 | 7.74 | 8.06 |
| Fast, 15 | -177.1 | -38.2 | 0.138 | 9.75 | 0.75 | 10.32 | 11.26 |
| Fast, 5 | 407.6 | -41.5 | 0.260 | 9.90 | 0.75 | 7.58 | 8.41 |

The runs at code 15 were made before the confirming read of `amp_cal` and a change of `peak_detector`, a load on the tank in every deck, so the paths other than VB moved slightly between the two sets of runs. The `rails` deck now also loads the DCO rail with the core at the calibrated code. At 500 kHz the DAC passes -44.3 dB at typ (code 6), -35.8 dB at slow (code 10) and -49.0 dB at fast (code 5), with -6 to -9 degrees of phase. The worst tone stays near 500 kHz at every corner.

- At typ the VB path now gives about 2.1 MHz/V from VDD (346 MHz/V at -44.3 dB), yet only 0.39 ps alone. An earlier estimate of 2.5 ps for it was scaled from the 12.3 ps of the first DAC, a run in which the loop had left its linear range. The row is met at 1.48 ps, and the divider's own path still sets it.
- At slow the VB path alone fell from 1.75 to 0.57 ps, because the DAC passes about 5 dB less at code 10 (largest VB/VDD in the band). The row is still missed at 8.06 ps, although no path alone exceeds 1.05 ps. This is the loss of the linear response described under Cause.
- At fast the sign of the pushing is now right. The VB path is in opposition to the direct pushing from VDD (-6.7 MHz/V), so together they give 7.6 ps at 150 MHz against 9.9 ps for the direct path alone. With the code 15 pushing the two added. The direct pushing from VDD is the fast corner's problem, not VB.

The code of the `dco_pn` bisection (6, 10 and 5) is what the transistor core needs to reach the trip. In the cocotb cases the model's own calibration froze code 6 (5 at 153 MHz) at typ, but 13 to 14 at slow and 4 at fast, most likely because the model's amplitude at each code is the code 15 amplitude scaled by the core current. The supply paths follow the transistor bisection, not the model's frozen code. Every cocotb case passed at all three corners (`logic_failures` 0).
