.subckt peak_detector VDD VSS INP INN VOUT VREF

* INPUT COUPLING
XCINP INP GP cap_cmim w=5.1u l=5.1u          $ 40 fF, 7.6 fF on the emitter with the gate in series
XCINN INN GN cap_cmim w=5.1u l=5.1u
XRGP GP TAP VSS rppd w=0.5u l=38u b=0        $ 20 kohm, corner at 0.2 GHz
XRGN GN TAP VSS rppd w=0.5u l=38u b=0
Cw_tap TAP VSS 2f                            $ wire estimate, tap to both gate resistors

* DETECTOR PAIR
XM1 VOUT GP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u  $ 1 um2, matching against emitter load
XM2 VOUT GN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u

* LOAD, R_P AND C_P
XRP1 VOUT P1 VSS rppd w=0.5u l=30u b=0       $ 2 x 15.6 kohm
XRP2 P1 VSS VSS rppd w=0.5u l=30u b=0
XCP VOUT VSS cap_cmim w=16u l=16u            $ 0.39 pF, 18 ns with R_P and the comparator input

* REPLICA
* The replica is ten of the detector's 1 um fingers, diode-connected. Its string
* divides the bias node, so VREF is a ratio of like resistors times the bias
* node voltage and follows the detector over corners.
XM3 BIAS BIAS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10 ad=1.7p as=2.04p pd=3.4u ps=4.4u  $ 2.5 x pair, 15 uA
XRT BIAS VREF VSS rppd w=0.5u l=55.9u b=0    $ trip point, 14.1 of 70 um to VSS
XRR VREF VSS VSS rppd w=0.5u l=14.1u b=0
XCR VREF VSS cap_cmim w=16u l=16u            $ same filter as VOUT, so supply steps reach both alike

* GATE OFFSET
* The pair gates sit 8 % of the replica source-gate voltage above the bias
* node. The pair then idles below the replica current density and rectifies
* harder, and the offset falls with temperature to hold the trip over corners.
XR1 VDD TAP VSS rppd w=0.5u l=176u b=0       $ 92 kohm
XR2 TAP BIAS VSS rppd w=0.5u l=16u b=0       $ 8.5 kohm
.ends peak_detector
