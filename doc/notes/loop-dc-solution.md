# Whole-loop deck had no DC solution

## What was seen

The first whole-loop deck with every block on transistors stopped before its transient: dynamic and true gmin stepping failed, then source stepping failed. With the logic replaced by constant sources at the same codes, the same deck solved at once. An earlier attempt had also converged to a state with VREF at 50 mV and both rails near 75 mV.

## Cause

Two things together. The logic's outputs are unknown until its first clock edge, and the output bridges put unknown bits at mid-rail, so every kit inverter that drives a bank or the DAC sat in its crowbar region. The series MIM nodes of the bank cells and the bridge nodes have no DC path of their own, which left the Jacobian close to singular while the solver stepped.

## Fix

- Unknown logic outputs map to 0 V (`out_undef=0` in `benches/ctrl.inc`), so the drivers sit at a rail.
- The loop decks set `.option rshunt=1e9`, which gives every node a 1 Gohm path to ground. The DC solution then converges in dynamic gmin stepping to VREF 0.599 V and both rails at 0.90 to 0.91 V, with no node hint needed.
