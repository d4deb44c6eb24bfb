.subckt cml_div2 VDD VSS CKP CKN OP ON RST IB

* BIAS
* The tails are wide, at about 12 uA/um, because the clock crossing leaves them only 0.11 to 0.2 V at slow.
* That keeps their saturation voltage near 0.2 V instead of 0.3 V.
XMd IB IB VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  ; 50 uA reference diode
XMtm tm IB VSS VSS sg13_lv_nmos w=48u l=0.2u ng=8 ad=8.16p as=10.2p pd=2.72u ps=15.4u  ; master tail, 12 x 50 uA
XMts ts IB VSS VSS sg13_lv_nmos w=48u l=0.2u ng=8 ad=8.16p as=10.2p pd=2.72u ps=15.4u  ; slave tail, 12 x 50 uA

* MASTER LATCH, TRANSPARENT WHILE CKP IS HIGH
* Data and hold pairs are wide so that their common sources stay near 0.4 V. A narrower pair lets the clock
* switch fall into triode, the low clock device then conducts and a latch loses its state in hold.
* The hold pairs are wider still because at slow a stage with 8 um hold pairs can stay in the balanced state
* (both outputs near 0.9 V) after a badly timed reset release, and never divide.
XRm1 VDD MP VSS rppd w=1u l=3.6u b=0  ; about 1 kohm, 0.55 V swing
XRm2 VDD MN VSS rppd w=1u l=3.6u b=0
XMcm1 tpm CKP tm VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XMcm2 hpm CKN tm VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XMdm1 MN ON tpm VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u  ; data is the inverted slave
XMdm2 MP OP tpm VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u
XMhm1 MN MP hpm VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.38p as=3.57p pd=1.36u ps=9.04u
XMhm2 MP MN hpm VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.38p as=3.57p pd=1.36u ps=9.04u

* SLAVE LATCH, TRANSPARENT WHILE CKN IS HIGH
XRs1 VDD OP VSS rppd w=1u l=3.6u b=0
XRs2 VDD ON VSS rppd w=1u l=3.6u b=0
XMcs1 tps CKN ts VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XMcs2 hps CKP ts VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u
XMds1 ON MP tps VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u
XMds2 OP MN tps VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u
XMhs1 ON OP hps VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.38p as=3.57p pd=1.36u ps=9.04u
XMhs2 OP ON hps VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.38p as=3.57p pd=1.36u ps=9.04u

* RESET
* Each reset device takes its latch tail current away from the clock pair, so MP and OP sit at the normal
* CML low level instead of near VSS, and the next stage sees no common-mode step at release.
XMrm MP RST tm VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMrs OP RST ts VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u

* WIRES
Cwm1 MP VSS 2f  ; wire estimate
Cwm2 MN VSS 2f  ; wire estimate

.ends cml_div2
