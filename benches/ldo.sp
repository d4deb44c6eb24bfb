* ldo regulation, supply rejection, loop gain and load step at both rail loads

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Xbias vdd 0 vdd vref ib0 ib1 ib2 ib3 ib4 bias

* CONSUMER DIODES
XL0 ib0 ib0 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL1 ib1 ib1 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL3 ib3 ib3 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode
XL4 ib4 ib4 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 50 uA consumer diode

* DCO RAIL
* The DCO is replaced by a current sink here, so the load has no supply or voltage dependence of its own.
Vmq vdd vddl 0
X1 vddl 0 vref vdd vout ldo
Iload vout 0 dc 4m pwl(0 4m 0.05u 4m 0.0501u 2m 0.2u 2m 0.2001u 6m)
Iprobe1 vout 0 dc 0 ac 0

* CLOCK RAIL
* Pulses of 1.6 mA and 200 ps at 612 MHz on 50 uA of static current give the 0.15 mA that the reference
* buffer, TDC, cml2cmos, TSPC divider and retime flop draw. AC runs see the 0.15 mA mean.
X3 vdd 0 vref vdd vclk ldo lag=145u
Vclk_load vclk vclkl 0
Iclk vclkl 0 dc 0.15m pulse(50u 1.65m 0 100p 100p 1p {1/612meg})
Iprobe3 vclk 0 dc 0 ac 0

* LOOP GAIN COPIES
* Each copy is closed at DC, and a 1 F capacitor ties its feedback node to the AC drive, so the loop is
* open in the AC runs. The capacitor reaches the node inside the cell through ngspice's flattened name.
X2 vdd 0 vref vdd vout2 ldo
Iload2 vout2 0 dc 4m
Cbrk2 x2.fb inj2 1
Vinj2 inj2 0 dc 0 ac 0
X4 vdd 0 vref vdd vclk4 ldo lag=145u
Iload4 vclk4 0 dc 0.15m
Cbrk4 x4.fb inj4 1
Vinj4 inj4 0 dc 0 ac 0

* An ideal sink can hold an output below ground while its regulator is off, so the DC solution is seeded.
.nodeset v(vout)=0.9 v(vout2)=0.9 v(vclk)=0.9 v(vclk4)=0.9
.nodeset v(x1.x)=0.7 v(x2.x)=0.7 v(x3.x)=0.8 v(x4.x)=0.8 v(x1.pg)=0.75 v(x2.pg)=0.75 v(x3.pg)=0.85 v(x4.pg)=0.85

.control
* OPERATING POINT
op
let vout_v = v(vout)
let headroom_v = v(vdd) - v(vout)
let iq_ua = (i(vmq) - 4m)*1e6
let vclk_v = v(vclk)
set vclk_op = $&vclk_v
print vout_v headroom_v iq_ua vclk_v

* SUPPLY REJECTION
ac dec 50 10k 1g
let psr = -db(v(vout))
let psr_phase = 180/pi*ph(v(vout))
let clk_psr = -db(v(vclk))
let clk_psr_phase = 180/pi*ph(v(vclk))
meas ac psr_100k_db find psr at=100k
meas ac psr_1m_db find psr at=1meg
meas ac psr_5m_db find psr at=5meg
meas ac psr_20m_db find psr at=20meg
meas ac psr_100k_deg find psr_phase at=100k
meas ac psr_1m_deg find psr_phase at=1meg
meas ac psr_5m_deg find psr_phase at=5meg
meas ac psr_20m_deg find psr_phase at=20meg
meas ac psr_band min psr from=100k to=5meg
meas ac clk_psr_100k_db find clk_psr at=100k
meas ac clk_psr_1m_db find clk_psr at=1meg
meas ac clk_psr_5m_db find clk_psr at=5meg
meas ac clk_psr_20m_db find clk_psr at=20meg
meas ac clk_psr_100k_deg find clk_psr_phase at=100k
meas ac clk_psr_1m_deg find clk_psr_phase at=1meg
meas ac clk_psr_5m_deg find clk_psr_phase at=5meg
meas ac clk_psr_20m_deg find clk_psr_phase at=20meg
meas ac clk_psr_band min clk_psr from=100k to=5meg
let psr_min_db = psr_band
if psr_5m_db < psr_min_db
  let psr_min_db = psr_5m_db
