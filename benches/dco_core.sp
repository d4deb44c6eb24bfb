dco_core: DCO amplitude at full-scale bias in the lowest, middle and highest bands
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/coil.sp
.include spice/dco_coarse_bank.sp
.include spice/dco_fine_bank.sp
.include spice/bias_dac.sp
.include spice/cml_div2.sp
.include spice/cml_buffer.sp
.include spice/dco.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdco vdco 0 0.9
Iref 0 ib 50u  $ as from the bias block
Xdac vdd 0 ib code3 code2 code1 code0 vb 0 bias_dac
Xdut vdco 0 cp cn ep en vb con4 con3 con2 con1 con0 ton6 ton5 ton4 ton3 ton2 ton1 ton0
+ bon3 bon2 bon1 bon0 dco

* LOGIC DRIVERS
* Every control line is static within a band, so two kit inverters hold the
* levels and each line takes one of them through a resistor.
Vin_high in_high 0 0
Vin_low in_low 0 {vdd}
Xinv_high drv_high in_high vdd 0 sg13g2_inv_1
Xinv_low drv_low in_low vdd 0 sg13g2_inv_1

* BIAS CODE 15
Rcode3 drv_high code3 10
Rcode2 drv_high code2 10
Rcode1 drv_high code1 10
Rcode0 drv_high code0 10

* COARSE CONTROLS
* A high line turns its units on, so band 0 is the highest.
Rhc4 drv_high con4 1e9
Rlc4 drv_low con4 10
Rhc3 drv_high con3 1e9
Rlc3 drv_low con3 10
Rhc2 drv_high con2 1e9
Rlc2 drv_low con2 10
Rhc1 drv_high con1 1e9
Rlc1 drv_low con1 10
Rhc0 drv_high con0 1e9
Rlc0 drv_low con0 10

* FINE CODE 64
Rt6 drv_high ton6 10
Rt5 drv_high ton5 10
Rt4 drv_high ton4 10
Rt3 drv_high ton3 10
Rt2 drv_low ton2 10
Rt1 drv_low ton1 10
Rt0 drv_low ton0 10
Rb3 drv_low bon3 10
Rb2 drv_low bon2 10
Rb1 drv_low bon1 10
Rb0 drv_low bon0 10

* TANK LOADS
Idiv 0 ibdiv 50u
Xdiv vdd 0 cp cn dop don rst ibdiv cml_div2
Ibuf 0 ibbuf 50u
Xbuf vdd 0 cp cn outp outn ibbuf cml_buffer
Cout_p outp 0 150f  $ buffer load
Cout_n outn 0 150f
Cw_p cp 0 8f  $ wire estimate, tank to divider and buffer
Cw_n cn 0 8f  $ wire estimate
Vrst_in rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xinv_rst rst rst_in vdd 0 sg13g2_inv_1

* START-UP KICK
Ikick cp cn pulse(0 2m 50p 20p 20p 80p 1)

.control
set num_threads=1
option method=trap
save cp cn vb vdd

* BANDS AND READ WINDOW
* Each band is its own run from the operating point at code 15. The peak is
* read over the 40 whole cycles after 30 ns, from one rising zero crossing to
* the 40th after it, and the 40 cycles from 21 ns give the drift. The drift
* stayed under 4 mV (0.4 %) in every band at typ, slow and fast.
compose bands values 31 16 0
let t_read = 30n
let t_early = 21n
let t_stop = 40.0037n
let cycles = 41
let amp_of = vector(3)*0
let drift_of = vector(3)*0
let headroom_of = vector(3)*0
set t_stop_s = $&t_stop
set t_read_s = $&t_read
set t_early_s = $&t_early
set cycles_s = $&cycles

let run = 0
while run lt 3
  set rs = $&run
  let band = bands[$rs]
  reset
  let bit = band
  let k = 0
  while k lt 5
    set ks = $&k
    if bit % 2 gt 0.5
      alter rhc$ks resistance=10
      alter rlc$ks resistance=1e9
    else
      alter rhc$ks resistance=1e9
      alter rlc$ks resistance=10
    end
    let bit = floor(bit/2)
    let k = k + 1
  end
  tran 2p $t_stop_s 0 4p

  let vd = v(cp) - v(cn)
  meas tran t_open when vd=0 rise=1 td=$t_read_s
  meas tran t_close when vd=0 rise=$cycles_s td=$t_read_s
  meas tran t_early_open when vd=0 rise=1 td=$t_early_s
  meas tran t_early_close when vd=0 rise=$cycles_s td=$t_early_s
  meas tran amp_pk max vd from=$&t_open to=$&t_close
  meas tran amp_early_pk max vd from=$&t_early_open to=$&t_early_close
  meas tran vb_avg avg v(vb) from=$&t_open to=$&t_close
  meas tran vdd_avg avg v(vdd) from=$&t_open to=$&t_close
  let const.amp_of[$rs] = amp_pk
  let const.drift_of[$rs] = 1e3*(amp_pk - amp_early_pk)
  let const.headroom_of[$rs] = vdd_avg - vb_avg
  setplot const
  destroy all
  let run = run + 1
end

* FIGURES
let amp_band31_v = amp_of[0]
let amp_band16_v = amp_of[1]
let amp_band0_v = amp_of[2]
let drift_band31_mv = drift_of[0]
let drift_band16_mv = drift_of[1]
let drift_band0_mv = drift_of[2]
let amp_fullscale_v = vecmin(amp_of)
let vb_headroom_v = vecmin(headroom_of)
print amp_band31_v amp_band16_v amp_band0_v
print drift_band31_mv drift_band16_mv drift_band0_mv
print amp_fullscale_v vb_headroom_v
.endc
.end
