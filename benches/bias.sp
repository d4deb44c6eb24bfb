* bias start-up and supply sensitivity

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 500n 0 501n 1.2)

* BIAS CELL
X1 vdd 0 en vref ib0 ib1 ib2 ib3 ib4 bias

* CONSUMER DIODES
* IB4 feeds a narrow diode so that its node sits near the top of the 0.3 to 0.9 V range.
Vm0 ib0 ib0d 0
Vm1 ib1 ib1d 0
Vm2 ib2 ib2d 0
Vm3 ib3 ib3d 0
Vm4 ib4 ib4d 0
XL0 ib0d ib0d 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL1 ib1d ib1d 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL2 ib2d ib2d 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL3 ib3d ib3d 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL4 ib4d ib4d 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 50 uA at about 0.8 V

.control
tran 1n 6u 0 5n
meas tran vref_v avg v(vref) from=5.5u to=6u
meas tran i0 avg i(vm0) from=5.5u to=6u
meas tran i1 avg i(vm1) from=5.5u to=6u
meas tran i2 avg i(vm2) from=5.5u to=6u
meas tran i3 avg i(vm3) from=5.5u to=6u
meas tran i4 avg i(vm4) from=5.5u to=6u
meas tran vib4_v avg v(ib4) from=5.5u to=6u
meas tran voff avg v(vref) from=400n to=500n
meas tran ioff avg i(vm0) from=400n to=500n
meas tran idd avg i(vdd) from=5.5u to=6u
let vlow = 0.99*vref_v
meas tran t_up when v(vref)=vlow rise=1
let startup_ns = (t_up - 500.5n)*1e9
let ib0_ua = i0*1e6
let ib4_ua = i4*1e6
let vref_off_mv = voff*1e3
let ib0_off_na = ioff*1e9
let iq_ua = (-idd - i0 - i1 - i2 - i3 - i4)*1e6
let pq_uw = iq_ua*mean(v(vdd))
print vref_v ib0_ua ib4_ua vib4_v startup_ns vref_off_mv ib0_off_na iq_ua pq_uw

alter ven dc=1.2
alter vdd dc=1.14
op
let vlo = v(vref)
set vlo = $&vlo
alter vdd dc=1.26
op
let vhi = v(vref)
set vhi = $&vhi
let vref_1v14 = $vlo
let vref_1v26 = $vhi
let vref_mv_per_v = ($vhi - $vlo)/0.12*1e3
print vref_1v14 vref_1v26 vref_mv_per_v
.endc
.end
