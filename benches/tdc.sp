Tidra TDC testbench: vernier thresholds, lock point and its supply sensitivity, Q timing, power
.include spice/tdc.sp

* SUPPLIES
* The TDC has its own copies of the clock rail and the logic supply so that
* its power can be read apart from the drivers and the loads.
Vclk vclk 0 0.9
Vclk_tdc vclk_tdc 0 0.9
Vlogic vddl 0 {vdd}
Vlogic_tdc vddl_tdc 0 {vdd}

* REFERENCE PATH
Vref ref_source 0 pulse(0 1.2 0.3n 100p 100p 3.233n 6.667n)
Rref ref_source ref_pad 50
Xbuffer vclk 0 ref_pad start ref_buffer
Xlogic_clock logic_clock start vddl 0 sg13g2_buf_1

* DIVIDER STAND-IN
* Kit inverters on the clock rail take the place of the retime output stage.
* The PWL is rewritten by the control section for every offset.
Vdiv div_source 0 pwl(0 0 0.3n 0 0.4n 0.9 20n 0.9)
Rdiv div_source div_in 50
Xdiv1 div_b div_in vclk 0 sg13g2_inv_1
Xdiv2 stop div_b vclk 0 sg13g2_inv_2

* TDC AND LOGIC INPUTS
Xtdc vclk_tdc 0 vddl_tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc
Xload0 load0 q0 vddl 0 sg13g2_inv_1
Xload1 load1 q1 vddl 0 sg13g2_inv_1
Xload2 load2 q2 vddl 0 sg13g2_inv_1
Xload3 load3 q3 vddl 0 sg13g2_inv_1
Xload4 load4 q4 vddl 0 sg13g2_inv_1
Xload5 load5 q5 vddl 0 sg13g2_inv_1
Xload6 load6 q6 vddl 0 sg13g2_inv_1
Xload7 load7 q7 vddl 0 sg13g2_inv_1
Xload8 load8 q8 vddl 0 sg13g2_inv_1

.control
* Offsets x are the START lead (STOP minus START) at the sources. Every run
* simulates one rising edge pair and samples Q 1.6 ns after it, well ahead
* of the capture at 3.3 ns. The first run finds the skew of the two drivers,
* so the brackets span +-75 ps at the TDC pins. Bit j is above its threshold
* when Q0..Q4 read 1 or Q5..Q8 read 0. The maximum step stays at 20 ps
* because coarser steps let the latch regenerate within one step.
let tedge = 0.3e-9
let lo = vector(9)
let hi = vector(9)
let res = vector(9)*0 + 0.5e-12
let res[0] = 0.25e-12
let qv = vector(9)
let runs = 0
let skew = 0
let bad = 0
let xlow = 0
let xhigh = 0

* THRESHOLD SEARCH
let it = 0
let busy = 1
while busy gt 0
  if it = 0
    let x = 0
  end
  if it = 1
    let x = xlow
  end
  if it = 2
    let x = xhigh
  end
  if it gt 2
      let wmax = 0
      let j = 0
      while j lt 9
        set js = "$&j"
        if (hi[$js] - lo[$js])/res[$js] gt wmax
          let wmax = (hi[$js] - lo[$js])/res[$js]
          let x = (hi[$js] + lo[$js])/2
        end
        let j = j + 1
      end
      if wmax lt 1
        let busy = 0
      end
  end
  if busy gt 0
    let t1 = tedge + x
    let t2 = t1 + 100e-12
    set t1s = "$&t1"
    set t2s = "$&t2"
    alter @vdiv[pwl] = [ 0 0 $t1s 0 $t2s 0.9 20e-9 0.9 ]
    tran 20p 2.1n
    meas tran tstart when v(start)=0.45 rise=1
    meas tran tstop when v(stop)=0.45 rise=1
    meas tran r0 find v(q0) at=2.05n
    meas tran r1 find v(q1) at=2.05n
    meas tran r2 find v(q2) at=2.05n
    meas tran r3 find v(q3) at=2.05n
    meas tran r4 find v(q4) at=2.05n
    meas tran r5 find v(q5) at=2.05n
    meas tran r6 find v(q6) at=2.05n
    meas tran r7 find v(q7) at=2.05n
    meas tran r8 find v(q8) at=2.05n
    let sk = tstop - tstart - x
    set sks = "$&sk"
    set q0s = "$&r0"
    set q1s = "$&r1"
    set q2s = "$&r2"
    set q3s = "$&r3"
    set q4s = "$&r4"
    set q5s = "$&r5"
    set q6s = "$&r6"
    set q7s = "$&r7"
    set q8s = "$&r8"
    destroy all
    let skew = $sks
    if it = 0
      let xlow = -skew - 75e-12
      let xhigh = -skew + 75e-12
      let lo = vector(9)*0 + xlow
      let hi = vector(9)*0 + xhigh
    end
    let qv[0] = $q0s
    let qv[1] = $q1s
    let qv[2] = $q2s
    let qv[3] = $q3s
    let qv[4] = $q4s
    let qv[5] = $q5s
    let qv[6] = $q6s
    let qv[7] = $q7s
    let qv[8] = $q8s
    let j = 0
    while j lt 9
      set js = "$&j"
      let above = qv[$js] gt 0.6
      if j gt 4
        let above = qv[$js] lt 0.6
      end
      if it = 1
        if above
          let bad = bad + 1
        end
      end
      if it = 2
        if above = 0
          let bad = bad + 1
        end
      end
      if above
        if x lt hi[$js]
          let hi[$js] = x
        end
      else
        if x gt lo[$js]
          let lo[$js] = x
        end
      end
      let j = j + 1
    end
    let runs = runs + 1
  end
  let it = it + 1
