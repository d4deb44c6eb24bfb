.subckt cml2cmos VDD VSS INP INN OUT

* LEVEL SHIFT
* The CML input sits at 0.65 to 1.2 V, above this 0.9 V rail, so it drives NMOS gates only. The low input
* level is above threshold, so the cross-coupled PMOS must be strong enough to hold the high side against it.
XMna na INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnb nb INN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpa na nb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpb nb na VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT DRIVER
XMno OUT na VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpo OUT na VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u

.ends cml2cmos
