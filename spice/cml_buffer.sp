.subckt cml_buffer VDD VSS INP INN OUTP OUTN IB

* BIAS
XMd IB IB VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 50 uA reference diode
XMt tail IB VSS VSS sg13_lv_nmos w=60u l=0.2u ng=12 ad=10.2p as=11.9p pd=4.08u ps=14.8u  ; 60 x 50 uA

* INPUT COUPLING
* The gates are AC-coupled and biased at VDD, because at the collectors' 0.9 V common mode the tail would
* keep only about 0.1 V. The capacitors are sized so that the tank still sees about 18 fF a side at 4.9 GHz,
* as it did with a DC-coupled 12 um pair.
XCp INP gp cap_cmim w=5u l=5u
XCn INN gn cap_cmim w=5u l=5u
XRbp VDD gp VSS rppd w=0.5u l=36u b=0  ; about 18 kohm
XRbn VDD gn VSS rppd w=0.5u l=36u b=0
Cwgp gp VSS 2f  ; wire estimate
Cwgn gn VSS 2f  ; wire estimate

* SWITCHING PAIR
XMp OUTN gp tail VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=1.36u ps=10.04u
XMn OUTP gn tail VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=1.36u ps=10.04u

* LOADS
XRp VDD OUTP VSS rppd w=4u l=2.4u b=0  ; about 160 ohm against the 150 fF load
XRn VDD OUTN VSS rppd w=4u l=2.4u b=0
Cwt tail VSS 5f  ; wire estimate

.ends cml_buffer
