amp_cal: DCO amplitude calibration in two bands with detector, comparator and logic on transistors
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/dco.sp
.include benches/ctrl_amp.inc
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=300p

.param t_release=3n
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
Vcorner CORNER 0 {coil_q}  $ read by the control section to pick the bands

* REFERENCE
* The reference reaches only the clock bridge of the logic, so a sine drives it
* directly. A pulse would add breakpoints at each of its corners, and a kit
* inverter would add devices to every time point. The phase puts the rising
* edges at 0.2 ns plus whole periods, so the logic drives code 15 within the
* first nanosecond, and the reset release falls between two edges.
Vref REFCK 0 sin({vdd/2} {vdd/2} {1/ref_period} 0 0 334.7)

* OSCILLATOR, DAC AND AMPLITUDE SENSING
xdco VDCO 0 CP CN EP EMN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
xdac VDD 0 IBDAC CODE3 CODE2 CODE1 CODE0 VB DACHOLD bias_dac
xpeak VDD 0 EP EMN PEAK PEAKREF peak_detector
xcmp VDD 0 PEAK PEAKREF CMP comparator
Cw_cp CP 0 8f                                $ wire estimate
Cw_cn CN 0 8f                                $ wire estimate
Cw_peak PEAK 0 5f                            $ wire estimate, detector to comparator
Cw_ref PEAKREF 0 5f                          $ wire estimate
Cw_hold DACHOLD 0 5f                         $ wire estimate, logic to DAC

* TANK LOADS
xdiv1 VDD 0 CP CN D1P D1N DIVRST IBDIV cml_div2
Cw_d1p D1P 0 5f                              $ wire estimate, to the second divider stage
Cw_d1n D1N 0 5f                              $ wire estimate
xout VDD 0 CP CN OUTP OUTN IBBUF cml_buffer
Cout_p OUTP 0 150f
Cout_n OUTN 0 150f

* BANK DRIVERS
* The bank lines are static within a calibration, so two kit inverters hold the
* logic levels and each line takes one of them through a resistor that the
* control section alters between the two bands. The logic's own bank outputs
* end in the digital domain.
Vin_high IN_HIGH 0 0
Vin_low IN_LOW 0 {vdd}
xinv_high DRV_HIGH IN_HIGH VDD 0 sg13g2_inv_1
xinv_low DRV_LOW IN_LOW VDD 0 sg13g2_inv_1
Rhc4 DRV_HIGH CON4 1e9
Rlc4 DRV_LOW CON4 10
Rhc3 DRV_HIGH CON3 1e9
Rlc3 DRV_LOW CON3 10
Rhc2 DRV_HIGH CON2 1e9
Rlc2 DRV_LOW CON2 10
Rhc1 DRV_HIGH CON1 1e9
Rlc1 DRV_LOW CON1 10
Rhc0 DRV_HIGH CON0 1e9
Rlc0 DRV_LOW CON0 10
Rht6 DRV_HIGH TON6 10
Rlt6 DRV_LOW TON6 1e9
Rht5 DRV_HIGH TON5 10
Rlt5 DRV_LOW TON5 1e9
Rht4 DRV_HIGH TON4 10
Rlt4 DRV_LOW TON4 1e9
Rht3 DRV_HIGH TON3 10
Rlt3 DRV_LOW TON3 1e9
Rht2 DRV_HIGH TON2 1e9
Rlt2 DRV_LOW TON2 10
Rht1 DRV_HIGH TON1 1e9
Rlt1 DRV_LOW TON1 10
Rht0 DRV_HIGH TON0 1e9
Rlt0 DRV_LOW TON0 10
Rhb3 DRV_HIGH BON3 1e9
Rlb3 DRV_LOW BON3 10
Rhb2 DRV_HIGH BON2 1e9
Rlb2 DRV_LOW BON2 10
Rhb1 DRV_HIGH BON1 1e9
Rlb1 DRV_LOW BON1 10
Rhb0 DRV_HIGH BON0 1e9
Rlb0 DRV_LOW BON0 10

* LOGIC AND REGISTER PORT
* The bias preset is code 0, which the DAC takes while RUNCAL is low between the
* two calibrations.
xctrl VDD 0 REFCK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL LOOPEN TRACK
+ PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE AUTO DACHOLD RANGEFAIL ctrl_amp
Vauto AUTO 0 0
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
Vpc3 PC3 0 0
Vpc2 PC2 0 0
Vpc1 PC1 0 0
Vpc0 PC0 0 0
Vpf6 PF6 0 0
Vpf5 PF5 0 0
Vpf4 PF4 0 0
Vpf3 PF3 0 0
Vpf2 PF2 0 0
Vpf1 PF1 0 0
Vpf0 PF0 0 0
Vpb3 PB3 0 0
Vpb2 PB2 0 0
Vpb1 PB1 0 0
Vpb0 PB0 0 0

