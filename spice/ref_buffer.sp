.subckt ref_buffer VDD VSS IN OUT
* IN swings to 1.2 V above the 0.9 V rail. Thin-oxide gates take it, and the
* input PMOS is simply held off in the high state.

* INPUT INVERTER
XMn1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u $ kit inv_1 sizes
XMp1 mid IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u

* OUTPUT INVERTER
XMn2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ the same stage as the retime output, so START and STOP edges match
XMp2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
.ends ref_buffer
