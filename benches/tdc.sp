Tidra TDC testbench: thresholds after either decision, lock point and its supply sensitivity, Q timing, power
.include spice/tdc.sp

* SUPPLIES
* The TDC has its own copies of the clock rail and the logic supply so that
* its power can be read apart from the drivers and the loads.
Vclk vclk 0 0.9
Vclk_tdc vclk_tdc 0 0.9
Vlogic vddl 0 {vdd}
Vlogic_tdc vddl_tdc 0 {vdd}

* START PATH
* The PWL sources of both paths are rewritten by the control section. START
* comes through start_replica in tracking, with SEARCH held low by a kit
* inverter as at the top.
Vref ref_source 0 pwl(0 0 20n 0)
Rref ref_source ref_pad 50
Xbuffer vclk 0 ref_pad refb ref_buffer
Xlogic_clock logic_clock refb vddl 0 sg13g2_buf_1
Cw_refb refb 0 5f $ wire estimate, reference to replica and logic
Vsearch search_source 0 {vdd}
Xsearch search search_source vddl 0 sg13g2_inv_1
Xreplica vclk 0 vddl refb search start start_replica
Cw_start start 0 2f $ wire estimate, replica beside the TDC

* STOP PATH
* Kit inverters stand in for tspc_div4 on D and for cml2cmos on CK. The reset
* pulse at the start defines the dynamic node of the flop.
Vdiv div_source 0 pwl(0 0 20n 0)
Rdiv div_source div_in 50
Xdiv1 div_b div_in vclk 0 sg13g2_inv_1
Xdiv2 div150 div_b vclk 0 sg13g2_inv_1
Vck ck_source 0 pwl(0 0 20n 0)
Rck ck_source ck_in 50
Xck1 ck_b ck_in vclk 0 sg13g2_inv_1
Xck2 ck600 ck_b vclk 0 sg13g2_inv_2
Cwck ck600 0 5f $ wire estimate
Vrst rst_source 0 pwl(0 0.9 0.1n 0.9 0.15n 0)
Rrst rst_source rst 50
Xretime vclk 0 div150 ck600 rst stop retime
Cw_div stop 0 5f $ wire estimate, divider to TDC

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
* Offsets x are the STOP edge minus the START edge at the sources, so a
* positive x is a START lead. A run is a train of edge pairs, one every
* 2.4 ns. Every arbiter is read 0.45 ns after its own clock edge by the sign
* of reset_b - set_b. Near a threshold that difference is linear in x
* (about 30 mV/ps at typ) long before Q settles, so two pairs 2 ps apart
* give the threshold and the slope by interpolation, and one pair with that
* slope gives it again after the other decision. The pair ahead of a test
* pair lies on a known side of that threshold: in an ascending train it is
* below, so the threshold is the one seen after a -1, and in a descending
* train it is above. Q itself is read only after the two timing pairs, at
* the capture edge.

* SEARCH SETTINGS
let tedge = 0.5e-9
let tper = 2.4e-9
let high = 0.6e-9
let settle = 0.45e-9
let tmax = 5e-12
let coarse = 12.5e-12
let half = 0.5e-12
let wide = 1e-12
let span = 75e-12
let guard = 50e-12
let rail = 0.9

* thresholds from the lowest (lag stage 4) to the highest (lead stage 4)
let order = vector(9)
let order[0] = 8
let order[1] = 7
let order[2] = 6
let order[3] = 5
let order[4] = 0
let order[5] = 1
let order[6] = 2
let order[7] = 3
let order[8] = 4

* sign of reset_b - set_b above each threshold
let pol = vector(9)*0 + 1
let pol[1] = -1
let pol[2] = -1
let pol[3] = -1
let pol[4] = -1

