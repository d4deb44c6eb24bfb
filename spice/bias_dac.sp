.subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB HOLD
.param w_n=8u l_n=4u  ; one 10 uA finger, long for output resistance
.param w_p=24u l_p=0.5u l_c=0.13u  ; mirror finger, wide for headroom at code 15

* REFERENCE DIODE, 10 UA A UNIT
XMD IB IB VSS VSS sg13_lv_nmos w={5*w_n} l={l_n} ng=5  ; 50 uA from the bias block
+ as={w_n*(0.34u+2*0.38u)} ad={w_n*(0.34u+2*0.38u)}
+ ps={2*(3*w_n+0.34u+2*0.38u)} pd={2*(3*w_n+0.34u+2*0.38u)}

* SINK GATE FILTER
* The sink gates draw no current, so an 80 kHz RC here takes out the noise of
* the reference diode and of the bias block without slowing a code step.
XRG IB IBF VSS rhigh w=0.5u l=36u b=0  ; 100 kohm
XCG IBF VSS cap_cmim w=115u l=115u  ; 20 pF

* FIXED AND BINARY SINKS
XMF0 PG IBF VSS VSS sg13_lv_nmos w={5*w_n} l={l_n} ng=5  ; 50 uA floor at code 0
+ as={w_n*(0.34u+2*0.38u)} ad={w_n*(0.34u+2*0.38u)}
+ ps={2*(3*w_n+0.34u+2*0.38u)} pd={2*(3*w_n+0.34u+2*0.38u)}
XM0 S0 IBF VSS VSS sg13_lv_nmos w={1*w_n} l={l_n} ng=1  ; 10 uA
+ as={w_n*0.34u} ad={w_n*0.34u} ps={2*(w_n+0.34u)} pd={2*(w_n+0.34u)}
XM1 S1 IBF VSS VSS sg13_lv_nmos w={2*w_n} l={l_n} ng=2  ; 20 uA
+ as={w_n*2*0.34u} ad={w_n*0.38u} ps={2*(2*w_n+2*0.34u)} pd={2*(w_n+0.38u)}
XM2 S2 IBF VSS VSS sg13_lv_nmos w={4*w_n} l={l_n} ng=4  ; 40 uA
+ as={w_n*(2*0.34u+0.38u)} ad={w_n*2*0.38u}
+ ps={2*(3*w_n+2*0.34u+0.38u)} pd={4*(w_n+0.38u)}
XM3 S3 IBF VSS VSS sg13_lv_nmos w={8*w_n} l={l_n} ng=8  ; 80 uA
+ as={w_n*(2*0.34u+3*0.38u)} ad={w_n*4*0.38u}
+ ps={2*(5*w_n+2*0.34u+3*0.38u)} pd={8*(w_n+0.38u)}
XS0 PG CODE0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; scaled with its sink
XS1 PG CODE1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; scaled with its sink
XS2 PG CODE2 S2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; scaled with its sink
XS3 PG CODE3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; scaled with its sink

* CASCODED PMOS MIRROR, GAIN 2
* The cascode gate sits one XMPB source-gate voltage below VDD and follows it, so
* the mirror devices keep their source-drain voltage as the supply moves. The
* small bias diode is noisy, and its noise reaches VB through the cascodes, so
* the gate line is filtered to VDD.
XMPI PD PG VDD VDD sg13_lv_pmos w={6*w_p} l={l_p} ng=6  ; 50 to 200 uA
+ as={w_p*3*0.34u} ad={w_p*3*0.38u} ps={2*(3*w_p+3*0.34u)} pd={2*(3*w_p+3*0.38u)}
XMCI PG PC PD VDD sg13_lv_pmos w={6*w_p} l={l_c} ng=6  ; short cascode, low saturation voltage
+ as={w_p*3*0.34u} ad={w_p*3*0.38u} ps={2*(3*w_p+3*0.34u)} pd={2*(3*w_p+3*0.38u)}
XMPO PO PG VDD VDD sg13_lv_pmos w={12*w_p} l={l_p} ng=12  ; twice the input
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMCO VR PC PO VDD sg13_lv_pmos w={12*w_p} l={l_c} ng=12  ; XMCI density
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMPB PCB PCB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1  ; dense, so XMPI and XMPO keep some headroom
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB PCB IBF VSS VSS sg13_lv_nmos w={w_n} l={l_n} ng=1  ; 10 uA
+ as={w_n*0.34u} ad={w_n*0.34u} ps={2*(w_n+0.34u)} pd={2*(w_n+0.34u)}
XRC PCB PC VSS rhigh w=0.5u l=72u b=0  ; 200 kohm
XCC PC VDD cap_cmim w=81.6u l=81.6u  ; 10 pF, 80 kHz

* REPLICA, ONE EIGHTH OF A CORE DEVICE
* The base resistor drops what the core base current drops across the filter and
* base resistors, so the mirror holds its ratio as beta moves.
XQR VR QB QE VSS npn13G2 Nx=1  ; core pair is Nx = 8
XRX VR QB VSS rppd w=0.5u l=24u  ; 12.4 kohm, 8 x 550 ohm plus 16 x XRF
XCX VR QB cap_cmim w=163u l=163u  ; 40 pF, shunts the XRX noise above 320 kHz
XRE QE VSS VSS rppd w=3u l=7.7u  ; eight core de-Q resistors and L2 halves

* HOLD CAPACITOR TRACKING
* A second output and replica keep the hold capacitor at VB while the code ramps.
* A capacitor left behind at an old level would pull VB by the whole ramp when
* HOLD rises and take microseconds to recover.
XMPT PT PG VDD VDD sg13_lv_pmos w={12*w_p} l={l_p} ng=12  ; copy of XMPO
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMCT VT PC PT VDD sg13_lv_pmos w={12*w_p} l={l_c} ng=12  ; copy of XMCO
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XQT VT TB TE VSS npn13G2 Nx=1  ; copy of XQR
XRTX VT TB VSS rppd w=0.5u l=8.5u  ; 4.4 kohm, base resistors only, so VT sits at VB
XRTE TE VSS VSS rppd w=3u l=7.7u  ; copy of XRE

* BASE FILTER
* Wide (about 10 MHz) while HOLD is low, so each calibration step settles. With
* HOLD high the hold capacitor joins VB and the corner falls to about 0.7 MHz.
* The series resistance is the same in both states, so VB keeps its level.
XRF VR VB VSS rppd w=2u l=3.86u  ; 500 ohm, low for noise and base-current drop
XCF VB VSS cap_cmim w=81.6u l=81.6u  ; 10 pF, wide corner
XCH H VSS cap_cmim w=316u l=316u  ; 150 pF, narrow corner
XST VT HOLD H VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u  ; tracks while HOLD is low, 120 ns with XCH
XSH H HB VB VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u  ; joins VB while HOLD is high, well under XRF
XIHN HB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; HOLD inverter, static
XIHP HB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; HOLD inverter, static
.ends bias_dac
