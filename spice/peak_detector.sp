.subckt peak_detector VDD VSS INP INN VOUT VREF

* INPUT COUPLING
XCINP INP GP cap_cmim w=10.2u l=10.2u        $ 160 fF, keeps 0.8 of the emitter swing on the larger gate
XCINN INN GN cap_cmim w=10.2u l=10.2u
XRGP GP TAP VSS rppd w=0.5u l=38u b=0        $ 20 kohm
XRGN GN TAP VSS rppd w=0.5u l=38u b=0
Cw_tap TAP VSS 2f                            $ wire estimate, tap to both gate resistors

* DETECTOR PAIR
* The pair sets most of the trip spread, so each device is 4 um2 (1.1 mV
* threshold sigma). Gate area costs about 30 fF on each emitter.
XM1 VOUT GP VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=1.36u ps=4.04u
XM2 VOUT GN VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=1.36u ps=4.04u

* LOAD, R_P AND C_P
XRP1 VOUT P1 VSS rppd w=1u l=120u b=0        $ 2 x 31.2 kohm
XRP2 P1 VSS VSS rppd w=1u l=120u b=0
XCP VOUT VSS cap_cmim w=8.3u l=8.3u          $ 0.1 pF, 17 ns with R_P, the pair drains and the comparator input

* REPLICA
* The replica is twenty of the pair's 1 um fingers, diode-connected. Its string
* divides the bias node, so VREF is a ratio of like resistors times the bias
* node voltage and follows the detector over corners.
XM3 BIAS BIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=6.8u ps=9.48u  $ 2.5 x pair, 15 uA
XRT BIAS VREF VSS rppd w=1u l=70u b=0        $ trip point, half the bias node
XRR VREF VSS VSS rppd w=1u l=70u b=0
XCR VREF VSS cap_cmim w=16u l=16u

* GATE OFFSET
* The pair gates sit 4.4 % of the replica source-gate voltage above the bias
* node, so the pair idles below the replica current density. The offset falls
* with temperature and holds the trip at slow. A larger offset pulls the trip
* down at fast and hot, where the source-gate voltage is smallest.
XR1 VDD TAP VSS rppd w=0.5u l=176u b=0       $ 92 kohm
XR2 TAP BIAS VSS rppd w=1u l=16u b=0         $ 4.2 kohm
.ends peak_detector
