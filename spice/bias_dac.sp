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
* The cascode gates sit one XMPB source-gate voltage below VDD and follow it, so
* the mirror devices keep their source-drain voltage as the supply moves. XMCI
* and XMCT take the bias diode through an RC to VDD for noise. XMCO takes PCB
* directly, because the supply loop drives it there.
XMPI PD PG VDD VDD sg13_lv_pmos w={6*w_p} l={l_p} ng=6  ; 50 to 200 uA
+ as={w_p*3*0.34u} ad={w_p*3*0.38u} ps={2*(3*w_p+3*0.34u)} pd={2*(3*w_p+3*0.38u)}
XMCI PG PC PD VDD sg13_lv_pmos w={6*w_p} l={l_c} ng=6  ; short cascode, low saturation voltage
+ as={w_p*3*0.34u} ad={w_p*3*0.38u} ps={2*(3*w_p+3*0.34u)} pd={2*(3*w_p+3*0.38u)}
XMPO PO PG VDD VDD sg13_lv_pmos w={12*w_p} l={l_p} ng=12  ; twice the input
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMCO VR PCB PO VDD sg13_lv_pmos w={12*w_p} l={l_c} ng=12  ; XMCI density
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMPB PCB PCB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1  ; dense, so XMPI and XMPO keep some headroom
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB PCB IB VSS VSS sg13_lv_nmos w={w_n} l={l_n} ng=1  ; 10 uA, from IB, as a code step kicks IBF
+ as={w_n*0.34u} ad={w_n*0.34u} ps={2*(w_n+0.34u)} pd={2*(w_n+0.34u)}
XRC PCB PC VSS rhigh w=0.5u l=72u b=0  ; 200 kohm
XCC PC VDD cap_cmim w=81.6u l=81.6u  ; 10 pF, 80 kHz

* REPLICA, ONE EIGHTH OF A CORE DEVICE
* The base resistor drops what the core base current drops across the filter and
* base resistors, so the mirror holds its ratio as beta moves.
XQR VR QB QE VSS npn13G2 Nx=1  ; core pair is Nx = 8
XRX VR QB VSS rppd w=0.5u l=19.73u  ; 10.2 kohm, 8 x 275 ohm plus 16 x XRF
XCX VR QB cap_cmim w=163u l=163u  ; 40 pF, shunts the XRX noise above 320 kHz
XRE QE VSS VSS rppd w=3u l=7.7u  ; eight core de-Q resistors and L2 halves

* HOLD CAPACITOR TRACKING
* A second output and replica keep the hold capacitor at VB while the code ramps.
* A capacitor left behind at an old level would pull VB by the whole ramp when
* HOLD rises and take microseconds to recover. The copy misses the core's base
* current, which the main output also feeds and which grows while the core
* oscillates, so XRTE is trimmed to centre the offset over codes and corners.
XMPT PT PG VDD VDD sg13_lv_pmos w={12*w_p} l={l_p} ng=12  ; copy of XMPO
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XMCT VT PC PT VDD sg13_lv_pmos w={12*w_p} l={l_c} ng=12  ; copy of XMCO
+ as={w_p*6*0.34u} ad={w_p*6*0.38u} ps={2*(6*w_p+6*0.34u)} pd={2*(6*w_p+6*0.38u)}
XQT VT TB TE VSS npn13G2 Nx=1  ; copy of XQR
XRTX VT TB VSS rppd w=0.5u l=4.23u  ; 2.2 kohm, base resistors only, so VT sits at VB
XRTE TE VSS VSS rppd w=3u l=7.3u  ; XRE less 5 %

* BASE FILTER
* Wide (about 10 MHz) while HOLD is low, so each calibration step settles. With
* HOLD high the hold capacitor joins VB and the corner falls to about 0.7 MHz.
* The series resistance is the same in both states, so VB keeps its level.
* XSH closes slowly, its gate falling through 2 Mohm over tens of microseconds,
* so the charge of the remaining offset between H and VB reaches VB as a small
* slow current instead of a step.
XRF VR VB VSS rppd w=2u l=3.86u  ; 500 ohm, low for noise and base-current drop
XCF VB VSS cap_cmim w=81.6u l=81.6u  ; 10 pF, wide corner
XCH H VSS cap_cmim w=316u l=316u  ; 150 pF, narrow corner
XST VT HOLD H VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u  ; tracks while HOLD is low, 120 ns with XCH
XSH H HG VB VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u  ; joins VB while HOLD is high, well under XRF
XRHG HB HG VSS rhigh w=0.5u l=720u b=0  ; 2 Mohm
XCHG HG VSS cap_cmim w=94.2u l=94.2u  ; 13.3 pF
XCHK HB HG cap_cmim w=66.6u l=66.6u  ; 6.7 pF, drops HG to 0.8 V at the edge
XPHG HG HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens XSH at once when HOLD falls
XIHN HB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; HOLD inverter, static
XIHP HB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; HOLD inverter, static

