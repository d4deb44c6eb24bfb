# Release path and START replica in band search

Band search compares 32 M DCO cycles with M reference periods. It releases the divider from reset, and the sign arbiter compares a later DIV edge with a REF edge. Any delay between the releasing REF edge and the first DIV edge that is not a whole number of divider periods shows up in the count as a frequency error. We take out the part of that delay that is exact in logic and match the rest with a replica on START.

## Where the release latency comes from

Internal nodes of the `paths` deck at typ, with the reset released at four DCO phases, gave the sequence below (schematic):

- The first CML stage toggles on the first DCO edge after the reset falls, and the first 600 MHz edge follows three DCO cycles later.
- The TSPC output rises on that 600 MHz edge, and the retime flop passes it on the next one, eight DCO cycles later.
- The first DIV edge therefore follows the first DCO edge after the release by 11 whole cycles, plus the CML, cml2cmos and retime delays (about 0.83 ns at typ). The DCO phase at the release adds 0 to 1 cycle, half a cycle on average.
- The logic adds its own release path (REFCK buffer, clock inverter, flop, two inverters to DIVRST), 0.35 to 0.68 ns.

In all, the first DIV edge comes 3.4 to 3.9 ns after the releasing REF edge, 14 to 16 DCO cycles. Released on a rising edge, every count ended with its DIV edge near half a reference period from START, where the arbiter wraps.

## Falling-edge release

While SEARCH is high, `tidra_ctrl` passes the divider reset through a flop on the falling reference edge. The DIV edges then move by exactly half a reference period, and the count spans 32 M - 16 DCO cycles against M - 1/2 periods. Outside search the release stays on the rising edge. The late flop holds the reset when SEARCH changes, so the select does not glitch.

What is left is the circuit delay less 5 DCO cycles (1.04 ns at 4.8 GHz). The `release` deck reads it from the falling REFB edge through the kit cells of the logic path, at four DCO phases a quarter cycle apart (schematic, 4.8 GHz, 150 MHz reference):

| Figure | Fast | Typ | Slow |
|---|---|---|---|
| Logic path, REFB to DIVRST (ps) | 350 | 477 | 675 |
| Mean latency, REFB to first DIV (ns) | 3.358 | 3.576 | 3.907 |
| Latency less 16 DCO cycles (ps) | 25 | 243 | 573 |

## The replica

`start_replica` sits between REFB and the TDC START pin. During search, REFB passes a copy of the logic's release path (the same buffer as REFCK, then two kit delay gates on the logic supply) before an AND-OR-INVERT select and the output stage that the retime flop also uses. In tracking it passes the select and the output stage only.

| Port | Function |
|---|---|
| VDD | Clock rail |
| VSS | Ground |
| VDDL | Logic supply, for the copy of the release path |
| IN | Buffered reference (REFB) |
| SEARCH | From the logic through a kit inverter, high during band search |
| OUT | TDC START |

The remainder to match holds the 5 DCO cycles, which do not move with the process, so its spread over the corners is about 1.55 times that of the logic path. No chain of delay cells follows that, and the replica is sized to centre the residual:

| Figure | Fast | Typ | Slow |
|---|---|---|---|
| Replica, search less tracking (ps) | 190 | 275 | 407 |
| Residual, latency less 16 cycles less replica (ps) | -165 | -32 | +166 |
| OUT after REFB in tracking (ps) | 190 | 234 | 286 |

A residual of 165 ps reads as 7.5 fine LSB in a count of 64 and 3.8 LSB in a count of 128. The cocotb range cases place the target 6 LSB inside an end, so the end checks of `band_search` now count 128 (see "Band search by frequency count"). With replica delays set directly in the fast and slow parameter files, the end checks at 64 failed `range_bottom_inside` at fast from about -150 ps of residual and `range_top_inside` at slow from about +160 ps.

## What failed on the way

- The first release deck cleared its flop at the start, so its Q output released the divider in the DC solution. With the sine clock balanced at t = 0 the CML latches had no defined state, and the operating point failed at typ and slow in `signoff sim signoff/tidra.toml model`. The flop is still cleared, but the reset now comes from its inverted output, so the divider is held in the DC solution and the data input rises before the release edge. The model bench then ran at typ and slow, and at every corner in the `.ci/run` of 9b6d649.

## In the top level

`spice/tidra.sp` places `start_replica` between REFB and the TDC's START pin. SEARCH comes from the logic through a kit inverter on the logic supply, and VDDL is the logic supply. The whole-loop decks connect the logic's SEARCH output to the new port of `tidra`.

In tracking, START now comes about 234 ps after REFB at typ, so the lock point moves by that much against REF. The whole-loop benches read the phase error at the TDC pins (START and DIV) and place the reference edges from the delay of the reference source to START, which the pre-run measures at its last three edges (about 380 ps at typ, schematic). The divider's load on the clock rail moves that delay by about 3 ps between the edges before and after the release.

## Open points

- The `loop` and `loop_full` benches of `signoff/tidra.toml` do not list `start_replica` among their cells, so their netlist lacks the subcircuit and both benches stop at the first deck. The runs in the loop notes were made with a copy of the configuration that adds it to both lists and differs in nothing else.
- The TDC bench drives START from `ref_buffer` alone, so its thresholds do not include the select gate.
- The release deck adds about 75 CPU-s a corner to the model bench.
