divider chain, divide by 32 from the DCO collectors to DIV
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/divider.sp

.param fin=4.896e9

* DCO DRIVE BY CORNER
* The collectors are driven at the amplitude that amp_cal leaves there, peak on each side: 0.42 V at typ and
* fast, and the 0.8 V differential target at slow. The deck sees its corner only through coil_q, which is
* 10 at slow, 11 at typ and 12 at fast. At fast the fallback amplitude (code 15, 1.42 V differential peak)
* is run as well.
.param drive = {coil_q < 10.5 ? 0.40 : 0.42}

* SUPPLY RIPPLE
* One sine on each supply, at 1/256 and 1/128 of the input, so the eight DIV edges read for the count sample
* one and two whole ripple periods and the two sensitivities separate.
.param vdd_ripple = 20m
.param vclk_ripple = 5m
.csparam fin = {fin}
.csparam coil_q = {coil_q}
.csparam vdd_ripple = {vdd_ripple}
.csparam vclk_ripple = {vclk_ripple}

* SUPPLIES AND BIAS
Vdd vdd 0 sin({vdd} {vdd_ripple} {fin/256})
Vclk vclk 0 sin(0.9 {vclk_ripple} {fin/128})
Vlogic vlogic 0 {vdd}
Ib0 vdd ib0 50u
Ib1 vdd ib1 50u
Ib2 vdd ib2 50u

* DCO COLLECTORS BEHIND 100 OHM
Vckp sp 0 sin(0.9 {drive} {fin})
Vckn sn 0 sin(0.9 {-drive} {fin})
Rckp sp ckp 100
Rckn sn ckn 100

* RESET FROM THE LOGIC THROUGH A KIT BUFFER
Vrst rst_logic 0 pwl(0 1.2 1n 1.2 1.1n 0)
Xrstbuf rst rst_logic vlogic 0 sg13g2_buf_1

Xdut vdd vclk 0 ckp ckn rst ib0 ib1 ib2 div divider
Cstop div 0 30f  ; estimate of the TDC STOP input

.tran 4p 66n

.control
let fast = coil_q gt 11.5
let periods = 8
let edges = vector(periods + 1)
let index = vector(periods)

* CALIBRATED AMPLITUDE
run
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_div1 when v(div)=0.45 rise=1
let k = 0
dowhile k le periods
  let rise = k + 2
  meas tran t_edge when v(div)=0.45 rise=$&rise
  let edges[k] = t_edge
  let k = k + 1
end
let ratio = (edges[1,periods] - edges[0,periods - 1]) * fin
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let period_ns = (edges[periods] - edges[0]) / periods * 1e9
let latency_ns = (t_div1 - t_rst) * 1e9

* SUPPLY SENSITIVITY
* Each edge's offset from a period of exactly 32 input cycles is projected on the in-phase part of each
* ripple. Positive means that DIV moves later as the supply rises.
let times = edges[0,periods - 1]
let offset = times - times[0] - index * 32 / fin
let offset = offset - mean(offset)
let vdd_phase = 2 * pi * fin / 256 * times
let vclk_phase = 2 * pi * fin / 128 * times
let vdd_ps_per_mv = 2 * mean(offset * sin(vdd_phase)) / vdd_ripple * 1e9
let vclk_ps_per_mv = 2 * mean(offset * sin(vclk_phase)) / vclk_ripple * 1e9

* LATCH TAILS
let first = edges[0]
let last = edges[periods]
meas tran tail1 min v(xdut.x1.tm) from=$&first to=$&last
meas tran tail2 min v(xdut.x1.ts) from=$&first to=$&last
meas tran tail3 min v(xdut.x2.tm) from=$&first to=$&last
meas tran tail4 min v(xdut.x2.ts) from=$&first to=$&last
meas tran tail5 min v(xdut.x3.tm) from=$&first to=$&last
meas tran tail6 min v(xdut.x3.ts) from=$&first to=$&last
let tails = vector(6)
let tails[0] = tail1
let tails[1] = tail2
let tails[2] = tail3
let tails[3] = tail4
let tails[4] = tail5
let tails[5] = tail6
let tail_min = vecmin(tails)

* POWER AND EDGE
meas tran t_lo when v(div)=0.09 rise=2
meas tran t_hi when v(div)=0.81 rise=2
meas tran i_vdd avg i(vdd) from=$&first to=$&last
meas tran i_vclk avg i(vclk) from=$&first to=$&last
let power_mw = -(i_vdd * mean(v(vdd)) + i_vclk * 0.9) * 1e3
let rise_ps = (t_hi - t_lo) * 1e12
let vdd_ma = -i_vdd * 1e3
let vclk_ua = -i_vclk * 1e6

echo "div_ratio_min = $&ratio_min"
echo "div_ratio_max = $&ratio_max"
echo "div_period_ns = $&period_ns"
echo "release_latency_ns = $&latency_ns"
echo "div_supply_ps_per_mv = $&vdd_ps_per_mv"
echo "div_vclk_ps_per_mv = $&vclk_ps_per_mv"
echo "div_tail_min_v = $&tail_min"
echo "div_power_mw = $&power_mw"
echo "div_rise_ps = $&rise_ps"
echo "div_vdd_ma = $&vdd_ma"
echo "div_vclk_ua = $&vclk_ua"

* FALLBACK AMPLITUDE AT FAST
* Printed under the row's names as well, so that the rows judge this drive too.
if fast
  alterparam drive = 0.71
  reset
  run
  let k = 0
  dowhile k le periods
    let rise = k + 2
    meas tran t_edge when v(div)=0.45 rise=$&rise
    let edges[k] = t_edge
    let k = k + 1
  end
  let ratio = (edges[1,periods] - edges[0,periods - 1]) * fin
  let ratio_min = vecmin(ratio)
  let ratio_max = vecmax(ratio)
  echo "div_ratio_fallback_min = $&ratio_min"
  echo "div_ratio_fallback_max = $&ratio_max"
  echo "div_ratio_min = $&ratio_min"
  echo "div_ratio_max = $&ratio_max"
end
rusage trantime
.endc

.end
