.subckt cml_buffer VDD VSS INP INN OUTP OUTN IB

* BIAS
XMd IB IB VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 50 uA reference diode
XMt tail IB VSS VSS sg13_lv_nmos w=60u l=0.2u ng=12 ad=10.2p as=11.9p pd=4.08u ps=14.8u  ; 60 x 50 uA

* SWITCHING PAIR
XMp OUTN INP tail VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u
XMn OUTP INN tail VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=1.36u ps=8.04u

* LOADS
XRp VDD OUTP VSS rppd w=4u l=2.4u b=0  ; about 160 ohm against the 150 fF load
XRn VDD OUTN VSS rppd w=4u l=2.4u b=0
Cwt tail VSS 5f  ; wire estimate

.ends cml_buffer
