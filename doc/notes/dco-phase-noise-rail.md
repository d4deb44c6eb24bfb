# DCO phase noise with its rail counted

The `dco_pn` testbench now runs the DCO from its own LDO (instance 1 of `ldo`, fed by the VREF of the `bias` cell) in every transient and in the deck that reads the source noise. Before, an ideal 0.9 V source fed the DCO, so the rail's noise was left out of the row. The estimate now has three parts, each in dBc/Hz at 1 MHz:

- the core part, from the ISF-weighted `.noise` of the held collector and emitter nodes (note "DCO phase noise estimate", section "Method"),
- the VB part, the bias DAC's output noise on VB through the pushing on VB,
- the rail part, the LDO's output noise on VDCO through the pushing on the rail.

Their power sum is `pn_1mhz_dbc`, the figure of the `phase_noise` row. It is still an estimate built from simulated sensitivities and device noise, not a simulated spectrum.

## Changes to the method

- The trip reads, the kicked run and both pushing runs run from the LDO. The DCO therefore sits at the LDO's own level (0.887 to 0.896 V) instead of 0.9 V.
- A second pushing run draws 0.4 µA from VREF, which moves the rail by 25 to 31 mV through R3 and the LDO's divider. Each pushing run also moves the other node a little (VB by 4 µV in the rail run, the rail by 0.5 mV in the VB run at typ), so the pushings on VB and on the rail are solved together from the two runs against the kicked run.
- The core deck holds VB and the rail by DC sources at their levels in the kicked run. Neither source's noise then reaches the held nodes, so each is counted once, in its own part.
- One `.noise` deck at HOLD high, with the DCO at rest as the load, gives the noise on VB and on VDCO at 1 MHz. The VDCO figure holds the LDO's own devices, its divider and the bias cell's VREF noise.

The testbench only uses the ports of `dco`, `ldo`, `bias` and `bias_dac`, so it runs unchanged on an extracted core.

New figures:

| Figure | Meaning |
|---|---|
| `rail_dbc` | Rail part, dBc/Hz at 1 MHz |
| `rail_pushing_mhz_per_v` | Frequency against VDCO at the calibrated code, from the LDO |
| `rail_noise_nv` | LDO output noise on VDCO at 1 MHz, nV/√Hz |
| `rail_v`, `rail_step_mv` | VDCO in the kicked run, and its step in the rail pushing run |

## Results

Schematic, from `signoff sim signoff/tidra.toml dco_pn --corner X -j 1` with this testbench on the tree of a28f483, before the core was drawn. The ideal-rail figures are those of the CI run of de24b60.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| `bias_code` | 6 | 10 | 4 | |
| `pn_1mhz_dbc` | −107.75 | −106.17 | −107.28 | −106 |
| `core_dbc` | −108.65 | −109.21 | −108.68 | |
| `vb_dbc` | −115.21 | −118.58 | −113.74 | |
| `rail_dbc` | −128.38 | −109.69 | −120.18 | |
| `rail_pushing_mhz_per_v` | 3.49 | 31.7 | −9.07 | |
| `rail_noise_nv` | 154.3 | 146.1 | 152.8 | |
| `pushing_mhz_per_v` (VB) | 342.5 | 192.3 | 450.6 | |
| `vb_noise_nv` | 7.17 | 8.66 | 6.45 | |
| `rail_v` | 0.891 | 0.887 | 0.896 | |
| `pn_1mhz_dbc`, ideal rail | −106.5 | −109.3 | −106.4 | |
| `cpu_minutes` | 5.95 | 6.43 | 8.97 | |

At fast the full-scale code gives −103.16 dBc/Hz (core −115.34, VB −131.25, rail −103.44 at 62.5 MHz/V), so `pn_cal_penalty_db` is −4.12 dB. The CPU times were taken with four to six other ngspice runs on the machine.

The row is met at every corner, by 0.17 dB at slow. The rail part is far smaller than the budget expected (about −104 at typ and −99.6 at fast), because the pushing on the rail at the calibrated code is much lower than at code 15. The 19 to 97 MHz/V of the `model` testbench come from its `dco` deck at band 16, fine code 0 and bias code 15. At typ we reran the rail pushing by hand on the `dco_pn` decks:

| Run at typ, band 13, fine code 64 | Rail pushing |
|---|---|
| Bias code 6, from the LDO (the testbench) | 3.49 MHz/V |
| Bias code 6, ideal rail at 0.891 and 0.864 V | 3.48 MHz/V |
| Bias code 15, from the LDO | 65.7 MHz/V |

So the small figure belongs to the calibrated code and not to the LDO. The pushing changes sign between the corners (−9.07 MHz/V at fast), so it passes near zero around the calibrated codes and will move with any change of the calibrated swing. The LDO's noise is unchanged at 146 to 154 nV/√Hz. At slow the rail part is already within 0.5 dB of the core part, and a rail pushing of 50 MHz/V at any corner would take the row out at 150 nV/√Hz. The 20 nV/√Hz target for the LDO stands.

