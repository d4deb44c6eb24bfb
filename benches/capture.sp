Tidra TDC capture check: sign arbiter resolution against the logic's capture edge
.include spice/tdc.sp

* TIMING
* x is the STOP source edge of the test pair less its START source edge, and
* prior the same for the deciding pair one reference period ahead. The control
* section sets both and resets the circuit before each run.
.param x = 0
.param prior = -40p
.param first = 0.5n
.param period = 6.6667n
.param quarter = {period/4}
.param e0 = {first + prior}
.param e1 = {first + period + x}

* SUPPLIES
Vclk vclk 0 0.9
Vlogic vddl 0 {vdd}

* START PATH
Vref ref_source 0 pwl(0 0 {first} 0 {first+100p} 1.2 {first+period/2} 1.2 {first+period/2+100p} 0
+ {first+period} 0 {first+period+100p} 1.2 {first+1.5*period} 1.2 {first+1.5*period+100p} 0 30n 0)
Rref ref_source ref_pad 50
Xbuffer vclk 0 ref_pad refb ref_buffer
Xlogic_clock logic_clock refb vddl 0 sg13g2_buf_1
Cw_refb refb 0 5f $ wire estimate, reference to replica and logic
Vsearch search_source 0 {vdd}
Xsearch search search_source vddl 0 sg13g2_inv_1
Xreplica vclk 0 vddl refb search start start_replica
Cw_start start 0 2f $ wire estimate, replica beside the TDC

* STOP PATH
* The 600 MHz flop clock runs only around each pair, as in the TDC testbench,
* and D follows it 250 ps after the edge before the one it is taken on.
Vdiv div_source 0 pwl(0 0.9 {e0+quarter+250p} 0.9 {e0+quarter+300p} 0 {e1-quarter+250p} 0
+ {e1-quarter+300p} 0.9 {e1+quarter+250p} 0.9 {e1+quarter+300p} 0 30n 0)
Rdiv div_source div_in 50
Xdiv1 div_b div_in vclk 0 sg13g2_inv_1
Xdiv2 div150 div_b vclk 0 sg13g2_inv_1
Vck ck_source 0 pwl(0 0
+ {e0} 0 {e0+50p} 0.9 {e0+quarter/2} 0.9 {e0+quarter/2+50p} 0
+ {e0+quarter} 0 {e0+quarter+50p} 0.9 {e0+1.5*quarter} 0.9 {e0+1.5*quarter+50p} 0
+ {e0+2*quarter} 0 {e0+2*quarter+50p} 0.9 {e0+2.5*quarter} 0.9 {e0+2.5*quarter+50p} 0
+ {e1-quarter} 0 {e1-quarter+50p} 0.9 {e1-quarter/2} 0.9 {e1-quarter/2+50p} 0
+ {e1} 0 {e1+50p} 0.9 {e1+quarter/2} 0.9 {e1+quarter/2+50p} 0
+ {e1+quarter} 0 {e1+quarter+50p} 0.9 {e1+1.5*quarter} 0.9 {e1+1.5*quarter+50p} 0
+ {e1+2*quarter} 0 {e1+2*quarter+50p} 0.9 {e1+2.5*quarter} 0.9 {e1+2.5*quarter+50p} 0 30n 0)
Rck ck_source ck_in 50
Xck1 ck_b ck_in vclk 0 sg13g2_inv_1
Xck2 ck600 ck_b vclk 0 sg13g2_inv_2
Cwck ck600 0 5f $ wire estimate
Vrst rst_source 0 pwl(0 0.9 0.1n 0.9 0.15n 0)
Rrst rst_source rst 50
Xretime vclk 0 div150 ck600 rst stop retime
Cw_div stop 0 5f $ wire estimate, divider to TDC

* TDC
Xtdc vclk 0 vddl start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 tdc
Xload1 load1 q1 vddl 0 sg13g2_inv_1
Xload2 load2 q2 vddl 0 sg13g2_inv_1
Xload3 load3 q3 vddl 0 sg13g2_inv_1
Xload4 load4 q4 vddl 0 sg13g2_inv_1
Xload5 load5 q5 vddl 0 sg13g2_inv_1
Xload6 load6 q6 vddl 0 sg13g2_inv_1
Xload7 load7 q7 vddl 0 sg13g2_inv_1
Xload8 load8 q8 vddl 0 sg13g2_inv_1

* CAPTURE FLOP
* The kit has no falling-edge flop, so synthesis takes a dfrbp behind an
* inverter on the clock. The sign bit fans out to the error decode.
Xcapture_clock capture_clock logic_clock vddl 0 sg13g2_inv_1
Xcapture word0 word0_b capture_clock q0 vddl vddl 0 sg13g2_dfrbp_1
Xdecode1 decode1 word0 vddl 0 sg13g2_inv_1
Xdecode2 decode2 word0 vddl 0 sg13g2_inv_1
Cw_q0 q0 0 3f $ wire estimate, TDC to logic
Cw_word word0 0 3f $ wire estimate

