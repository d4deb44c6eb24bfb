Tidra TDC capture flop: clock to Q against the data edge near its metastable point

* TIMING
* The capture edge is the second falling edge of the reference source, at tc.
* delta is the data source edge less tc, and rising selects the data edge.
.param delta = 0
.param rising = 1
.param tc = 2.5n
.param before = {vdd*(1 - rising)}
.param after = {vdd*rising}

* SUPPLY
Vlogic vddl 0 {vdd}

* CLOCK
* The reference reaches the logic on the 0.9 V clock rail, through the clock
* buffer and the inverter that synthesis puts before a falling-edge flop.
Vref ref_source 0 pwl(0 0.9 0.8n 0.9 0.9n 0 1.6n 0 1.7n 0.9 {tc} 0.9 {tc+100p} 0 10n 0)
Rref ref_source refb 50
Cw_refb refb 0 5f $ wire estimate
Xlogic_clock logic_clock refb vddl 0 sg13g2_buf_1
Xcapture_clock capture_clock logic_clock vddl 0 sg13g2_inv_1

* DATA
* The first capture edge takes the level before the test edge, so the flop
* always holds the opposite of the new data at tc.
Vd d_source 0 pwl(0 {before} {tc+delta} {before} {tc+delta+100p} {after} 10n {after})
Rd d_source d_in 50
Xd1 d_b d_in vddl 0 sg13g2_inv_1
Xd2 d d_b vddl 0 sg13g2_inv_1
Cw_d d 0 3f $ wire estimate, TDC to logic

* CAPTURE FLOP AND ERROR DECODE
Xcapture word0 word0_b capture_clock d vddl vddl 0 sg13g2_dfrbp_1
Xdecode1 decode1 word0 vddl 0 sg13g2_inv_1
Xdecode2 decode2 word0 vddl 0 sg13g2_inv_1
Cw_word word0 0 3f $ wire estimate

.control
* SETTINGS
* The metastable point is bisected over +-400 ps to 0.05 fs, then the data
* edge is moved back from it by a factor of the root of ten a run, from 10 ps
* to 1 fs, on the side that captures the new level. Closer than about 1 fs the
* solver no longer holds the flop on its metastable point, so the outcome of
* a run there is not a property of the flop.
let tstop = 6.5e-9
let step = 2e-12
let read = 6.4e-9
let halvings = 34
let offsets = 9
let first_fit = 2

let direction = 0
while direction lt 2
  let level = 1 - direction
  alterparam rising = $&level
  set direction_s = "$&direction"

  * METASTABLE POINT
  let low = -400e-12
  let high = 400e-12
  let count = 0
  while count lt halvings
    let middle = (low + high)/2
    alterparam delta = $&middle
    reset
    save d word0 capture_clock vddl
    tran $&step $&tstop
    meas tran w_read find v(word0) at=$&read
    meas tran logic find v(vddl) at=1e-9
    let taken = 0
    if w_read gt logic/2
      let taken = 1
    end
    if taken = level
      let low = middle
    else
      let high = middle
    end
    destroy all
    let count = count + 1
  end
  let edge = (low + high)/2
  echo "flop $direction_s metastable_s $&edge"

  * CLOCK TO Q
  let offset = vector(offsets)
  let delay = vector(offsets)
  let index = 0
  while index lt offsets
    let gap = 10e-12*10^(-index/2)
    let test = low - gap
    alterparam delta = $&test
    reset
    save d word0 capture_clock vddl
    tran $&step $&tstop
    meas tran logic find v(vddl) at=1e-9
    let half = logic/2
    set half_s = "$&half"
    meas tran t_clock when v(capture_clock)=$half_s rise=2
    let t_q = 0
    meas tran t_q when v(word0)=$half_s cross=1 td=2.4e-9
    let offset[index] = gap
    let delay[index] = t_q - t_clock
    if t_q = 0
      let delay[index] = 0
    end
    let this_delay = delay[index]
    echo "flop $direction_s run $&index offset $&gap clock_to_q $&this_delay"
    destroy all
    let index = index + 1
  end

  * TIME CONSTANT
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  let points = 0
  let index = first_fit
  while index lt offsets
    if delay[index] gt 0
      let u = ln(offset[index])
      let sum_x = sum_x + u
      let sum_y = sum_y + delay[index]
      let sum_xx = sum_xx + u*u
      let sum_xy = sum_xy + u*delay[index]
      let points = points + 1
    end
    let index = index + 1
  end
  let slope = (points*sum_xy - sum_x*sum_y)/(points*sum_xx - sum_x*sum_x)
  let intercept = (sum_y - slope*sum_x)/points
  let tau = -slope
  let delay_1ps = intercept + slope*ln(1e-12)
  echo "flop $direction_s tau_s $&tau delay_at_1ps_s $&delay_1ps points $&points"
  let direction = direction + 1
end
.endc
.end
