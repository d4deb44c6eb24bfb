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

RESULTS_TABLE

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
3. The closed loop from the preset codes. The reference runs at the DCO frequency plus FREQ_ERROR fine steps,
   divided by 32, and its edges are placed to lead the divider by PHASE_ERROR TDC steps at the pins. The run
   stops 66 reference cycles after the lock flag rises, or at its cycle limit.

It prints `locked` (1 when the lock flag was high at each of the last 64 reference edges), `power_mw` (mean
power from the 1.2 V supply over the last 16 reference cycles), the phase errors at the start and the end,
and its CPU times. The settle trajectory (phase error at each reference edge, fine code, lock flag) is written
to `settle.csv` in the run folder.

RUN_TIMES