end
if psr_100k_db < psr_min_db
  let psr_min_db = psr_100k_db
end
let clk_psr_min_db = clk_psr_band
if clk_psr_5m_db < clk_psr_min_db
  let clk_psr_min_db = clk_psr_5m_db
end
if clk_psr_100k_db < clk_psr_min_db
  let clk_psr_min_db = clk_psr_100k_db
end
print psr_min_db clk_psr_min_db

* DIVIDER RATIO
* Current driven into each closed rail gives the divider's ratio with the amplifier input on it, free of
* the supply's own coupling into the feedback node.
alter @vdd[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe3[acmag] = 1
ac dec 50 10k 1g
let beta_dco = v(x1.fb)/v(vout)
let beta_clk = v(x3.fb)/v(vclk)
set divider_plot = $curplot
alter @iprobe1[acmag] = 0
alter @iprobe3[acmag] = 0

* PHASE MARGIN, DCO RAIL
* Loop gain at each load is the return through the divider, scaled by the divider's ratio.
alter @vinj2[acmag] = 1
set pm_min = 180
foreach load 0.5m 1m 4m 8m
  alter iload2 dc = $load
  ac dec 50 10k 1g
  let loop = -v(vout2)*{$divider_plot}.beta_dco
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_cross when loop_db=0 cross=last
  meas ac deg_cross find loop_deg at=f_cross
  let margin = 180 + deg_cross - 360*floor((deg_cross + 360)/360)
  echo "dco rail at $load: crossover $&f_cross Hz, margin $&margin deg"
  if margin < $pm_min
    set pm_min = $&margin
  end
end
alter iload2 dc = 4m
alter @vinj2[acmag] = 0
let pm_min_deg = $pm_min
print pm_min_deg

* PHASE MARGIN, CLOCK RAIL
alter @vinj4[acmag] = 1
set clk_pm_min = 180
foreach load 0.1m 0.15m 0.2m
  alter iload4 dc = $load
  ac dec 50 10k 1g
  let loop = -v(vclk4)*{$divider_plot}.beta_clk
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_cross when loop_db=0 cross=last
  meas ac deg_cross find loop_deg at=f_cross
  let margin = 180 + deg_cross - 360*floor((deg_cross + 360)/360)
  echo "clock rail at $load: crossover $&f_cross Hz, margin $&margin deg"
  if margin < $clk_pm_min
    set clk_pm_min = $&margin
  end
end
alter @vinj4[acmag] = 0
let clk_pm_min_deg = $clk_pm_min
print clk_pm_min_deg

* LOAD REGULATION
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

* LOAD STEP AND CLOCK-RAIL PULSES
tran 50p 0.45u 0 50p
meas tran v6 avg v(vout) from=0.4u to=0.45u
meas tran vmin min v(vout) from=0.2u to=0.3u
meas tran vmax max v(vout) from=0.21u to=0.45u
let droop_mv = (v6 - vmin)*1e3
let ring_mv = (vmax - v6)*1e3
let band = v6 - 1m
meas tran t_settle when v(vout)=band cross=last from=0.2u to=0.45u
let settle_ns = (t_settle - 0.2u)*1e9
meas tran clk_load avg i(vclk_load) from=0.4u to=0.45u
meas tran clk_mean avg v(vclk) from=0.4u to=0.45u
meas tran clk_low min v(vclk) from=0.4u to=0.45u
meas tran clk_high max v(vclk) from=0.4u to=0.45u
let clk_load_ma = clk_load*1e3
let clk_ripple_mv = (clk_high - clk_low)*1e3
let clk_shift_mv = (clk_mean - $vclk_op)*1e3
print droop_mv ring_mv settle_ns clk_load_ma clk_ripple_mv clk_shift_mv
.endc
.end