* START
* The run starts from the DC solution with the tank kicked. A start from uic
* leaves the hold capacitor empty and the DAC bias nodes take longer than the
* reset window to settle. The logic's outputs are low in the DC solution, so the
* DAC code lines are held at code 15 there, which puts VB and the slow nodes of
* the DAC at their full-scale levels. The lines are free from the first time
* point and sit at code 0 until the first clock edge.
.ic v(CP)=0.95 v(CN)=0.85
.ic v(CODE3)={vdd} v(CODE2)={vdd} v(CODE1)={vdd} v(CODE0)={vdd}

.control
set num_threads=1
option method=trap

* STEP CONTROL
* ngspice lowers trtol from 7 to 1 for the whole circuit once XSPICE devices
* are present, and then rejects time points in the start-up below the 8 ps
* maximum step. The analog default is restored, and the maximum step still
* bounds every point. Only the measured vectors are kept, because a run holds
* some 300000 points.
set xtrtol=7
save v(CP) v(CN) v(EP) v(VB) v(VDCO) v(VDD) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(CALDONE) v(DACHOLD) i(Vdco)

* BANDS
* Coarse codes whose middle fine code sits nearest 4.896 GHz (band A) and
* 4.704 GHz (band B) at this corner after calibration. The calibrated code pulls
* the bands 40 to 110 MHz below a straight line through the code-15 range ends
* of dco_tune, so the bands come from f_cal_ghz of earlier runs. The corner is
* known here only by its coil Q.
let q = @vcorner[dc]
let band_a = 23
let band_b = 15
if q lt 10.5
  let band_a = 31
  let band_b = 23
end
if q gt 11.5
  let band_a = 12
  let band_b = 3
end
let bit = 0
while bit lt 5
  let on = (floor(band_a/2^bit) % 2) eq 0
  set b = $&bit
  if on
    alter rhc$b resistance=10
    alter rlc$b resistance=1e9
  end
  let bit = bit + 1
end

* FULL SCALE, BAND A
* In its start-up wait the logic holds code 15 with the wide filter and the
* divider running, which is the operating point of fallback mode. The run pauses
* when the code drops to 0 and reads the full-scale figures over the 10 ns that
* end 1 ns before. VB is taken as settled there when its mean moved by less
* than 0.1 mV from the 10 ns before (vb_fullscale_drift_mv).
stop when time > 20e-9 when v(CODE3) < 0.6
* The stop time is only a bound, which holds both calibrations up to code 15
* (7.0 us at the 32-cycle dwell). Each calibration runs until CALDONE rises, and
* a run that reaches the bound fails on the CALDONE crossing that the readings
* rest on.
tran 2p 8u 0 8p
meas tran t_fs_drop when v(CODE3)=0.6 fall=1 td=20e-9
let t_fs_end = t_fs_drop - 1e-9
let t_fs_start = t_fs_end - 10e-9
let t_fs_early = t_fs_start - 10e-9
let vdiff = v(CP) - v(CN)
let vce = v(CP) - v(EP)
meas tran amp_fullscale_pk_v max vdiff from=$&t_fs_start to=$&t_fs_end
meas tran vce_fullscale_pk_v max vce from=$&t_fs_start to=$&t_fs_end
meas tran i_dco_fullscale avg i(Vdco) from=$&t_fs_start to=$&t_fs_end
meas tran vb_fullscale avg v(VB) from=$&t_fs_start to=$&t_fs_end
meas tran vb_fullscale_early avg v(VB) from=$&t_fs_early to=$&t_fs_start
let vb_fullscale_drift_mv = 1000*(vb_fullscale - vb_fullscale_early)
echo amp_fullscale_pk_v = $&amp_fullscale_pk_v
echo vce_fullscale_pk_v = $&vce_fullscale_pk_v
echo vb_fullscale_drift_mv = $&vb_fullscale_drift_mv