* SEARCH STATE
* _a after a decision below, _b after one above
let off = vector(9)*0
let xa_a = vector(9)*0
let da_a = vector(9)*0 - 1
let xb_a = vector(9)*0
let db_a = vector(9)*0 + 1
let xa_b = vector(9)*0
let da_b = vector(9)*0 - 1
let xb_b = vector(9)*0
let db_b = vector(9)*0 + 1
let thr_a = vector(9)*0
let slope_a = vector(9)*0 + 30e9
let thr_b = vector(9)*0
let sk_a = vector(9)*0
let sk_b = vector(9)*0
let done_a = vector(9)*0
let done_b = vector(9)*0
let missing = vector(9)*0
let tries_a = 0
let tries_b = 0
let prior_errors = 0
let runs = 0
let pairs = 0
let skew = 0
let skew_nominal = 0
let xlow = 0
let xhigh = 0
let lock_src = vector(2)*0
let lock_pin = vector(2)*0
let lock_missing = 0
let rail_step = 0
let e_cycle = 0
let q_valid = 0
let q_margin = 0
let q_hold_ok = 0
let q_timed = 0
let job = 0
let next_job = 1

while job lt 10

  * PAIR OFFSETS OF THE RUN
  * job 0 skew and clock arrival, 1 ascending sweep, 2 ascending pairs,
  * 3 descending pairs (one a threshold on the first try, followed by the
  * timing pairs), 4 descending sweep, 5 sign threshold at a moved rail
  if job = 0
    let xs = vector(2)*0
  end
  if job = 1
    let n = floor(2*span/coarse + 0.5) + 2
    let xs = xlow - coarse + vector(n)*coarse
    let xs[0] = xlow - guard
  end
  if job = 2
    let n = 1
    let j = 0
    while j lt 9
      set js = "$&j"
      if done_a[$js] = 0
        let n = n + 2
      end
      let j = j + 1
    end
    let xs = vector(n)*0 + xlow - guard
    let target = vector(n)*0 - 1
    let n = 1
    let m = 0
    while m lt 9
      set ms = "$&m"
      let j = order[$ms]
      set js = "$&j"
      if done_a[$js] = 0
        let ua = da_a[$js]/0.9
        let ub = db_a[$js]/0.9
        if ua lt -0.98
          let ua = -0.98
        end
        if ub gt 0.98
          let ub = 0.98
        end
        let ua = 0.5*ln((1 + ua)/(1 - ua))
        let ub = 0.5*ln((1 + ub)/(1 - ub))
        let g = xa_a[$js] - ua*(xb_a[$js] - xa_a[$js])/(ub - ua)
        set ns = "$&n"
        let xs[$ns] = g - wide
        let target[$ns] = j
        let n = n + 1
        set ns = "$&n"
        let xs[$ns] = g + wide
        let target[$ns] = j
        let n = n + 1
      end
      let m = m + 1
    end
  end
  if job = 3
    let n = 1
    let j = 0
    while j lt 9
      set js = "$&j"
      if done_b[$js] = 0
        let n = n + 2
        if tries_b = 0
          let n = n - 1
        end
      end
      let j = j + 1
    end
    if tries_b = 0
      let n = n + 2
    end
    let xs = vector(n)*0 + xhigh + guard
    let target = vector(n)*0 - 1
    if tries_b = 0
      let i = n - 2
      set is = "$&i"
      let xs[$is] = xlow
      let i = n - 1
      set is = "$&i"
      let xs[$is] = xhigh
    end
    let n = 1
    let m = 8
    while m ge 0
      set ms = "$&m"
      let j = order[$ms]
      set js = "$&j"
      if tries_b = 0
        if done_b[$js] = 0
          set ns = "$&n"
          let xs[$ns] = thr_a[$js]
          let target[$ns] = j
          let n = n + 1
        end
      end
      if tries_b gt 0
        if done_b[$js] = 0
          let ua = da_b[$js]/0.9
          let ub = db_b[$js]/0.9
          if ua lt -0.98
            let ua = -0.98
          end
          if ub gt 0.98
            let ub = 0.98
          end
          let ua = 0.5*ln((1 + ua)/(1 - ua))
          let ub = 0.5*ln((1 + ub)/(1 - ub))
          let g = xa_b[$js] - ua*(xb_b[$js] - xa_b[$js])/(ub - ua)
          set ns = "$&n"
          let xs[$ns] = g + half
          let target[$ns] = j
          let n = n + 1
          set ns = "$&n"
          let xs[$ns] = g - half
          let target[$ns] = j
          let n = n + 1
        end
      end
      let m = m - 1
    end
  end
  if job = 4
    let n = floor(2*span/coarse + 0.5) + 2
    let xs = xhigh + coarse - vector(n)*coarse
    let xs[0] = xhigh + guard
  end
  if job = 5
    let xs = vector(2)*0 + xlow - guard
    let xs[1] = thr_a[0] + skew_nominal - skew
  end
  let np = length(xs)
  let timed = 0
  if job = 3
    if tries_b = 0
      let timed = 1
    end
  end

  * WAVEFORMS
  * The flop clock rises at the STOP edge of every pair with D high, and
  * again with D low as START falls, which ends the pair. Its pulses are
  * 0.35 ns and 0.3 ns wide, because the flop holds its output stage
  * through the dynamic node only while the clock is high. The last pair of
  * the first descending run keeps START high for a reference half-period.
  set ref_wave = "0 0"
  set ck_wave = "0 0"
  set div_wave = "0 $&rail"
  let k = 0
  while k lt np
    set ks = "$&k"
    let tk = tedge + k*tper
    let xk = xs[$ks]
    let hk = high
    if timed = 1
      if k = np - 1
        let hk = 3.333e-9
      end
    end
    let a1 = tk
    let a2 = tk + 100e-12
    let a3 = tk + hk
    let a4 = a3 + 100e-12
    set ref_wave = "$ref_wave $&a1 0 $&a2 1.2 $&a3 1.2 $&a4 0"
    let c1 = tk + xk
    let c2 = c1 + 50e-12
    let c3 = c1 + 350e-12
    let c4 = c3 + 50e-12
    let c5 = c1 + hk
    let c6 = c5 + 50e-12
    let c7 = c5 + 300e-12
    let c8 = c7 + 50e-12
    set ck_wave = "$ck_wave $&c1 0 $&c2 $&rail $&c3 $&rail $&c4 0 $&c5 0 $&c6 $&rail $&c7 $&rail $&c8 0"
    let e1 = c1 + 250e-12
    let e2 = e1 + 50e-12
    let e3 = c5 + 200e-12
    let e4 = e3 + 50e-12
    set div_wave = "$div_wave $&e1 $&rail $&e2 0 $&e3 0 $&e4 $&rail"
    let k = k + 1
  end
  alter @vref[pwl] = [ $ref_wave ]
  alter @vck[pwl] = [ $ck_wave ]
  alter @vdiv[pwl] = [ $div_wave ]
  let tend = tedge + np*tper
  if timed = 1
    let tend = tedge + (np - 1)*tper + 3.9e-9
  end
  let tlast = tedge + (np - 1)*tper
  set tlasts = "$&tlast"
  set tends = "$&tend"
  set tfirsts = "$&tedge"
  let mid = rail/2
  set mids = "$&mid"
  let dv = vector(9*np)*0
  let skv = vector(np)*0
  let ev = vector(9)*0
  let runs = runs + 1
  let pairs = pairs + np
  tran $&tmax $tends

  * READINGS
  let k = 0
  while k lt np
    set ks = "$&k"
    let kk = k + 1
    set kks = "$&kk"
    meas tran ta when v(start)=$mids rise=$kks
    meas tran tb when v(stop)=$mids rise=$kks
    let skv[$ks] = tb - ta - xs[$ks]
    if job gt 0
      let tk = tedge + k*tper
      let xk = xs[$ks]
      let tr = tk + off[0] + xk
      set trs = "$&tr"
      meas tran u find v(xtdc.xsign.set_b) at=$trs
      meas tran w find v(xtdc.xsign.reset_b) at=$trs
      let i = 9*k + 0
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[1]
      set trs = "$&tr"
      meas tran u find v(xtdc.xlead1.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlead1.xarbiter.reset_b) at=$trs
      let i = 9*k + 1
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[2]
      set trs = "$&tr"
      meas tran u find v(xtdc.xlead2.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlead2.xarbiter.reset_b) at=$trs
      let i = 9*k + 2
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[3]
      set trs = "$&tr"
      meas tran u find v(xtdc.xlead3.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlead3.xarbiter.reset_b) at=$trs
      let i = 9*k + 3
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[4]
      set trs = "$&tr"
      meas tran u find v(xtdc.xlead4.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlead4.xarbiter.reset_b) at=$trs
      let i = 9*k + 4
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[5] + xk
      set trs = "$&tr"
      meas tran u find v(xtdc.xlag1.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlag1.xarbiter.reset_b) at=$trs
      let i = 9*k + 5
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[6] + xk
      set trs = "$&tr"
      meas tran u find v(xtdc.xlag2.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlag2.xarbiter.reset_b) at=$trs
      let i = 9*k + 6
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[7] + xk
      set trs = "$&tr"
      meas tran u find v(xtdc.xlag3.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlag3.xarbiter.reset_b) at=$trs
      let i = 9*k + 7
      set is = "$&i"
      let dv[$is] = w - u
      let tr = tk + off[8] + xk
      set trs = "$&tr"
      meas tran u find v(xtdc.xlag4.xarbiter.set_b) at=$trs
      meas tran w find v(xtdc.xlag4.xarbiter.reset_b) at=$trs
      let i = 9*k + 8
      set is = "$&i"
      let dv[$is] = w - u
    end
    let k = k + 1
  end

  * clock arrival at every arbiter, from the first pair
  if job = 0
    meas tran c1 when v(xtdc.lead_slow1)=$mids rise=1
    meas tran c2 when v(xtdc.lead_slow2)=$mids rise=1
    meas tran c3 when v(xtdc.lead_slow3)=$mids rise=1
    meas tran c4 when v(xtdc.lead_slow4)=$mids rise=1
    meas tran c5 when v(xtdc.lag_slow1)=$mids rise=1
    meas tran c6 when v(xtdc.lag_slow2)=$mids rise=1
    meas tran c7 when v(xtdc.lag_slow3)=$mids rise=1
    meas tran c8 when v(xtdc.lag_slow4)=$mids rise=1
    meas tran c0 when v(stop)=$mids rise=1
    let v0 = c0 - tedge + settle
    let v1 = c1 - tedge + settle
    let v2 = c2 - tedge + settle
    let v3 = c3 - tedge + settle
    let v4 = c4 - tedge + settle
    let v5 = c5 - tedge + settle
    let v6 = c6 - tedge + settle
    let v7 = c7 - tedge + settle
    let v8 = c8 - tedge + settle
    let ev[0] = v0
    let ev[1] = v1
    let ev[2] = v2
    let ev[3] = v3
    let ev[4] = v4
    let ev[5] = v5
    let ev[6] = v6
    let ev[7] = v7
    let ev[8] = v8
  end

  * energy a decision, over the sweep
  if job = 1
    let tsweep = tedge + np*tper
    set tsweeps = "$&tsweep"
    meas tran iclk avg i(vclk_tdc) from=$tfirsts to=$tsweeps
    meas tran ilogic avg i(vlogic_tdc) from=$tfirsts to=$tsweeps
    meas tran vlog avg v(vddl_tdc) from=$tfirsts to=$tsweeps
    let ev[0] = -(iclk*0.9 + ilogic*vlog)*tper
  end

  * Q after the last pair of the timing run, which takes every arbiter from
  * below to above
  let q_read = 0
  if timed = 1
    if vecmax(missing) = 0
      let q_read = 1
    end
  end
  if q_read = 1
    set nps = "$&np"
    meas tran tc when v(refb)=0.45 fall=$nps
    meas tran q0t when v(q0)=0.6 rise=1 from=$tlasts
    meas tran q1t when v(q1)=0.6 rise=1 from=$tlasts
    meas tran q2t when v(q2)=0.6 rise=1 from=$tlasts
    meas tran q3t when v(q3)=0.6 rise=1 from=$tlasts
    meas tran q4t when v(q4)=0.6 rise=1 from=$tlasts
    meas tran q5t when v(q5)=0.6 fall=1 from=$tlasts
    meas tran q6t when v(q6)=0.6 fall=1 from=$tlasts
    meas tran q7t when v(q7)=0.6 fall=1 from=$tlasts
    meas tran q8t when v(q8)=0.6 fall=1 from=$tlasts
    let qt = vector(9)
    let qt[0] = q0t
    let qt[1] = q1t
    let qt[2] = q2t
    let qt[3] = q3t
    let qt[4] = q4t
    let qt[5] = q5t
    let qt[6] = q6t
    let qt[7] = q7t
    let qt[8] = q8t
    let qlast = vecmax(qt)
    let tcap = tc - 20e-12
    set tcaps = "$&tcap"
    meas tran h0 find v(q0) at=$tcaps
    meas tran h4 find v(q4) at=$tcaps
    meas tran h5 find v(q5) at=$tcaps
    meas tran h8 find v(q8) at=$tcaps
    let hold = (h0 gt 1.1)*(h4 gt 1.1)*(h5 lt 0.1)*(h8 lt 0.1)
    let edge = ta
    if tb gt ta
      let edge = tb
    end
    let valid = qlast - edge
    let margin = tc - qlast
    let ev[0] = valid
    let ev[1] = margin
    let ev[2] = hold
  end
  destroy all

  * RESULTS OF THE RUN
  let finished = job

  if finished = 0
    let skew = skv[1]
    let off = ev
    if rail_step = 0
      let skew_nominal = skew
      let xlow = -skew - span
      let xhigh = -skew + span
    end
    let job = next_job
  end

  if finished = 1
    let e_cycle = ev[0]
    let j = 0
    while j lt 9
      set js = "$&j"
      let p = pol[$js]
      let first = -1
      let k = 1
      while k lt np
        let i = 9*k + j
        set is = "$&i"
        if first lt 0
          if p*dv[$is] gt 0
            let first = k
          end
        end
        let k = k + 1
      end
      let ifirst = 9 + j
      let ilast = 9*(np - 1) + j
      set ifirsts = "$&ifirst"
      set ilasts = "$&ilast"
      if p*dv[$ifirsts] gt 0
        let missing[$js] = 1
      end
      if p*dv[$ilasts] lt 0
        let missing[$js] = 1
      end
      if first gt 1
        let i1 = 9*(first - 1) + j
        let i2 = 9*first + j
        set i1s = "$&i1"
        set i2s = "$&i2"
        let f1 = first - 1
        set f1s = "$&f1"
        set f2s = "$&first"
        let xa_a[$js] = xs[$f1s]
        let da_a[$js] = p*dv[$i1s]
        let xb_a[$js] = xs[$f2s]
        let db_a[$js] = p*dv[$i2s]
      else
        let missing[$js] = 1
        let done_a[$js] = 1
        let done_b[$js] = 1
        let thr_a[$js] = xs[1]
        let thr_b[$js] = xs[1]
        let sk_a[$js] = skew_nominal
        let sk_b[$js] = skew_nominal
      end
      let j = j + 1
    end
    let job = 2
  end

  if finished = 2
    let tries_a = tries_a + 1
    let k = 1
    while k lt np
      set ks = "$&k"
      let k2 = k + 1
      set k2s = "$&k2"
      let j = target[$ks]
      set js = "$&j"
      let p = pol[$js]
      let i0 = 9*(k - 1) + j
      let i1 = 9*k + j
      let i2 = 9*k2 + j
      set i0s = "$&i0"
      set i1s = "$&i1"
      set i2s = "$&i2"
      let d0 = p*dv[$i0s]
      let d1 = p*dv[$i1s]
      let d2 = p*dv[$i2s]
      let x1 = xs[$ks]
      let x2 = xs[$k2s]
      if d0 gt 0
        let prior_errors = prior_errors + 1
      end
      if d1 lt 0
        if d2 gt 0
          let thr_a[$js] = x1 - d1*(x2 - x1)/(d2 - d1)
          let slope_a[$js] = (d2 - d1)/(x2 - x1)
          let sk_a[$js] = (skv[$ks] + skv[$k2s])/2
          let done_a[$js] = 1
        end
      end
      if done_a[$js] = 0
        if d1 gt 0
          let xb_a[$js] = x1
          let db_a[$js] = d1
        end
        if d2 lt 0
          let xa_a[$js] = x2
          let da_a[$js] = d2
        end
      end
      let k = k + 2
    end
    let job = 3
    if vecmin(done_a) = 0
      if tries_a lt 3
        let job = 2
      else
        let j = 0
        while j lt 9
          set js = "$&j"
          if done_a[$js] = 0
            let missing[$js] = 1
            let done_a[$js] = 1
            let thr_a[$js] = (xa_a[$js] + xb_a[$js])/2
            let sk_a[$js] = skew_nominal
          end
          let j = j + 1
        end
      end
    end
  end

  if finished = 3
    if timed = 1
      if vecmax(missing) = 0
        let q_valid = ev[0]
        let q_margin = ev[1]
        let q_hold_ok = ev[2]
        let q_timed = 1
      end
    end
    let ntest = np
    if timed = 1
      let ntest = np - 2
    end
    let sweep_b = 0
    let k = 1
    while k lt ntest
      if tries_b = 0
        set ks = "$&k"
        let j = target[$ks]
        set js = "$&j"
        let p = pol[$js]
        let i0 = 9*(k - 1) + j
        let i1 = 9*k + j
        set i0s = "$&i0"
        set i1s = "$&i1"
        if p*dv[$i0s] lt 0
          let prior_errors = prior_errors + 1
        end
        let d1 = p*dv[$i1s]
        if abs(d1) lt 0.2
          let thr_b[$js] = xs[$ks] - d1/slope_a[$js]
          let sk_b[$js] = skv[$ks]
          let done_b[$js] = 1
        else
          let sweep_b = 1
        end
        let k = k + 1
      else
        set ks = "$&k"
        let k2 = k + 1
        set k2s = "$&k2"
        let j = target[$ks]
        set js = "$&j"
        let p = pol[$js]
        let i0 = 9*(k - 1) + j
        let i1 = 9*k + j
        let i2 = 9*k2 + j
        set i0s = "$&i0"
        set i1s = "$&i1"
        set i2s = "$&i2"
        let d0 = p*dv[$i0s]
        let d1 = p*dv[$i1s]
        let d2 = p*dv[$i2s]
        let x1 = xs[$ks]
        let x2 = xs[$k2s]
        if d0 lt 0
          let prior_errors = prior_errors + 1
        end
        if d1 gt 0
          if d2 lt 0
            let thr_b[$js] = x2 - d2*(x1 - x2)/(d1 - d2)
            let sk_b[$js] = (skv[$ks] + skv[$k2s])/2
            let done_b[$js] = 1
          end
        end
        if done_b[$js] = 0
          if d1 lt 0
            let xa_b[$js] = x1
            let da_b[$js] = d1
          end
          if d2 gt 0
            let xb_b[$js] = x2
            let db_b[$js] = d2
          end
        end
        let k = k + 2
      end
    end
    let tries_b = tries_b + 1
    let job = 0
    let next_job = 5
    let rail_step = 1
    let rail = 0.86
    if vecmin(done_b) = 0
      if sweep_b gt 0
        let job = 4
        let rail_step = 0
        let rail = 0.9
      else
        if tries_b lt 4
          let job = 3
          let rail_step = 0
          let rail = 0.9
        else
          let j = 0
          while j lt 9
            set js = "$&j"
            if done_b[$js] = 0
              let missing[$js] = 1
              let done_b[$js] = 1
              let thr_b[$js] = (xa_b[$js] + xb_b[$js])/2
              let sk_b[$js] = skew_nominal
            end
            let j = j + 1
          end
        end
      end
    end
    if rail_step = 1
      alter vclk = 0.86
      alter vclk_tdc = 0.86
    end
  end

  if finished = 4
    let j = 0
    while j lt 9
      set js = "$&j"
      let p = pol[$js]
      let first = -1
      let k = 1
      while k lt np
        let i = 9*k + j
        set is = "$&i"
        if first lt 0
          if p*dv[$is] lt 0
            let first = k
          end
        end
        let k = k + 1
      end
      if done_b[$js] = 0
        if first gt 1
          let i1 = 9*(first - 1) + j
          let i2 = 9*first + j
          set i1s = "$&i1"
          set i2s = "$&i2"
          let f1 = first - 1
          set f1s = "$&f1"
          set f2s = "$&first"
          let xb_b[$js] = xs[$f1s]
          let db_b[$js] = p*dv[$i1s]
          let xa_b[$js] = xs[$f2s]
          let da_b[$js] = p*dv[$i2s]
        else
          let missing[$js] = 1
          let done_b[$js] = 1
          let thr_b[$js] = thr_a[$js]
          let sk_b[$js] = sk_a[$js]
        end
      end
      let j = j + 1
    end
    let job = 3
  end

  if finished = 5
    let found = 0
    if abs(dv[9]) lt 0.2
      let found = 1
      let lx = xs[1] - dv[9]/slope_a[0]
      let lsk = skv[1]
    end
    let r = rail_step - 1
    set rs = "$&r"
    if found = 0
      let lock_missing = lock_missing + 1
    else
      let lock_src[$rs] = lx
      let lock_pin[$rs] = lx + lsk
    end
    if rail_step = 1
      let rail_step = 2
      let rail = 0.94
      alter vclk = 0.94
      alter vclk_tdc = 0.94
      let job = 0
      let next_job = 5
    else
      let rail_step = 3
      let rail = 0.9
      alter vclk = 0.9
      alter vclk_tdc = 0.9
      let job = 10
    end
  end