## The extracted core

The `models` configuration now simulates the core extracted by Magic. The same testbench on it at typ (`signoff sim signoff/tidra.toml dco_pn --corner typ -j 1`, extracted core, other cells from their schematics) gives:

| Figure | typ, extracted core |
|---|---|
| `bias_code` | 7 |
| `f_ghz` | 4.754 |
| `pn_1mhz_dbc` | −107.88 |
| `core_dbc`, `vb_dbc`, `rail_dbc` | −108.70, −116.14, −124.08 |
| `rail_pushing_mhz_per_v`, `rail_noise_nv` | 5.73, 154.3 |
| `pushing_mhz_per_v`, `vb_noise_nv` | 307.4, 7.18 |
| `cpu_minutes` | 7.38 |

The band of 4.8 GHz at each corner (`BAND_NEAR_4G8`) still comes from the schematic's `dco_tune`, so the extracted DCO runs at 4.754 GHz here, and code 6 missed the trip by 0.57 mV. The testbench was not run at slow or fast on the extracted core. The `model` run at fast below gives the figures of the same decks there.

## The core part with the LDO in place

Against the ideal rail, the core part fell by 1.5 dB at typ (−107.1 to −108.65) and 1.4 dB at fast, and rose by 0.7 dB at slow. We ran the previous testbench at typ by hand twice, with the ideal rail at 0.9 V (−107.12, which repeats the CI run) and at the LDO's 0.891 V (−106.82). The level of the rail is therefore not the cause. The change sits in the low-frequency part of the core deck (429 against 810 (rad/s)²/Hz at typ, the part at the carrier 648 against 723), which weights the noise of each held node by its mean ISF. Those means are small differences of the fitted kick responses (the mean ISF of CP moved from −0.002 to −0.021 rad/pC, that of EP from −0.141 to −0.121 rad/pC), and 12 kicks a node fit nine coefficients. We read the core part as uncertain by about ±1.5 dB until the fit is made firmer with more kicks a node, and the margin at slow as no margin.

## The model

The `model` testbench takes only the core part of the estimate as `dco_pn_1mhz_dbc`. VB noise enters the model as `dac_noise_v` through `push_vb_hz_per_v`, and rail noise as `ldo_noise_v` (its own `noise` deck) through `push_vdco_hz_per_v`. Because the core deck holds both nodes, neither source is in the core part, and each source is counted once in the model's jitter.

`push_vdco_hz_per_v` now comes from the estimate at the calibrated code, as `push_vb_hz_per_v` already did. Before, it was the code 15 pushing of the `dco` deck, so the model counted the rail with 19 to 97 MHz/V where the locked DCO shows 3.5 to 32 MHz/V in magnitude. The model's supply paths use the same figure, so `dj_supply_ps` moves as well. The `dco` deck's figure is still printed as `push_vdco_mhz_per_v`, next to the new `push_vdco_locked_mhz_per_v` and `dco_pn_rail_dbc`.

We ran the model testbench at typ after the change (`signoff sim signoff/tidra.toml model --corner typ -j 1` on the tree of a28f483, schematic, model figures):

| Figure at typ | CI run of de24b60 | After the change |
|---|---|---|
| `jitter_ps` | 0.445 | 0.211 |
| `dj_supply_ps` | 1.42 | 1.54 |
| `bw_mhz` | 1.35 | 2.48 |
| `peaking_db` | 0.81 | 0.45 |

The jitter falls because the rail's noise (154 nV/√Hz in the model's own `noise` deck) now reaches the model's DCO through the locked 3.65 MHz/V instead of the 54.7 MHz/V of the code 15 window. The bandwidth rises with less noise at the bang-bang detector. The supply jitter at 1 MHz is set by the divider and direct paths (1.32 and 0.78 ps alone), and the rail path alone fell to 0.02 ps. At fast we ran it on the tree of ff1f644, whose `models` configuration simulates the extracted core (`signoff sim signoff/tidra.toml model --corner fast -j 1`, model figures). The locked rail pushing was −9.32 MHz/V against 88.8 MHz/V in the code 15 window. `jitter_ps` fell from 0.874 to 0.250 ps, `dj_supply_ps` from 8.38 to 5.25 ps, and `peaking_db` from 1.18 to 0.52 dB, while `bw_mhz` rose from 0.86 to 2.33 MHz. The model's own `dco_pn` decks gave −105.91 dBc/Hz at fast on the extracted core (core −106.93, VB −113.65, rail −119.94), 0.09 dB outside the `phase_noise` row. The model was not rerun at slow.

## Caveats

- The DAC's reference is still an ideal 50 µA source in these decks, so the bias cell's current noise on IB is not in the VB part. The `model` testbench's `noise` deck feeds the DAC from the bias cell.
- The rail noise is read with the DCO at rest. Its own current noise into the LDO's output impedance is then in the rail figure as well, which errs high by a negligible amount.
- No wire estimate sits between the LDO and the DCO's centre tap.
