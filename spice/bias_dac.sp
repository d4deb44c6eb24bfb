.subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB
.param w_n=2u l_n=1u  ; one 10 uA finger, long for matching
.param w_p=24u l_p=0.5u  ; stays saturated at code 15

* REFERENCE DIODE, 10 uA A UNIT
XMD IB IB VSS VSS sg13_lv_nmos w={5*w_n} l={l_n} ng=5  ; 50 uA from the bias block
+ as={w_n*(0.34u+2*0.38u)} ad={w_n*(0.34u+2*0.38u)}
+ ps={2*(3*w_n+0.34u+2*0.38u)} pd={2*(3*w_n+0.34u+2*0.38u)}

* FIXED AND BINARY SINKS
XMF0 PD IB VSS VSS sg13_lv_nmos w={3*w_n} l={l_n} ng=3  ; 30 uA floor at code 0
+ as={w_n*(0.34u+0.38u)} ad={w_n*(0.34u+0.38u)}
+ ps={2*(2*w_n+0.34u+0.38u)} pd={2*(2*w_n+0.34u+0.38u)}
XM0 S0 IB VSS VSS sg13_lv_nmos w={1*w_n} l={l_n} ng=1  ; 10 uA
+ as={w_n*0.34u} ad={w_n*0.34u} ps={2*(w_n+0.34u)} pd={2*(w_n+0.34u)}
XM1 S1 IB VSS VSS sg13_lv_nmos w={2*w_n} l={l_n} ng=2  ; 20 uA
+ as={w_n*2*0.34u} ad={w_n*0.38u} ps={2*(2*w_n+2*0.34u)} pd={2*(w_n+0.38u)}
XM2 S2 IB VSS VSS sg13_lv_nmos w={4*w_n} l={l_n} ng=4  ; 40 uA
+ as={w_n*(2*0.34u+0.38u)} ad={w_n*2*0.38u}
+ ps={2*(3*w_n+2*0.34u+0.38u)} pd={4*(w_n+0.38u)}
XM3 S3 IB VSS VSS sg13_lv_nmos w={8*w_n} l={l_n} ng=8  ; 80 uA
+ as={w_n*(2*0.34u+3*0.38u)} ad={w_n*4*0.38u}
+ ps={2*(5*w_n+2*0.34u+3*0.38u)} pd={8*(w_n+0.38u)}
XS0 PD CODE0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; scaled with its sink
XS1 PD CODE1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; scaled with its sink
XS2 PD CODE2 S2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; scaled with its sink
XS3 PD CODE3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; scaled with its sink

* PMOS MIRROR, GAIN 2
XMPD PD PD VDD VDD sg13_lv_pmos w={2*w_p} l={l_p} ng=2  ; takes the sinks, 30 to 180 uA
+ as={w_p*2*0.34u} ad={w_p*0.38u} ps={2*(2*w_p+2*0.34u)} pd={2*(w_p+0.38u)}
XMPO VR PD VDD VDD sg13_lv_pmos w={4*w_p} l={l_p} ng=4  ; twice the diode
+ as={w_p*(2*0.34u+0.38u)} ad={w_p*2*0.38u}
+ ps={2*(3*w_p+2*0.34u+0.38u)} pd={4*(w_p+0.38u)}

* REPLICA, ONE EIGHTH OF A CORE DEVICE
* The base resistor drops what the core base current drops across the filter and
* base resistors, so the mirror holds its ratio as beta moves.
XQR VR QB QE VSS npn13G2 Nx=1  ; core pair is Nx = 8
XRX VR QB VSS rppd w=0.5u l=71.5u  ; 37 kohm
XRE QE VSS VSS rppd w=3u l=7.7u  ; eight core de-Q resistors and L2 halves

* BASE FILTER, 20 NS
XRF VR VB VSS rppd w=1u l=7.7u
XCF VB VSS cap_cmim w=81.6u l=81.6u  ; 10 pF against XRF
.ends bias_dac
