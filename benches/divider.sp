divider chain, divide by 32 from the DCO collectors to DIV
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/divider.sp

.param fin=4.896e9

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vclk vclk 0 0.9
Vlogic vlogic 0 {vdd}
Ib0 vdd ib0 50u
Ib1 vdd ib1 50u
Ib2 vdd ib2 50u

* DCO COLLECTORS, 0.4 V PEAK EACH SIDE BEHIND 100 OHM
Vckp sp 0 sin(0.9 0.4 {fin})
Vckn sn 0 sin(0.9 -0.4 {fin})
Rckp sp ckp 100
Rckn sn ckn 100

* RESET FROM THE LOGIC THROUGH A KIT BUFFER
Vrst rst_logic 0 pwl(0 1.2 3n 1.2 3.1n 0)
Xrstbuf rst rst_logic vlogic 0 sg13g2_buf_1

Xdut vdd vclk 0 ckp ckn rst ib0 ib1 ib2 div divider
Cstop div 0 30f  ; estimate of the TDC STOP input

.tran 4p 31n

.control

* 4.896 GHz
run
let vsupply = v(vdd)[0]
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_div1 when v(div)=0.45 rise=1
meas tran t_div2 when v(div)=0.45 rise=2
meas tran t_div4 when v(div)=0.45 rise=4
meas tran t_lo when v(div)=0.09 rise=2
meas tran t_hi when v(div)=0.81 rise=2
meas tran i_vdd avg i(vdd) from=$&t_div2 to=$&t_div4
meas tran i_vclk avg i(vclk) from=$&t_div2 to=$&t_div4
let period = (t_div4 - t_div2) / 2
let ratio = period * 4.896e9
let period_ns = period * 1e9
let latency_ns = (t_div1 - t_rst) * 1e9
let power_mw = -(i_vdd * vsupply + i_vclk * 0.9) * 1e3
let rise_ps = (t_hi - t_lo) * 1e12
let vdd_ma = -i_vdd * 1e3
let vclk_ua = -i_vclk * 1e6
echo "div_ratio = $&ratio"
echo "div_period_ns = $&period_ns"
echo "release_latency_ns = $&latency_ns"
echo "div_power_mw = $&power_mw"
echo "div_rise_ps = $&rise_ps"
echo "div_vdd_ma = $&vdd_ma"
echo "div_vclk_ua = $&vclk_ua"

* 4.4 GHz
alterparam fin = 4.4e9
reset
run
let vsupply = v(vdd)[0]
meas tran t_rst when v(rst)=0.6 fall=1
meas tran t_div1 when v(div)=0.45 rise=1
meas tran t_div2 when v(div)=0.45 rise=2
meas tran t_div4 when v(div)=0.45 rise=4
meas tran t_lo when v(div)=0.09 rise=2
meas tran t_hi when v(div)=0.81 rise=2
meas tran i_vdd avg i(vdd) from=$&t_div2 to=$&t_div4
meas tran i_vclk avg i(vclk) from=$&t_div2 to=$&t_div4
let period = (t_div4 - t_div2) / 2
let ratio = period * 4.4e9
let period_ns = period * 1e9
let latency_ns = (t_div1 - t_rst) * 1e9
let power_mw = -(i_vdd * vsupply + i_vclk * 0.9) * 1e3
let rise_ps = (t_hi - t_lo) * 1e12
echo "div_ratio_4g4 = $&ratio"
echo "div_period_4g4_ns = $&period_ns"
echo "release_latency_4g4_ns = $&latency_ns"
echo "div_power_4g4_mw = $&power_mw"
echo "div_rise_4g4_ps = $&rise_ps"
rusage trantime
.endc

.end
