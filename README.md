# Tidra

Tidra is a 4.8 GHz integer-N all-digital PLL for the sampling clock of a high-speed ADC on IHP SG13G2. Its
oscillator is an enhanced-swing differential Colpitts DCO on npn13G2 HBTs, whose collectors swing above the
0.9 V rail and whose emitters swing below ground. A digital amplitude loop (peak detector, comparator, bias
DAC) sets the bias just high enough for the target swing. The reference is 147 to 153 MHz and N is 32, so the
output covers 4.704 to 4.896 GHz from a 1.2 V supply.

```
 REF ─ ref_buffer ─┬──────────────► tdc (sign arbiter, 4 + 4 vernier stages) ── Q[8:0] ──┐
                   │ clock              ▲ DIV                                            ▼
                   │                  retime ◄─ tspc_div4 ◄─ cml2cmos ◄─ cml_div2 x3   tidra_ctrl
                   │                  (clock rail, ldo #2)                  ▲           │ coarse, fine
 bias ─► ldo #1 (0.9 V) ─────────────────────────────► dco (core, L1, L2, banks) ─┴─► cml_buffer ─► OUTP/OUTN
   │                                                      ▲ VB      │ EP/EN
   └─► bias_dac ◄── code[3:0] ──────── tidra_ctrl ◄── comparator ◄── peak_detector
```

## Results

The table lists the figures of the last runs. Each names its run and says where it comes from: schematic
(transistor-level ngspice on the hand-written netlists), model, or extracted layout. No layout is drawn yet,
so nothing is extracted, and the loop model is not built yet.

| Figure | Typ | Slow | Fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lock of the whole loop on transistors | locked, held 66 cycles | | | locked | loop_full dev run A | schematic |
| Power from 1.2 V in lock | 14.6 mW | | | 50 mW | loop_full dev run A | schematic |
| Lowest DCO frequency | 4.442 GHz | 4.207 GHz | 4.700 GHz | 4.704 GHz | dco_tune | schematic |
| Highest DCO frequency | 5.200 GHz | 4.953 GHz | 5.464 GHz | 4.896 GHz | dco_tune | schematic |
| Least band overlap | 27.2 % | 24.8 % | 35.1 % | 20 % | dco_tune | schematic |
| Largest fine step | 274 kHz | 306 kHz (missed) | 260 kHz | 300 kHz | dco_tune | schematic |
| Smallest fine step | 253 kHz | 283 kHz | 233 kHz | 0 | dco_tune | schematic |
| Coarse step in fine LSB | 89 to 93 | 88 to 96 | 72 to 83 | 98 by design | dco_tune | schematic |
| Amplitude after calibration | 0.840 V (code 9) | 0.609 V (missed, cal_fail) | 0.841 V (code 5) | 0.68 to 0.92 V | amp_cal | schematic |
| Amplitude, six mismatch samples | 0.806 to 0.909 V | | | 0.68 to 0.92 V | amp_cal, samples 1 to 6 | schematic |
| Collector peak above the rail | 0.415 V | 0.298 V | 0.417 V | above 0 | amp_cal | schematic |
| Collector-emitter peak | 0.999 V | 0.898 V | 1.039 V | 1.6 V | amp_cal | schematic |
| Collector-emitter peak at code 15 | 1.045 V | 0.898 V | 1.126 V | 1.6 V | amp_cal | schematic |
| DCO current saved by calibration | 26.1 % | | 45.0 % | 25 % at fast (stretch) | amp_cal | schematic |
| Largest TDC step | 15.0 ps | 17.6 ps | 12.8 ps | 20 ps | tdc | schematic |
| Lock point against clock-rail supply | 0.0007 ps/mV | -0.004 ps/mV | 0.009 ps/mV | | tdc | schematic |
| Output swing at 4.896 GHz, 150 fF | 0.882 V | 0.782 V | 0.906 V | 0.6 V | buffer | schematic |
| Divide ratio | 32 | 32 | 32 | 32 | divider | schematic |
| LDO supply rejection, 100 kHz to 5 MHz | 26.2 dB | 19.6 dB | 27.7 dB | 40 dB (project row) | ldo | schematic |
| RTL bench failures, unknown outputs | 0, 0 | | | 0 | logic | RTL in Icarus |

