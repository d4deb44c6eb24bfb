.subckt start_replica VDD VSS VDDL IN SEARCH OUT
* IN is the buffered reference on the clock rail. During search it reaches OUT
* through a copy of the logic's release path, and in tracking it goes straight
* to the output stage.

* RELEASE PATH COPY
* The divider reset leaves the logic through the clock buffer, a flop and two
* inverters on the logic supply, so the copy uses kit cells on that supply. The
* two delay gates stand for the flop and the inverters. With the half period
* taken out in logic the delay to match is 25 to 575 ps from fast to slow, and
* these cells give 190 to 410 ps, which centres the residual.
Xclock copy1 IN VDDL VSS sg13g2_buf_1  $ the same cell and input levels as the logic clock buffer
Xdelay1 copy2 copy1 VDDL VSS sg13g2_dlygate4sd2_1
Xdelay2 copy copy2 VDDL VSS sg13g2_dlygate4sd1_1

* SELECT
XMsn searchb SEARCH VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u $ kit inv_1 sizes
XMsp searchb SEARCH VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u

* AND-OR-INVERT, BOTH BRANCHES EQUAL
* Devices are twice the kit inv_1 widths because two stand in series and the
* gate drives the output stage from a 0.9 V rail.
XMpa top IN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.381p as=0.762p pd=2.92u ps=5.84u
XMpb top searchb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.381p as=0.762p pd=2.92u ps=5.84u
XMpc mid copy top VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.381p as=0.762p pd=2.92u ps=5.84u
XMpd mid SEARCH top VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.381p as=0.762p pd=2.92u ps=5.84u
XMna mid IN direct VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.252p as=0.504p pd=2.16u ps=4.32u
XMnb direct searchb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.252p as=0.504p pd=2.16u ps=4.32u
XMnc mid copy delayed VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.252p as=0.504p pd=2.16u ps=4.32u
XMnd delayed SEARCH VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.252p as=0.504p pd=2.16u ps=4.32u

* OUTPUT STAGE
XMno OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ the same stage as the retime output, so START and STOP edges match
XMpo OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* WIRES
Cwcopy copy VSS 2f $ wire estimate
Cwmid mid VSS 2f $ wire estimate
.ends start_replica
