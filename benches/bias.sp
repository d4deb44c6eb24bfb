* bias cell and both regulators powered up from zero supply

* SUPPLY AND ENABLE
* The supply ramps from zero with the enable pin tied to it through its pad resistance, so the start-up
* circuit must act while every device is still below threshold.
Vdd vdd 0 pwl(0 0 200n {vdd})
Vnominal nominal 0 {vdd}  $ carries the corner's supply into the control section
Ren vdd en 1k

* BIAS CELL
X1 vdd 0 en vref ib0 ib1 ib2 ib3 ib4 bias

* CONSUMER DIODES
* IB4 feeds a narrow diode so that its node sits near the top of the 0.3 to 0.9 V range.
Vm0 ib0 ib0d 0
Vm4 ib4 ib4d 0
XL0 ib0d ib0d 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL1 ib1 ib1 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XL2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XL3 ib3 ib3 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XL4 ib4d ib4d 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 50 uA at about 0.8 V

* RELEASE CHECK
* A second cell has its mirror gate forced from outside, through ngspice's flattened node name, so a DC
* sweep can walk the branch current up to the nominal one.
X2 vdd 0 en vref2 jb0 jb1 jb2 jb3 jb4 bias
XK0 jb0 jb0 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XK1 jb1 jb1 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XK2 jb2 jb2 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XK3 jb3 jb3 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u    $ 50 uA consumer diode
XK4 jb4 jb4 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ 50 uA at about 0.8 V
Vpg x2.pg 0 dc 1.3

* REGULATORS
* Resistors stand in for the rail loads here (DCO about 4 mA, clock rail about 0.15 mA), because a current
* sink would pull an output below ground before its regulator starts.
Xldo_dco vdd 0 vref en vdco ldo
Xldo_clk vdd 0 vref en vclk ldo lag=145u
Rdco vdco 0 225
Rclk vclk 0 6k

.control
* RELEASE POINT
* VREF of the forced cell measures its branch current. Between the release and 95 % of the nominal
* current, node a must stay above b, or the amplifier could hold a state there.
op
let supply_v = v(nominal)
set supply = $&supply_v
alter @vdd[pwl] = [ 0 $supply 1u $supply ]
op
let vref_op = v(vref)
set vref_nominal = $&vref_op
dc vpg $supply 0.2 -2m
meas dc vref_release find v(vref2) when v(x2.k)=0.5 fall=1
let release_pct = 100*vref_release/$vref_nominal
let inside = (v(vref2) gt vref_release) and (v(vref2) lt 0.95*$vref_nominal)
let vab = (v(x2.a) - v(x2.b))*1e3
let vab_min_mv = vecmin(vab + 1e3*(1 - inside))
print release_pct vab_min_mv

* POWER-UP FROM ZERO
alter @vdd[pwl] = [ 0 0 200n $supply ]
tran 1n 6u 0 5n
meas tran vref_v avg v(vref) from=5.5u to=6u
meas tran vdco_v avg v(vdco) from=5.5u to=6u
meas tran vclk_v avg v(vclk) from=5.5u to=6u
meas tran i0 avg i(vm0) from=5.5u to=6u
meas tran i4 avg i(vm4) from=5.5u to=6u
meas tran vib4_v avg v(ib4) from=5.5u to=6u
meas tran vref_peak max v(vref) from=0 to=6u
meas tran vdco_peak max v(vdco) from=0 to=6u
meas tran vclk_peak max v(vclk) from=0 to=6u

* Each time is the last instant outside 1 % of the final value, from the start of the ramp.
let out_bias = abs(v(vref) - vref_v) gt 0.01*vref_v
let out_dco = abs(v(vdco) - vdco_v) gt 0.01*vdco_v
let out_clk = abs(v(vclk) - vclk_v) gt 0.01*vclk_v
let t_bias_us = vecmax(time*out_bias)*1e6
let t_ldo_dco_us = vecmax(time*out_dco)*1e6
let t_ldo_clk_us = vecmax(time*out_clk)*1e6
let ib0_ua = i0*1e6
let ib4_ua = i4*1e6
let vref_overshoot_mv = (vref_peak - vref_v)*1e3
let vdco_overshoot_mv = (vdco_peak - vdco_v)*1e3
let vclk_overshoot_mv = (vclk_peak - vclk_v)*1e3
print vref_v ib0_ua ib4_ua vib4_v vref_overshoot_mv t_bias_us
print vdco_v vclk_v t_ldo_dco_us t_ldo_clk_us vdco_overshoot_mv vclk_overshoot_mv

* SLOW RAMP
* A 20 us ramp lets the start-up circuit let go while the supply is still low.
alter @vdd[pwl] = [ 0 0 20u $supply ]
tran 5n 26u 0 20n
meas tran vref_slow_v avg v(vref) from=25.5u to=26u
print vref_slow_v

* SUPPLY SENSITIVITY
alter @vdd[pwl] = [ 0 1.14 1u 1.14 ]
op
let vlo = v(vref)
set vlo = $&vlo
alter @vdd[pwl] = [ 0 1.26 1u 1.26 ]
op
let vhi = v(vref)
set vhi = $&vhi
let vref_1v14 = $vlo
let vref_1v26 = $vhi
let vref_mv_per_v = ($vhi - $vlo)/0.12*1e3
print vref_1v14 vref_1v26 vref_mv_per_v
.endc
.end
