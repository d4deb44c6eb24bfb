# Whole-loop deck had no DC solution

## What was seen

The first whole-loop deck with every block on transistors stopped before its transient: dynamic and true gmin stepping failed, then source stepping failed. With the logic replaced by constant sources at the same codes, the same deck solved at once. An earlier attempt had also converged to a state with VREF at 50 mV and both rails near 75 mV.

## Cause

Two things together. The logic's outputs are unknown until its first clock edge, and the output bridges put unknown bits at mid-rail, so every kit inverter that drives a bank or the DAC sat in its crowbar region. The series MIM nodes of the bank cells and the bridge nodes have no DC path of their own, which left the Jacobian close to singular while the solver stepped.

## Fix

- Unknown logic outputs map to 0 V (`out_undef=0` in `benches/ctrl.inc`), so the drivers sit at a rail.
- The loop decks set `.option rshunt=1e9`, which gives every node a 1 Gohm path to ground. The DC solution then converges in dynamic gmin stepping to VREF 0.599 V and both rails at 0.90 to 0.91 V, with no node hint needed.

## With the START replica

Once `start_replica` sat between REFB and START, the DC solution of the whole-loop deck failed again at slow in dynamic gmin stepping, true gmin stepping and source stepping, with a NaN in the bias cell's HBT (`signoff sim` of `loop` at slow, pre-run, schematic, with both the earlier and the present bias DAC). The same deck with START driven from REFB converged in dynamic gmin stepping. Holding only START at 0 V with `.ic` did not help.

`benches/loop_full.sp` now gives node hints (`.nodeset`) at the levels the replica takes while the logic's outputs are unknown: SEARCH at the logic supply, START and the copy of the release path at 0 V, and the select node at the clock rail. Dynamic gmin stepping then converges at slow. A hint only starts the solver and holds no node. Whether the hints change the solution at typ was not compared.
