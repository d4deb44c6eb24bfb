.subckt comparator VDD VSS INP INN OUT

* TAIL BIAS
XMB PB PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ diode, 10 uA from the resistor
XRB PB VSS VSS rhigh w=0.5u l=10u b=0                                               $ 28 kohm, current set by decision time
XMT TAIL PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ tail, 10 uA

* INPUT PAIR AND MIRROR
* INP drives the mirror output side, so D2 falls when INP is above INN and the
* gain stage below turns the sign back.
XM1 D1 INN TAIL VDD sg13_lv_pmos w=16u l=1u ng=8 ad=2.72p as=3.4p pd=10.72u ps=13.4u  $ 16 um2, 0.55 mV sigma
XM2 D2 INP TAIL VDD sg13_lv_pmos w=16u l=1u ng=8 ad=2.72p as=3.4p pd=10.72u ps=13.4u
XM3 D1 D1 S3 VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u     $ 8 um2
XM4 D2 D1 S4 VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
* The mirror runs in weak inversion like the pair, so 25 mV of degeneration
* is added to keep its threshold mismatch out of the input offset.
XR3 S3 VSS VSS rppd w=0.5u l=9u b=0                                                 $ 5 kohm
XR4 S4 VSS VSS rppd w=0.5u l=9u b=0

* GAIN STAGE
* The stage copies the mirror device and runs half the tail current, so it
* switches where D2 equals D1 and adds no systematic offset.
XM5 X D2 S5 VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
XR5 S5 VSS VSS rppd w=0.5u l=9u b=0
XM6 X PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ half the tail

* OUTPUT INVERTERS
XM7 Y X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8 Y X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 OUT Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10 OUT Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comparator