The figures of dco_tune, tdc, buffer, divider and ldo come from `signoff sim signoff/tidra.toml BENCH
--corner CORNER` on the committed decks, and those of amp_cal (three corners and six mismatch samples) from
`signoff run` on a fresh clone (its amp_cal runs). "loop_full dev run A" is the pre-run and closed-loop part of `tidra.loop`
on the committed decks at typ, started with the preset bias code 8 in place of its own calibration (which
gives code 9). Jitter, bandwidth, peaking, lock time and phase noise need the loop model and the `dco_pn`
bench, which are not built yet, so no figure is given for them.

![Lock transient](doc/plots/lock_transient.png)

The plot shows loop_full dev run A at typ: phase error at the TDC pins at each reference edge, fine code and
lock flag (schematic). The first reference edge after release leads the divider by 39.5 ps.

The sign-off verdict of the current design is SIGNOFF OPEN: every row that is not met, and every part that
is not built yet, stands in `signoff/pending` with its reason.

## Blocks

Every analog block is one hand-written subcircuit in `spice/`, with the reason for each size beside the
device. The levels `dco`, `divider`, `tdc` and `tidra` only connect blocks and are included by the decks.

| Block | Supply | Function |
|---|---|---|
| `bias` | 1.2 V | Current-mode bandgap on npn13G2, 0.6 V reference, five 50 µA outputs, enabled from a chip pin |
| `ldo` | 1.2 V | PMOS pass, buffered gate driver, 0.9 V out. Instance 1 feeds the DCO, instance 2 the clock rail |
| `dco_core`, `coil` | 0.9 V | Two npn13G2 (Nx = 8), C1 and C2 in MIM, L2 de-Q'd by rppd, no tail source |
| `dco_coarse_bank` | | Five binary MIM cells between the collectors, 98 fine units a step |
| `dco_fine_bank` | | Seven 16-unit cells over 1, 2, 4, 8 units, MIM pairs on the emitter tap |
| `bias_dac` | 1.2 V | Four-bit current DAC into a replica HBT, 20 ns RC onto the bases |
| `peak_detector`, `comparator` | 1.2 V | PMOS pair on the emitters against a replica, continuous comparator |
| `cml_div2` x3, `cml2cmos`, `tspc_div4`, `retime` | 1.2 V, clock rail | Divide by 32, retimed on the 600 MHz clock |
| `ref_buffer`, `vernier_stage`, `sense_arbiter` | clock rail | Reference buffer, vernier cells and StrongARM arbiters of the TDC |
| `cml_buffer` | 1.2 V | Output stage into 150 fF a side |

The logic in `rtl/` runs at the reference rate: `pi_filter` (Kp = 2, Ki = 1/64 in tracking, a wider
acquisition gear, first-order ΣΔ on the fine code, coarse hand-over at 8 LSB from either end with the fixed
98 LSB ratio), `amp_cal`, `lock_detect`, and `tidra_ctrl` with the register port.

| Register input | Width | Meaning |
|---|---|---|
| `reg_mode` | 1 | 0 calibrated, 1 fallback (full-scale bias code, no calibration) |
| `reg_run_cal` | 1 | Run the amplitude calibration after reset |
| `reg_loop_en` | 1 | Close the loop |
| `reg_track` | 1 | Start in the tracking gear |
| `reg_coarse`, `reg_fine`, `reg_bias` | 5, 7, 4 | Preset codes |