* SUPPLY LOOP
* With HOLD high, the replica current is held against supply ripple from about
* 50 kHz up. The replica emitter (QE) is coupled into a common-emitter stage
* (XQLS) against a matched stage with its base held (XQLR), and the pair XMLA and
* XMLB turns the difference into a current at the bias diode of XMCO. The loop
* sees the ripple as a change of the replica current, so it must not run while
* a code ramps. With HOLD low, XSLI and XSLC short the two stages, so a code
* step reaches both alike. Switches at PCB itself would kick XMCO at the edge.
XQLB LB LBB VSS VSS npn13G2 Nx=1  ; bias diode, about 40 uA
XRLB VDD LB VSS rppd w=0.5u l=18.4u  ; 9.5 kohm
XRLBB LB LBB VSS rhigh w=0.5u l=180u b=0  ; 500 kohm, the same base drop as XQLS and XQLR
XQLS LSC LSB VSS VSS npn13G2 Nx=1
XRLSB LB LSB VSS rhigh w=0.5u l=180u b=0
XCLS QE LSB cap_cmim w=115u l=115u  ; 20 pF, 40 kHz with the base resistance
XRLSC VDD LSC VSS rppd w=0.5u l=18.4u
XQLR LRC LRB VSS VSS npn13G2 Nx=1
XRLRB LB LRB VSS rhigh w=0.5u l=180u b=0
XCLR LRB VSS cap_cmim w=115u l=115u
XRLRC VDD LRC VSS rppd w=0.5u l=18.4u
XSLI LSB SC LRB LSB sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u  ; well on LSB, no body effect
XSLC LSC SC LRC LSC sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XRSC HOLD SC VSS rhigh w=0.5u l=720u b=0  ; 2 Mohm
XCSC SC VSS cap_cmim w=81.6u l=81.6u  ; 10 pF, XSLI and XSLC open over a few us some 8 us after HOLD
XNSC SC HB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; shorts the stages again at once when HOLD falls

* PAIR INPUT COUPLING
* The kit draws each HBT area with 10 % sigma, so the collectors of the two
* stages sit tens of millivolts apart, and their base currents differ as well.
* The pair therefore sees the collectors through XCGA and XCGB, with its gates
* held at LB while HOLD is low and for some 60 us after it rises. The stages
* settle from the HOLD edge and from the last code steps meanwhile (more than ten
* times the 4 us of their base coupling), and the loop then starts at its own DC
* state. XRPZ and XCPZ are of the same rhigh and MIM as the base resistors and
* their coupling capacitors, so the delay moves with them over corners.
XCGA LSC GA cap_cmim w=81.6u l=81.6u  ; 10 pF, 8 kHz with XRGA, under the loop band
XRGA LB GA VSS rhigh w=0.5u l=720u b=0  ; 2 Mohm, carries no current
XCGB LRC GB cap_cmim w=81.6u l=81.6u
XRGB LB GB VSS rhigh w=0.5u l=720u b=0
XSGA GA PZ LB VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=26.8u pd=26.8u  ; about 200 ohm, holds the gates as XSLC lets go
XSGB GB PZ LB VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=26.8u pd=26.8u
XRPZ HOLD PZ VSS rhigh w=0.5u l=720u b=0  ; 2 Mohm
XCPZ PZ VSS cap_cmim w=199u l=199u  ; 60 pF, XSGA and XSGB open about 60 us after HOLD
XNPZ PZ HB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the gates again at once when HOLD falls

* PAIR
XMLA PCB GA LT VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XMLB LM GB LT VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XMLT LT IBF VSS VSS sg13_lv_nmos w={2*w_n} l={l_n} ng=2  ; 20 uA
+ as={w_n*2*0.34u} ad={w_n*0.38u} ps={2*(2*w_n+2*0.34u)} pd={2*(w_n+0.38u)}
XMLM LM LM VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; XMPB size
XMLO PCB LM VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLP PCB VDD cap_cmim w=81.6u l=81.6u  ; 10 pF, dominant pole of the loop
.ends bias_dac
