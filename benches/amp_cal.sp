amp_cal: DCO amplitude calibration with detector, comparator and logic on transistors
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/dco.sp
.include benches/ctrl.inc
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=300p

.param t_release=5n
.param ref_period={1/150e6}

* SUPPLIES AND BIAS
* VDCO comes from a 0.9 V source, so that the figures are those of the DCO and
* its detector alone. The whole-loop run puts them on the LDO.
Vdd VDD 0 {vdd}
Vdco VDCO 0 0.9
Iref 0 IBDAC 50u
Idiv 0 IBDIV 50u
Ibuf 0 IBBUF 50u
Vrst RST_N 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})

* REFERENCE
Vref REFSRC 0 pulse(0 {vdd} 1n 100p 100p {ref_period/2 - 100p} {ref_period})
Rref REFSRC REF 50
xrefck REFCK REF VDD 0 sg13g2_inv_1

* OSCILLATOR, DAC AND AMPLITUDE SENSING
xdco VDCO 0 CP CN EP EMN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
xdac VDD 0 IBDAC CODE3 CODE2 CODE1 CODE0 VB bias_dac
xpeak VDD 0 EP EMN PEAK PEAKREF peak_detector
xcmp VDD 0 PEAK PEAKREF CMP comparator
Cw_cp CP 0 8f                                $ wire estimate
Cw_cn CN 0 8f                                $ wire estimate
Cw_peak PEAK 0 5f                            $ wire estimate, detector to comparator
Cw_ref PEAKREF 0 5f                          $ wire estimate

* TANK LOADS
xdiv1 VDD 0 CP CN D1P D1N DIVRST IBDIV cml_div2
Cw_d1p D1P 0 5f                              $ wire estimate, to the second divider stage
Cw_d1n D1N 0 5f                              $ wire estimate
xout VDD 0 CP CN OUTP OUTN IBBUF cml_buffer
Cout_p OUTP 0 150f
Cout_n OUTN 0 150f

* LOGIC AND REGISTER PORT
* Coarse 15 and fine 79 put the loaded DCO near 4.8 GHz at typ.
xctrl VDD 0 REFCK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL LOOPEN TRACK
+ PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1 BON0
+ CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE ctrl
Vq0 Q0 0 0
Vq1 Q1 0 0
Vq2 Q2 0 0
Vq3 Q3 0 0
Vq4 Q4 0 0
Vq5 Q5 0 0
Vq6 Q6 0 0
Vq7 Q7 0 0
Vq8 Q8 0 0
Vmode MODE 0 0
Vruncal RUNCAL 0 {vdd}
Vloopen LOOPEN 0 0
Vtrack TRACK 0 0
Vpc4 PC4 0 0
Vpc3 PC3 0 {vdd}
Vpc2 PC2 0 {vdd}
Vpc1 PC1 0 {vdd}
Vpc0 PC0 0 {vdd}
Vpf6 PF6 0 {vdd}
Vpf5 PF5 0 0
Vpf4 PF4 0 0
Vpf3 PF3 0 {vdd}
Vpf2 PF2 0 {vdd}
Vpf1 PF1 0 {vdd}
Vpf0 PF0 0 {vdd}
Vpb3 PB3 0 0
Vpb2 PB2 0 0
Vpb1 PB1 0 0
Vpb0 PB0 0 0

* TANK KICK
.ic v(CP)=0.95 v(CN)=0.85

.control
set num_threads=1
option method=trap

* CALIBRATION
* The logic holds code 15 for a start-up wait after reset, drops to code 0 for
* 32 reference cycles and then steps every 16. The run stops 25 ns after
* CALDONE, and t_stop only bounds a run whose flag never rises. The frozen code
* has then been applied for a whole step, so the last 20 ns see a settled tank.
let t_stop = 5e-9 + (16 + 32 + 16*16 + 4)/150e6 + 40e-9
stop when v(CALDONE) > 0.6 when time > 100e-9
tran 2p $&t_stop 0 6p uic
delete all
let t_now = time[length(time) - 1]
if t_now < t_stop - 1e-9
  let t_hold = t_now + 25e-9
  stop when time > $&t_hold
  resume
end
let t_end = time[length(time) - 1]
let t_start = t_end - 20e-9
let vdiff = v(CP) - v(CN)
let vce = v(CP) - v(EP)
let vrail = v(CP) - v(VDCO)
meas tran amp_pk_v max vdiff from=$&t_start to=$&t_end
meas tran vc_over_rail_v max vrail from=$&t_start to=$&t_end
meas tran vce_pk_v max vce from=$&t_start to=$&t_end
meas tran i_dco_cal avg i(Vdco) from=$&t_start to=$&t_end
* A find at the very last time point can fall outside the run, so the code is
* read 5 ps earlier.
let t_code = t_end - 5e-12
meas tran code_bit3 find v(CODE3) at=$&t_code
meas tran code_bit2 find v(CODE2) at=$&t_code
meas tran code_bit1 find v(CODE1) at=$&t_code
meas tran code_bit0 find v(CODE0) at=$&t_code
let cal_code = 8*(code_bit3 gt 0.6) + 4*(code_bit2 gt 0.6) + 2*(code_bit1 gt 0.6) + (code_bit0 gt 0.6)

* FULL SCALE, FALLBACK MODE AT CODE 15
* MODE is raised in the same run, because the co-simulated logic cannot be
* started twice in one session. The DAC filter (20 ns) and the tank settle
* within the 120 ns that follow.
let v_high = v(VDD)[0]
set vh = $&v_high
alter vmode dc=$vh
delete all
let t_fs_end = t_end + 120e-9
stop when time > $&t_fs_end
resume
let t_fs_end = time[length(time) - 1]
let t_fs_start = t_fs_end - 20e-9
let vdiff = v(CP) - v(CN)
let vce = v(CP) - v(EP)
meas tran amp_fullscale_pk_v max vdiff from=$&t_fs_start to=$&t_fs_end
meas tran vce_fullscale_pk_v max vce from=$&t_fs_start to=$&t_fs_end
meas tran i_dco_fullscale avg i(Vdco) from=$&t_fs_start to=$&t_fs_end
let current_saving_pct = 100*(1 - i_dco_cal/i_dco_fullscale)

echo amp_pk_v = $&amp_pk_v
echo vc_over_rail_v = $&vc_over_rail_v
echo vce_pk_v = $&vce_pk_v
echo cal_code = $&cal_code
echo amp_fullscale_pk_v = $&amp_fullscale_pk_v
echo vce_fullscale_pk_v = $&vce_fullscale_pk_v
echo current_saving_pct = $&current_saving_pct
.endc
.end
