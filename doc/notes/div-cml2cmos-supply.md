# DIV edge against the 1.2 V supply

## Design

The CML stages run from the 1.2 V supply, so the 600 MHz outputs of the last stage sit at 0.65 to 1.2 V and
their common mode follows VDD. `cml2cmos` now takes them into a symmetric OTA on the clock rail: an NMOS
pair with a 50 uA tail mirrored from the last stage's bias diode, PMOS diode loads, a PMOS mirror that
sources the INP current into the output node and a PMOS and NMOS mirror pair that sinks the INN current
from it, then two inverters. Only the tail current crosses from the CML levels into the clock rail, and the
output turns where the two pair currents are equal, at the differential crossing. The cell gained an `IB`
port, tied to `IB2` inside `divider`.

## What was seen

The first converter was a cross-coupled level shifter whose NMOS gates took the CML levels directly, so it
switched at a fixed level against ground. In the divider testbench (20 mV VDD sine at 19.1 MHz, DCO drive of
the corner, see below) the DIV edge moved by -0.25 ps/mV at typ and -0.28 ps/mV at slow. At fast the first
chain (first converter and the 12 um latch tails) lost 600 MHz edges under the ripple and read periods of
28.6 to 43.5 input cycles. Either new cell alone removes that failure at fast.

## Measurement

The testbench puts one sine on VDD (20 mV at 1/256 of the input) and one on the clock rail (5 mV at 1/128).
Eight consecutive DIV edges then sample one and two whole ripple periods. Each edge's offset from a period
of exactly 32 input cycles is projected on the in-phase part of each sine, which gives
`div_supply_ps_per_mv` and `div_vclk_ps_per_mv` (positive when DIV moves later as the supply rises).

## Results

Schematic, `signoff sim signoff/tidra.toml divider --corner CORNER`:

| Figure | typ | slow | fast |
|---|---|---|---|
| `div_supply_ps_per_mv` | -0.063 | -0.049 | -0.048 |
| `div_vclk_ps_per_mv` | -1.39 | -1.67 | -1.07 |
| `release_latency_ns` | 3.09 | 3.12 | 3.05 |
| Clock-rail current of the divider | 101 uA | 99 uA | 106 uA |

The clock-rail figure is larger than before because the converter's mirrors now carry its 50 uA tail
current all the time (83 uA for the whole divider with the first converter at typ). The clock rail reaches
the edge through the mirrors and inverters of the converter, the TSPC stages and the retime flop, so it
relies on the rejection of the clock-rail LDO.

## Residual and attempts

At slow about half of the residual comes from the CML stages, whose last crossing moves by -0.023 ps/mV (the
divider testbench with the internal crossings saved). The rest is the converter. The on side of its pair
sits in triode and holds the tail at 0.24 to 0.31 V, so the CML low level (VDD less 0.55 V) still leaves the
off side slightly conducting, and that leakage follows the input common mode. Loads of 3 um raise the tail
by about 30 mV over 2 um loads and gave the smallest figure at fast.

| Attempt | Change | `div_supply_ps_per_mv` (typ, slow, fast) | Kept |
|---|---|---|---|
| 1 | Symmetric OTA with 2 um loads | 0.000, -0.018, +0.124 | No, fast |
| 2 | Inputs AC-coupled (50 fF, 40 kohm) and biased from the clock rail | -0.20, -0.26, not run | No, and at slow the release latency grew by one 600 MHz cycle to 4.74 ns |
| 3 | 3 um loads | -0.063, -0.049, -0.048 | Yes |

Attempts 1 and 2 are from the divider testbench before its final edit (10 mV or 5 mV on the clock rail,
otherwise the same), with the first 12 um latch tails. Attempt 3 is the committed design and testbench.
A converter-only deck, not committed, drove the cell with ideal 100 ps CML edges on a supply stepped by
100 mV. There, loads of 8 to 12 um brought the converter's own figure to -0.015
to -0.07 ps/mV but made it 100 to 200 ps slower, and an input pair on the 1.2 V supply with mirrors handing
its current to the clock rail gave -0.13 to -0.20 ps/mV, because the short PMOS mirrors then see the supply
across them.

The model takes `div_supply_ps_per_mv` and `div_vclk_ps_per_mv` at each corner. With the loop following
the DIV path below its bandwidth, -0.06 ps/mV is about 1.3 ps peak-to-peak for a 10 mV sine on VDD.

## Crossings

Outside CI, `signoff sim signoff/tidra.toml divider` at slow with `--at temp=-40` gives -0.096 ps/mV and
periods of 31.90 to 32.09 input cycles, and at fast with `--at temp=125 --at vdd=1.14` it gives -0.017 ps/mV
and 31.97 to 32.03 (schematic). Slow and cold is the worst case of the residual.
