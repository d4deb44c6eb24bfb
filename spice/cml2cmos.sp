.subckt cml2cmos VDD VSS INP INN OUT IB

* INPUT PAIR
* The gates sit at the CML levels of the 1.2 V supply, above this rail, and only the tail current crosses
* over. The output turns where the two pair currents are equal, at the differential crossing, so the input
* common mode and the 1.2 V supply move the edge little.
XMt tail IB VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  ; 50 uA from the last stage's bias diode
XMa da INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb db INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* MIRRORS
* The loads are 3 um wide to hold the on side's drain, and with it the tail, near 0.3 V. Narrower loads let
* the tail fall further, the CML low level then leaves the off side conducting, and that leakage follows VDD.
XMpa da da VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XMpb db db VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XMpo mid da VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u  ; sources the INP current
XMpn nd db VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u
XMnd nd nd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMno mid nd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sinks the INN current

* OUTPUT DRIVER
XMn1 mid1 mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp1 mid1 mid VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn2 OUT mid1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp2 OUT mid1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u

.ends cml2cmos
