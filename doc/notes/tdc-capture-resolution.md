# TDC sign capture against the arbiter's resolution

The logic takes the TDC word on the falling reference edge (`tidra_ctrl`, section "TDC capture"), and the loop filter's registers take the decoded error on the next rising edge, half a reference period later. The kit has no falling-edge flip-flop, so synthesis builds each capture flop from an `sg13g2_dfrbp_1` behind an inverter on the clock. Near its threshold the sign arbiter regenerates slowly, so in a few cycles Q0 changes close to the capture edge.

A late sign alone does no harm. The flop then takes the previous bit, and the loop sees a random sign for an error that is nearly zero. The hazard is a capture flop that samples Q0 while it moves and is still unresolved when the filter reads it, because the sign sets the sign of both terms that the filter adds, and its registers could take it differently from bit to bit.

## Decks

This is a design check on the schematic, run by hand outside CI. Neither deck is a bench of `signoff/tidra.toml`.

- `benches/capture.sp` drives the whole `tdc` as the TDC testbench does: START from `ref_buffer` through `start_replica` in tracking, STOP from `retime` with kit inverters on its D and clock. Q0 drives the capture flop, clocked from the logic clock buffer through the inverter, and the flop drives two kit inverters of the error decode. Each run holds a deciding pair one reference period ahead of the test pair, 40 ps on the far side of the threshold, so Q0 changes on the test pair. The sign threshold is bisected over ±16 ps around the skew of the two paths (20 halvings, 0.03 fs), and then the test pair is set 10 ps to 1 fs above and below it in steps of √10. Each run reads the resolution time (Q0 at half the logic supply, from STOP at 0.45 V at the pin), the capture edge and the word.
- `benches/capture_flop.sp` holds the same flop, clock buffer and inverter, with D from two kit inverters. The metastable point is bisected to 0.05 fs, and clock to Q is read with the data edge 10 ps to 1 fs ahead of it, for a rising and a falling data edge.

Each deck was run with `ngspice -b` on a file made of the deck's title line, the corner's `header.spice` from a `signoff sim` run of `dco_pn` (typ: 27 °C, 1.2 V; slow: 125 °C, 1.14 V), `.include` lines for the schematics of `ref_buffer`, `start_replica`, `retime`, `sense_arbiter` and `vernier_stage` and for the kit's standard-cell netlist, and the rest of the deck, with `SPICE_USERINIT_DIR` at the `spice` folder of that run so that the kit's OSDI models load.

## Results

Schematic, both decks at typ and at slow. At typ the figures below are those the deck prints. At slow the runs are those of an earlier run of the same deck whose fit still averaged the two sides, so the slow fit was made from its printed run table by the same rule (every run from 0.3 ps down that moved Q0). Resolution time is Q0 at half the logic supply less STOP at the pin, with the test pair above (Q0 rises) and below (Q0 falls) the threshold.

| Offset from the threshold | typ, above | typ, below | slow, above | slow, below |
|---|---|---|---|---|
| 10 ps | 0.862 ns | 0.813 ns | 1.076 ns | 0.992 ns |
| 1 ps | 1.260 ns | 1.211 ns | 1.520 ns | 1.439 ns |
| 0.1 ps | 1.722 ns | 1.681 ns | 2.013 ns | 1.956 ns |
| 10 fs | 2.188 ns | 2.257 ns | 2.511 ns | unchanged |
| 1 fs | 2.649 ns | unchanged | 2.991 ns | unchanged |

"Unchanged" means that the test pair fell on the deciding pair's side. The threshold found with every deciding pair below it (bisection) and the one seen after a decision above differ by a few femtoseconds at typ and by up to about 10 fs at slow, which is far below anything the loop can see but sets the smallest offset the sweep can use on that side.

| Figure | typ | slow |
|---|---|---|
| Sign threshold at the pins (STOP less START) | −5.14 ps | −5.99 ps |
| Arbiter time constant, fit from 0.3 ps to 1 fs | 210 ps | 222 ps |
| Resolution time at 1 ps, from the fit | 1.22 ns | 1.48 ns |
| Capture edge after STOP | 3.28 ns | 3.28 ns |
| Input at which Q0 changes at the capture edge | 0.055 fs | 0.30 fs |
| Cycles still unresolved at the capture edge, 0.4 ps rms at the arbiter | 1.1 × 10⁻⁴ | 6.0 × 10⁻⁴ |
| Flop time constant, rising and falling data | 54 and 59 ps | 88 and 84 ps |
| Flop clock to Q with data 1 ps ahead of its metastable point | 0.37 ns | 0.57 ns |
| Metastable point, data source less clock source, rising and falling data | −75 and −77 ps | −108 and −104 ps |

The share of unresolved cycles takes the input as Gaussian around the threshold with 0.4 ps rms, the worst place for a bang-bang loop in lock, so it is 2Δ/(σ√(2π)) for the input Δ that resolves exactly at the capture edge. These cycles take the previous sign.

A capture flop goes metastable when Q0 crosses near its sampling point. Q0 crosses there at a rate of 2Δ/(τσ√(2π)) per unit of time, with τ the arbiter's time constant (5.3 × 10⁵ /s at typ, 2.7 × 10⁶ /s at slow). A flop that must resolve within a time T after its clock edge fails when the data lands within 2 × 1 ps × exp((t₁ − T)/τ_f) of its metastable point, where t₁ is its clock to Q at 1 ps and τ_f the larger of its two time constants. At 153 MHz:

| Time the flop has to resolve | typ, failures a cycle | typ, mean time between failures | slow, failures a cycle | slow, mean time between failures |
|---|---|---|---|---|
| 1.0 ns | 2.7 × 10⁻¹¹ | 4 minutes | 4.1 × 10⁻⁸ | 0.16 s |
| 1.5 ns | 5.8 × 10⁻¹⁵ | 13 days | 1.4 × 10⁻¹⁰ | 47 s |
| 2.0 ns | 1.3 × 10⁻¹⁸ | 160 years | 4.8 × 10⁻¹³ | 3.8 hours |
| 2.5 ns | 2.7 × 10⁻²² | 7.6 × 10⁵ years | 1.6 × 10⁻¹⁵ | 47 days |
| 3.0 ns | 5.9 × 10⁻²⁶ | 3.5 × 10⁹ years | 5.5 × 10⁻¹⁸ | 38 years |

The time the flop has is half a reference period (3.27 ns at 153 MHz) less the path from the captured sign through the error decode and the filter's adders to its registers, and their setup. The flow has not timed that path yet.

## Decision

The capture flop alone is not enough. At slow it needs about 3 ns of the 3.27 ns half period to reach a mean time between failures of decades, which leaves almost nothing for the filter's path. A failure is not a late sign but a sign that some of the filter's register bits take as positive and others as negative, which corrupts the integrator.

- The logic captures the sign a second time, in a flop on the falling edge one reference period after the first capture, and the filter takes the error from that flop. The first flop then has a whole reference period less one setup (about 6.3 ns) to resolve, and at slow the window 2 × 1 ps × exp((0.57 − 6.3)/0.088 ns) is about 10⁻⁴⁰ s.
- The other eight bits of the word take the same second flop, so the word stays one decision.
- The second flop adds one reference cycle between the TDC decision and the bank. The loop filter's copy in the model and the loop rows (bandwidth, peaking, lock time) must be rerun with it.

The arbiter itself needs no change. Its time constant of 0.21 to 0.22 ns leaves 1.1 × 10⁻⁴ to 6.0 × 10⁻⁴ of the cycles unresolved at the capture edge, and those take the previous sign, which a bang-bang loop tolerates.