.control
* SETTINGS
* The deciding pair sits 40 ps on the far side of the threshold, so every test
* pair moves Q0. The offsets from the threshold step down by a factor of the
* root of ten a run, from 10 ps to 1 fs, each well above the bisection's
* resolution (0.03 fs).
let tstop = 11.7e-9
let step = 5e-12
let edge = 0.5e-9 + 6.6667e-9
let read = 11.69e-9
let bracket = 16e-12
let halvings = 20
let offsets = 9
let sigma = 0.4e-12

* RESULTS KEPT ACROSS RUNS
* A vector first made while a transient's plot is current goes with that plot
* at the next destroy, so each one is made here.
let logic = 0
let half_logic = 0
let centre = 0
let pin_skew = 0
let capture = 0

* SKEW AT THE PINS
alterparam x = 0
alterparam prior = -40e-12
reset
save start stop q0 word0 capture_clock vddl
tran $&step $&tstop
meas tran t_start when v(start)=0.45 rise=2
meas tran t_stop when v(stop)=0.45 rise=2
meas tran logic find v(vddl) at=1e-9
let centre = t_start - t_stop
let pin_skew = t_stop - t_start
let half_logic = logic/2
set half_logic_s = "$&half_logic"
echo "skew_s = $&centre"
destroy all

* THRESHOLD BY BISECTION
* A decision is Q0 at the read, 1.2 ns after the capture edge.
let low = centre - bracket
let high = centre + bracket
let count = 0
while count lt halvings
  let middle = (low + high)/2
  let before = middle - 40e-12
  alterparam x = $&middle
  alterparam prior = $&before
  reset
  save start stop q0 word0 capture_clock vddl
  tran $&step $&tstop
  meas tran q_read find v(q0) at=$&read
  if q_read gt half_logic
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let sign_x = (low + high)/2
let sign_x_pin = sign_x + pin_skew
echo "sign_source_s = $&sign_x"
echo "sign_pin_s = $&sign_x_pin"
let width = high - low
echo "bisection_width_s = $&width"

* RESOLUTION AGAINST INPUT
let delta = vector(offsets)
let resolve_above = vector(offsets)
let resolve_below = vector(offsets)
let word_above = vector(offsets)
let word_below = vector(offsets)
let index = 0
while index lt offsets
  let gap = 10e-12*10^(-index/2)
  let delta[index] = gap
  let side = 0
  while side lt 2
    if side = 0
      let test = sign_x + gap
      let before = sign_x - 40e-12
    else
      let test = sign_x - gap
      let before = sign_x + 40e-12
    end
    alterparam x = $&test
    alterparam prior = $&before
    reset
    save start stop q0 word0 capture_clock vddl
    tran $&step $&tstop
    meas tran t_stop when v(stop)=0.45 rise=2
    meas tran t_capture when v(capture_clock)=$half_logic_s rise=1 td=$&edge
    let t_q = 0
    meas tran t_q when v(q0)=$half_logic_s cross=1 td=$&edge
    meas tran w_read find v(word0) at=$&read
    let capture = t_capture - t_stop
    let resolve = t_q - t_stop
    if t_q = 0
      let resolve = 0
    end
    if side = 0
      let resolve_above[index] = resolve
      let word_above[index] = w_read/logic
    else
      let resolve_below[index] = resolve
      let word_below[index] = w_read/logic
    end
    echo "run $&index $&side delta $&gap resolve $&resolve capture $&capture word $&w_read"
    destroy all
    let side = side + 1
  end
  let index = index + 1
end

* TIME CONSTANT
* A line through resolution time against ln(delta) over the offsets from
* 0.3 ps down gives the regeneration time constant of the arbiter. A test pair
* within a few femtoseconds of the threshold can fall on the deciding pair's
* side after that decision, and then leaves Q0 unchanged, so only runs that
* moved Q0 are fitted.
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let points = 0
let index = 3
while index lt offsets
  let u = ln(delta[index])
  let pair = vector(2)
  let pair[0] = resolve_above[index]
  let pair[1] = resolve_below[index]
  let side = 0
  while side lt 2
    let y = pair[side]
    if y gt 0
      let sum_x = sum_x + u
      let sum_y = sum_y + y
      let sum_xx = sum_xx + u*u
      let sum_xy = sum_xy + u*y
      let points = points + 1
    end
    let side = side + 1
  end
  let index = index + 1
end
let slope = (points*sum_xy - sum_x*sum_y)/(points*sum_xx - sum_x*sum_x)
let intercept = (sum_y - slope*sum_x)/points
let tau = -slope
let resolve_1ps = intercept + slope*ln(1e-12)
let delta_capture = exp((capture - intercept)/slope)
let late_share = 2*delta_capture/(sigma*sqrt(2*pi))
let density_capture = 2*delta_capture/(tau*sigma*sqrt(2*pi))
echo "capture_after_stop_s = $&capture"
echo "tau_s = $&tau"
echo "fitted_runs = $&points"
echo "resolve_at_1ps_s = $&resolve_1ps"
echo "delta_at_capture_s = $&delta_capture"
echo "late_share = $&late_share"
echo "crossing_density_per_s = $&density_capture"
.endc
.end