end
let thr = (lo + hi)/2 + skew

* FIGURES
* Thresholds are START leads at the pins (0.45 V crossings). The lock offset
* is START minus STOP at the Q0 flip.
let steps = vector(8)
let steps[0] = thr[7] - thr[8]
let steps[1] = thr[6] - thr[7]
let steps[2] = thr[5] - thr[6]
let steps[3] = thr[0] - thr[5]
let steps[4] = thr[1] - thr[0]
let steps[5] = thr[2] - thr[1]
let steps[6] = thr[3] - thr[2]
let steps[7] = thr[4] - thr[3]
let step_ps = vecmax(steps)*1e12
let step_min_ps = vecmin(steps)*1e12
let lsb_ps = (thr[4] - thr[8])/8*1e12
let lock_offset_ps = -thr[0]*1e12
let lock_source = (lo[0] + hi[0])/2
echo "threshold_search_runs = $&runs"
echo "thresholds_out_of_range = $&bad"
echo "step_ps = $&step_ps"
echo "step_min_ps = $&step_min_ps"
echo "lsb_ps = $&lsb_ps"
let v = thr[1]*1e12
echo "threshold_1_ps = $&v"
let v = thr[2]*1e12
echo "threshold_2_ps = $&v"
let v = thr[3]*1e12
echo "threshold_3_ps = $&v"
let v = thr[4]*1e12
echo "threshold_4_ps = $&v"
let v = thr[5]*1e12
echo "threshold_m1_ps = $&v"
let v = thr[6]*1e12
echo "threshold_m2_ps = $&v"
let v = thr[7]*1e12
echo "threshold_m3_ps = $&v"
let v = thr[8]*1e12
echo "threshold_m4_ps = $&v"
echo "lock_offset_ps = $&lock_offset_ps"

* LOCK POINT AGAINST VCLK
* Q0 alone is bisected at VCLK +-40 mV, with both the TDC and its drivers on
* the moved rail. The pin-referred shift is the arbiter's own sensitivity,
* the source-referred shift adds the reference buffer and the stand-in.
let rail = vector(2)
let rail[0] = 0.86
let rail[1] = 0.94
let lock_pin = vector(2)
let lock_src = vector(2)
let k = 0
while k lt 2
  set ks = "$&k"
  let vk = rail[$ks]
  set vks = "$&vk"
  alter vclk = $vks
  alter vclk_tdc = $vks
  let half = vk/2
  set halfs = "$&half"
  let a = lock_source - 12e-12
  let b = lock_source + 12e-12
  while b - a gt 0.2e-12
    let x = (a + b)/2
    let t1 = tedge + x
    let t2 = t1 + 100e-12
    set t1s = "$&t1"
    set t2s = "$&t2"
    alter @vdiv[pwl] = [ 0 0 $t1s 0 $t2s $vks 20e-9 $vks ]
    tran 20p 2.1n
    meas tran tstart when v(start)=$halfs rise=1
    meas tran tstop when v(stop)=$halfs rise=1
    meas tran r0 find v(q0) at=2.05n
    let sk = tstop - tstart - x
    set sks = "$&sk"
    set q0s = "$&r0"
    destroy all
    let skew = $sks
    let runs = runs + 1
    if $q0s gt 0.6
      let b = x
    else
      let a = x
    end
  end
  let lock_src[$ks] = (a + b)/2
  let lock_pin[$ks] = (a + b)/2 + skew
  let k = k + 1
