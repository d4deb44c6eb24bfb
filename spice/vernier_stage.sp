.subckt vernier_stage VDD VSS VDDL SLOW_IN FAST_IN SLOW_OUT FAST_OUT Q
* The slow cell carries the arbiter clock load, which slows its rising edge
* and the next slow cell's input edge, and that difference is the LSB. The
* arbiter reports the fast edge first, so Q is taken from its QB output.

* SLOW LINE CELL
XMsn1 slow_mid SLOW_IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMsp1 slow_mid SLOW_IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XMsn2 SLOW_OUT slow_mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMsp2 SLOW_OUT slow_mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ width sets the LSB against the clock load

* FAST LINE CELL
XMfn1 fast_mid FAST_IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMfp1 fast_mid FAST_IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XMfn2 FAST_OUT fast_mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMfp2 FAST_OUT fast_mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* FAST LINE LOAD
* The arbiter clock input also carries the precharge gates of the input pair
* drains. This gate adds the same load to the fast line, which keeps the LSB
* near 12 ps at typ and the slow-corner steps under 20 ps.
XMdummy VDD FAST_OUT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ARBITER
Xarbiter VDD VSS VDDL FAST_OUT SLOW_OUT fast_first Q sense_arbiter
.ends vernier_stage
