# Peak detector trip point over corners and mismatch

## What was seen

The first peak detector biased the pair gates directly from the replica diode and set VREF by a tap on the replica string. At typ it tripped where intended, but the same tap tripped 9 % high at slow and 3 % low at fast in the stand-in sweep (4.8 GHz differential sine on the emitters).

With the DCO files in place, a run of the DCO at bias code 15 showed that the emitters carry 0.28 of the collector swing, not the 0.35 assumed at first. At the lower emitter swing the same detector moved further off at slow.

Mismatch samples at typ (MOS, resistor and MIM mismatch together) then showed a trip spread of about 7 % standard deviation. Runs with only resistor mismatch still gave about 4 %.

## Cause

The emitter swing at the target (about 0.11 V on each gate) is only three or four times the weak-inversion slope, so the pair's average current rises only by a few tens of percent and that rise depends on the inversion level and on temperature. A pure current ratio between pair and replica inherits all of it.

The resistor spread came from the gate-offset divider, which was first drawn in rhigh with a 7 um by 1 um bottom resistor. That resistor has about 2 % mismatch and sets a 45 mV offset, and the pair current follows the offset with the full weak-inversion slope.

## Fix

- The pair gates are biased from a tap that sits 8 % of the replica source-gate voltage above the bias node. The pair idles below the replica current density, and because the source-gate voltage falls with temperature, the offset shrinks when the detector gain rises. The tap ratio and the VREF tap were set against the 0.28 emitter ratio.
- The divider is drawn in rppd (176 um and 16 um, 0.5 um wide), and the detector devices were doubled to 1 um2 with 40 fF coupling capacitors.

The stand-in sweep with the final detector gives trip amplitudes of 0.79 V at typ, 0.73 V at slow and 0.73 V at fast (schematic). In benches/amp_cal.sp at typ the detector output crossed VREF between code 12 (0.77 V) and code 13 (0.83 V), at about 0.79 V. Five mismatch samples at typ gave trip amplitudes between 0.76 and 0.87 V. The remaining spread comes from the detector pair, whose area is held down by the load it may put on the emitters.

The pair, the replica and the offset divider were later resized and the gate offset lowered, as described in the note "Peak detector matching and trip level".