| Output | Meaning |
|---|---|
| `coarse`, `therm`, `bin` | Bank codes, a higher code raises the frequency |
| `dac` | Bias code |
| `div_rst` | Divider reset, released on a reference edge |
| `locked`, `cal_fail`, `cal_low`, `cal_done`, `range_fail` | Flags |

## Running it

The project needs the tools of the chip machine image: ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`,
Icarus Verilog 13 (with ngspice's `ivlng` co-simulation shim), Yosys with `read_slang`, Python 3 with numpy,
and `signoff`, the project's sign-off command. The Makefile installs pytest, scipy, matplotlib and cocotb
from PyPI.

- `make check` runs the unit tests and `signoff run` on every configuration in `signoff/`, then prints the
  pending list. `.ci/run` calls it.
- `make loop` runs the whole loop on transistors at the typical corner (`signoff sim signoff/tidra.toml
  loop_full --corner typ`), prints the lock result and writes `doc/plots/lock_transient.png`.
- `make logic-bench` runs the self-checking RTL bench in Icarus, `make synth-check` synthesises the logic.

`signoff` judges what the project builds; it builds nothing itself. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## The whole-loop run

`loop_full` (`python3 -m tidra.loop loop_full`) runs three transistor simulations at the corner it is given.

1. The amplitude calibration: DCO, both LDOs, bias, bias DAC, detector, comparator, the tank's loads and the
   logic through d_cosim, from code 15 until `cal_done`.
2. A short open-loop run at the preset codes with the calibrated bias code, which gives the divider's release
   time, its edges and the DCO frequency.
3. The closed loop from the preset codes (coarse 18, fine 48, the calibrated bias code). The reference runs
   at the DCO frequency plus two fine steps (2 x 257 kHz), divided by 32, and from the divider's release on,
   its edges are placed to lead the divider by three TDC steps (39 ps) at the TDC pins. The run stops 66
   reference cycles after the lock flag rises, or 200 cycles after release.

It prints `locked` (1 when the lock flag was high at each of the last 64 reference edges), `power_mw` (mean
power from the 1.2 V supply over the last 16 reference cycles), the phase errors at the start and the end,
and its CPU times. The settle trajectory (phase error at each reference edge, fine code, lock flag) is written
to `settle.csv` in the run folder, and `make loop` plots it.

The loop runs at most 8 ps a step, 26 steps a DCO cycle, to fit its CPU budget. Trapezoidal integration then
reads the tank about 0.5 % low in frequency, the same every cycle, which the loop takes up like any other
offset. The preset codes are those nearest 4.8 GHz in this deck at that step. In lock the loop rests with the
divider 15 to 22 ps late at the 0.45 V crossings, which is where the sign arbiter's decision sits with the
real divider and reference buffer driving it.

## Simulation time

ngspice took 17.2 ms a time step on the whole transistor deck (154,366 steps of at most 8 ps, about 520 MOS,
the HBTs and the logic through d_cosim), with ten simulations sharing the eight cores of the machine. A
25 ns run of the same deck alone took 12.5 ms a step. The closed loop needs about 1.2 µs (release at
100 ns, about 100 reference cycles to settle and count 64 cycles within one LSB, then 66 cycles of hold),
so its CPU time is about 45 minutes, and the calibration run before it adds about 25. The whole `loop_full`
bench is therefore over the 30 minute aim; its time-out in `signoff/tidra.toml` is 110 minutes.

| Bench | CPU a corner or sample | Corners and samples in `signoff run` |
|---|---|---|
| dco_tune | 4.9 to 6.9 min | 3 |
| amp_cal | about 25 min | 3, and 6 mismatch samples at typ |
| tdc | 2.3 min | 3 |
| divider | 40 s | 3 |
| ldo | 8 s | 3 |
| buffer | 1 s | 3 |
| logic | 1 s | 1 |
| loop_full | pre-run 5.7 min, closed loop 44 min, calibration about 25 min | typ |

These times come from the runs named in the results table, several at once on an eight-core machine.