end
alter vclk = 0.9
alter vclk_tdc = 0.9
let lock_supply_ps_per_mv = (lock_pin[1] - lock_pin[0])*1e12/80
let lock_path_supply_ps_per_mv = (lock_src[1] - lock_src[0])*1e12/80
echo "lock_supply_ps_per_mv = $&lock_supply_ps_per_mv"
echo "lock_path_supply_ps_per_mv = $&lock_path_supply_ps_per_mv"

* Q TIMING AND POWER
* Three cycles: START ahead of every threshold, then behind every one, then
* at the lock point, so every Q toggles into cycle 2 and is read at its end.
let tper = 6.667e-9
let xa = hi[4] + 10e-12
let xb = lo[8] - 10e-12
let ta = tedge + xa
let tb = tedge + tper + xb
let tc = tedge + 2*tper + lock_source
set pa = "$&ta"
let u = ta + 100e-12
set pb = "$&u"
let u = ta + 3.333e-9
set pc = "$&u"
let u = ta + 3.433e-9
set pd = "$&u"
set pe = "$&tb"
let u = tb + 100e-12
set pf = "$&u"
let u = tb + 3.333e-9
set pg = "$&u"
let u = tb + 3.433e-9
set ph = "$&u"
set pi = "$&tc"
let u = tc + 100e-12
set pj = "$&u"
alter @vdiv[pwl] = [ 0 0 $pa 0 $pb 0.9 $pc 0.9 $pd 0 $pe 0 $pf 0.9 $pg 0.9 $ph 0 $pi 0 $pj 0.9 30e-9 0.9 ]
let c2 = tedge + tper
let c3 = tedge + 2*tper
set c2s = "$&c2"
set c3s = "$&c3"
tran 20p 13.8n
meas tran ref_in when v(ref_pad)=0.6 rise=1
meas tran ref_out when v(start)=0.45 rise=1
meas tran e_start when v(start)=0.45 rise=2
meas tran e_stop when v(stop)=0.45 rise=2
meas tran e_capture when v(start)=0.45 fall=2
meas tran d0 when v(q0)=0.6 fall=1 from=$c2s
meas tran d1 when v(q1)=0.6 fall=1 from=$c2s
meas tran d4 when v(q4)=0.6 fall=1 from=$c2s
meas tran d5 when v(q5)=0.6 rise=1 from=$c2s
meas tran d8 when v(q8)=0.6 rise=1 from=$c2s
meas tran hold0 find v(q0) at=$c3s
meas tran hold4 find v(q4) at=$c3s
meas tran hold5 find v(q5) at=$c3s
meas tran hold8 find v(q8) at=$c3s
meas tran iclk avg i(vclk_tdc) from=$c2s to=$c3s
meas tran ilogic avg i(vlogic_tdc) from=$c2s to=$c3s
meas tran vlogic_avg avg v(vddl_tdc) from=$c2s to=$c3s
let ref_delay_ps = (ref_out - ref_in)*1e12
let edge = e_start
if e_stop gt e_start
  let edge = e_stop
end
let qlast = d0
if d1 gt qlast
  let qlast = d1
end
if d4 gt qlast
  let qlast = d4
end
if d5 gt qlast
  let qlast = d5
end
if d8 gt qlast
  let qlast = d8
end
let q_valid_ps = (qlast - edge)*1e12
let q_capture_margin_ps = (e_capture - qlast)*1e12
let q_hold_ok = (hold0 lt 0.1) * (hold4 lt 0.1) * (hold5 gt 1.1) * (hold8 gt 1.1)
let tdc_clk_ua = -iclk*1e6
let tdc_logic_ua = -ilogic*1e6
let tdc_power_mw = (-iclk*0.9 - ilogic*vlogic_avg)*1e3
echo "ref_delay_ps = $&ref_delay_ps"
echo "q_valid_ps = $&q_valid_ps"
echo "q_capture_margin_ps = $&q_capture_margin_ps"
echo "q_hold_ok = $&q_hold_ok"
echo "tdc_vclk_current_ua = $&tdc_clk_ua"
echo "tdc_vddl_current_ua = $&tdc_logic_ua"
echo "tdc_power_mw = $&tdc_power_mw"
echo "simulation_runs = $&runs"
.endc
.end