end

* FIGURES
* Thresholds are START leads at the pins (crossings at half the rail),
* positive when START is earlier. Each is the mean of the two trains, and
* the hysteresis is their largest difference.
let thr_above = thr_b + sk_b
let thr_below = thr_a + sk_a
let thr = (thr_above + thr_below)/2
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
let hysteresis_ps = vecmax(abs(thr_above - thr_below))*1e12
let thresholds_missing = 0
let j = 0
while j lt 9
  set js = "$&j"
  let thresholds_missing = thresholds_missing + missing[$js]
  let j = j + 1
end
echo "search_runs = $&runs"
echo "search_pairs = $&pairs"
echo "prior_errors = $&prior_errors"
echo "thresholds_missing = $&thresholds_missing"
if prior_errors = 0
  echo "hysteresis_ps = $&hysteresis_ps"
end
echo "step_ps = $&step_ps"
echo "step_min_ps = $&step_min_ps"
echo "lsb_ps = $&lsb_ps"
let v = thr[0]*1e12
echo "threshold_0_ps = $&v"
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

* LOCK POINT AGAINST VCLK
* The sign threshold at VCLK 0.86 V and 0.94 V, with the TDC and both paths
* on the moved rail. Referred to the pins it is the arbiter's own
* sensitivity, referred to the sources it adds ref_buffer, start_replica and
* retime.
if lock_missing = 0
  let lock_supply_ps_per_mv = (lock_pin[1] - lock_pin[0])*1e12/80
  let lock_path_supply_ps_per_mv = (lock_src[1] - lock_src[0])*1e12/80
  echo "lock_supply_ps_per_mv = $&lock_supply_ps_per_mv"
  echo "lock_path_supply_ps_per_mv = $&lock_path_supply_ps_per_mv"
end

* Q TIMING AND POWER
let q_valid_ps = q_valid*1e12
let q_capture_margin_ps = q_margin*1e12
let tdc_power_mw = e_cycle*150e6*1e3
if q_timed = 1
  echo "q_valid_ps = $&q_valid_ps"
  echo "q_capture_margin_ps = $&q_capture_margin_ps"
  echo "q_hold_ok = $&q_hold_ok"
end
echo "tdc_power_mw = $&tdc_power_mw"
.endc
.end