* CALIBRATION, BAND A
* The run pauses when CALDONE rises. DACHOLD rises with it and the hold
* capacitor joins VB, and the figures are read over the 10 ns that end 40 ns
* later. The code has then been held for 32 cycles, and the peak read at 40 ns
* and at 140 ns after HOLD differs by under 0.3 %, so the read needs no more of
* the 0.24 us narrow time constant. The slower settling of the DAC's sink filter
* line after a ramp (several millivolts over microseconds) is not read here.
* vb_rest_mv gives what VB still has to move on the narrow time constant, taken
* from its slope over the last 30 ns as the tail of one exponential.
let t_settle = 40e-9
let t_slope = 30e-9
let t_narrow = 0.24e-6
delete all
stop when v(CALDONE) > 0.6
resume
delete all
meas tran t_done_a when v(CALDONE)=0.6 rise=1
let t_end = t_done_a + t_settle
stop when time > $&t_end
resume
let t_end = time[length(time) - 1]
let t_start = t_end - 10e-9
let vdiff = v(CP) - v(CN)
let vce = v(CP) - v(EP)
let vrail = v(CP) - v(VDCO)
meas tran amp_pk_v max vdiff from=$&t_start to=$&t_end
meas tran vc_over_rail_v max vrail from=$&t_start to=$&t_end
meas tran vce_pk_v max vce from=$&t_start to=$&t_end
meas tran i_dco_cal avg i(Vdco) from=$&t_start to=$&t_end
meas tran t_first when vdiff=0 rise=2 td=$&t_start
meas tran t_last when vdiff=0 rise=42 td=$&t_start
let f_cal_ghz = 40/(t_last - t_first)/1e9
let t_code = t_end - 5e-12
meas tran code_bit3 find v(CODE3) at=$&t_code
meas tran code_bit2 find v(CODE2) at=$&t_code
meas tran code_bit1 find v(CODE1) at=$&t_code
meas tran code_bit0 find v(CODE0) at=$&t_code
let cal_code = 8*(code_bit3 gt 0.6) + 4*(code_bit2 gt 0.6) + 2*(code_bit1 gt 0.6) + (code_bit0 gt 0.6)
meas tran vb_hold find v(VB) at=$&t_done_a
meas tran vb_read find v(VB) at=$&t_code
let vb_settle_mv = 1000*(vb_read - vb_hold)
let t_early = t_code - t_slope
meas tran vb_early find v(VB) at=$&t_early
let vb_rest_mv = 1000*(vb_read - vb_early)/(exp(t_slope/t_narrow) - 1)
let current_saving_pct = 100*(1 - i_dco_cal/i_dco_fullscale)
echo amp_pk_v = $&amp_pk_v
echo vc_over_rail_v = $&vc_over_rail_v
echo vce_pk_v = $&vce_pk_v
echo cal_code = $&cal_code
echo f_cal_ghz = $&f_cal_ghz
echo vb_settle_mv = $&vb_settle_mv
echo vb_rest_mv = $&vb_rest_mv
echo current_saving_pct = $&current_saving_pct

* SECOND BAND
* RUNCAL is dropped for two reference cycles while the banks move to band B.
* The logic then calibrates again from code 0 without the start-up wait.
alter vruncal dc = 0
delete all
let t_pause = t_end + 2*6.667e-9
stop when time > $&t_pause
resume
let bit = 0
while bit lt 5
  let on = (floor(band_b/2^bit) % 2) eq 0
  set b = $&bit
  if on
    alter rhc$b resistance=10
    alter rlc$b resistance=1e9
  else
    alter rhc$b resistance=1e9
    alter rlc$b resistance=10
  end
  let bit = bit + 1
end
let v_high = v(VDD)[0]
set vh = $&v_high
alter vruncal dc = $vh
delete all
let t_armed = t_pause + 20e-9
stop when v(CALDONE) > 0.6 when time > $&t_armed
resume
delete all
meas tran t_done_b when v(CALDONE)=0.6 rise=1 td=$&t_armed
let t_end = t_done_b + t_settle
stop when time > $&t_end
resume

* CALIBRATION, BAND B
let t_end = time[length(time) - 1]
let t_start = t_end - 10e-9
let vdiff = v(CP) - v(CN)
let vce = v(CP) - v(EP)
let vrail = v(CP) - v(VDCO)
meas tran amp_pk_v max vdiff from=$&t_start to=$&t_end
meas tran vc_over_rail_v max vrail from=$&t_start to=$&t_end
meas tran vce_pk_v max vce from=$&t_start to=$&t_end
meas tran t_first when vdiff=0 rise=2 td=$&t_start
meas tran t_last when vdiff=0 rise=42 td=$&t_start
let f_cal_ghz = 40/(t_last - t_first)/1e9
let t_code = t_end - 5e-12
meas tran code_bit3 find v(CODE3) at=$&t_code
meas tran code_bit2 find v(CODE2) at=$&t_code
meas tran code_bit1 find v(CODE1) at=$&t_code
meas tran code_bit0 find v(CODE0) at=$&t_code
let cal_code = 8*(code_bit3 gt 0.6) + 4*(code_bit2 gt 0.6) + 2*(code_bit1 gt 0.6) + (code_bit0 gt 0.6)
meas tran vb_hold find v(VB) at=$&t_done_b
meas tran vb_read find v(VB) at=$&t_code
let vb_settle_mv = 1000*(vb_read - vb_hold)
let t_early = t_code - t_slope
meas tran vb_early find v(VB) at=$&t_early
let vb_rest_mv = 1000*(vb_read - vb_early)/(exp(t_slope/t_narrow) - 1)
echo amp_pk_v = $&amp_pk_v
echo vc_over_rail_v = $&vc_over_rail_v
echo vce_pk_v = $&vce_pk_v
echo cal_code = $&cal_code
echo f_cal_ghz = $&f_cal_ghz
echo vb_settle_mv = $&vb_settle_mv
echo vb_rest_mv = $&vb_rest_mv
rusage totaltime
.endc
.end
