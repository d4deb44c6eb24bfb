# DCO first cut: failures met and what was changed

The oscillator follows the enhanced-swing differential Colpitts topology of "An Enhanced Swing Differential Colpitts CMOS VCO for Low-Voltage Operation" (sections 2.1, 2.11, 2.12 and 3.4), moved to npn13G2. The core pair (Nx = 8 each) has its collectors on L1 (1.56 nH differential, centre tap on VDCO) and its emitters on L2 (1.85 nH differential, centre tap on VSS) through an 84 Ω rppd de-Q resistor on each side. C1 is 1.5 pF from each collector to its emitter, and C2 is 1.75 pF across the emitters, which with L2 resonates near 2.8 GHz. The bases sit on VB through 550 Ω, with 1 pF to VSS on each base. The notes below record the failures that were met while sizing it and the fix taken for each.

## Common-mode oscillation

With C2 split into two capacitors from each emitter to VSS and a coil model whose halves were not coupled, the common-mode and differential tanks were the same. The core then oscillated in common mode at full swing and the differential voltage stayed at zero.

- C2 is now one capacitor across the emitters, as in the thesis, so the common mode has no Colpitts feedback.
- The coil model couples its halves (k = 0.6), so the common-mode inductance is a quarter of the differential one, as in a real centre-tapped spiral.

## Switch plates and their bias

Bias resistors from the switch plates to VSS (rhigh, 20 kΩ) were comparable to the reactance of the plate junction at 4.8 GHz. The off-state Q of a coarse cell fell to 5. With the plates floating instead, gate leakage lifted an on switch's source and drain to its gate and turned it off (a fine unit then gave 0.12 fF instead of 1.1 fF).

- Every cell now has a small pull-down NMOS on one plate, gated with the switch. It grounds both plates through the switch while the cell is on.
- In a continuous coarse sweep the bands after a carry (codes 3 to 4, 7 to 8, 15 to 16) overlapped 8 to 10 % less than the others, while separate runs from the operating point did not show it. Charge injected when several cells turn off stays on floating plates. Each coarse cell now has a PMOS from each collector to its plate, gated with the switch, which holds an off plate at the collector's DC (the switch then sits at Vgs = −0.9 V) and is off while the cell is on.
- A keeper with l = 0.5 µm charged the plates too slowly. The 15 to 16 carry then overlapped 1 % at the typical corner and went negative at the slow corner, because the sweep read the band before the plates had settled. The keeper is now l = 0.13 µm (about 0.2 ns). It costs off-state Q (about 35 against 120), which lowers the tank Q by about 3 % with every cell off.
- Fine plates floated while off, because the emitter DC (about 0.12 V) is too low to turn such a keeper on. They now have keepers from the DCO rail (note "DCO fine bank: off plates and code memory").
- Every cell showed a fixed off-state parasitic that does not scale with its weight (about 0.2 fF differential in a coarse cell and 0.05 fF in a fine cell). Because of it the 16-unit fine cell was 1.7 % larger than 15 binary units plus one. Each cell's MIM is now enlarged by a fixed trim (`c_trim`), which brings the match within 0.2 % in AC.

## Bias DAC headroom

The replica carries eight times the core's emitter DC resistance. With a 115 Ω de-Q resistor, VB reached 1.08 V at code 15 and the PMOS mirror left saturation, so the top codes added almost no current.

- The de-Q resistor is 84 Ω (w = 3 µm, l = 0.7 µm). Start-up margin and the amplitude slope were the same as at 115 Ω.
- The mirror PMOS are 24 µm wide a unit at l = 0.5 µm. VB is 1.02 V at code 15 at the typical corner. At the fast corner (−40 °C, 1.26 V) it is the first place to look for compression.
- The replica's base resistor (37 kΩ) drops what the core base current drops across the filter and base resistors, so the mirror ratio holds as beta moves.

## Frequency pushing by bias and amplitude

A 5 mV step on VB moves the frequency by 2.4 MHz at 4.8 GHz (about 490 MHz/V, about ten fine LSB a millivolt). Most of it goes through the amplitude and the nonlinear junction capacitances. This has two consequences.

- In `dco_tune`, fine steps read in one continuous run with the cells switched between windows did not agree with the mean step of the band (287 kHz against 255 kHz). Fine codes are now read in runs of their own from the operating point with the same timing, so the base-filter settling drops out of the steps. The coarse sweep stays one continuous run, where an error of this size is about 1 % of the overlap.
- The DAC noise and the supply pushing budgets should be rechecked with this sensitivity.

## Bench CPU time

The bench reads 86 windows of 30 cycles at 50 steps a cycle, with the first divider stage and the output buffer as the load. One corner takes about 7.5 min of CPU against a 3 min budget. Sixteen kit drivers for the bank controls would have added about half again, so two kit inverters hold the logic levels and each control line picks one through a resistor that is altered between windows. Reading fewer fine codes, or the coarse bands in separate shorter runs on several workers, were the ways left to shorten it. The bench has since been cut to about 73000 time points a corner (see "DCO tuning testbench").

## Open items

- At the slow corner the bands below about 4.45 GHz (coarse 16 and up with fine 127) stop oscillating at bias code 8, so `dco_tune` cannot read `f_low_ghz` or the lower overlaps there. Bands 0 to 15 read normally and cover 4.45 to 4.94 GHz. The slow corner needs code 13 or more at the lowest band.
- The frequency rises about 2.5 MHz a bias code near the calibrated code, and about 18 MHz from code 8 to code 15. A band found at the full-scale code therefore sits about 70 fine LSB away from where it ends after calibration, which the band-move rule of the fine search must absorb.
- One fine run at the fast corner ended with "Timestep too small" on its last time point, after its window had been read. It did not repeat in a single run of the same code.
