* ldo regulation, supply rejection and load step

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Xbias vdd 0 vdd vref ib0 ib1 ib2 ib3 ib4 bias

* CONSUMER DIODES
XL0 ib0 ib0 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL1 ib1 ib1 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL3 ib3 ib3 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL4 ib4 ib4 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode

* REGULATOR
Vmq vdd vddl 0
X1 vddl 0 vref vdd vout ldo

* LOAD
* The DCO is replaced by a current sink here, so the load has no supply or voltage dependence of its own.
Iload vout 0 dc 4m pwl(0 4m 2u 4m 2.0001u 2m 4u 2m 4.0001u 6m 6u 6m)

.control
op
let vout_v = v(vout)
let headroom_v = v(vdd) - v(vout)
let iq_ua = (i(vmq) - 4m)*1e6
print vout_v headroom_v iq_ua

ac dec 100 10k 200meg
let psr = -db(v(vout))
meas ac psr_100k_db find psr at=100k
meas ac psr_1m_db find psr at=1meg
meas ac psr_5m_db find psr at=5meg
meas ac psr_20m_db find psr at=20meg
meas ac psr_band min psr from=100k to=5meg
let psr_min_db = psr_band
if psr_5m_db < psr_band
  let psr_min_db = psr_5m_db
end
if psr_100k_db < psr_min_db
  let psr_min_db = psr_100k_db
end
print psr_min_db

alter iload dc=0.5m
op
let v05 = v(vout)
set v05 = $&v05
alter iload dc=8m
op
let v8 = v(vout)
set v8 = $&v8
let load_reg_mv = ($v05 - $v8)*1e3
print load_reg_mv

tran 0.1n 6u 0 1n
meas tran v6 avg v(vout) from=5.5u to=6u
meas tran vmin min v(vout) from=4u to=5u
meas tran vmax max v(vout) from=4.01u to=6u
let droop_mv = (v6 - vmin)*1e3
let ring_mv = (vmax - v6)*1e3
let band = v6 - 1m
meas tran t_settle when v(vout)=band cross=last from=4u to=6u
let settle_ns = (t_settle - 4u)*1e9
print droop_mv ring_mv settle_ns
.endc
.end
