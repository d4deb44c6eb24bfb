.subckt dco VDCO VSS CP CN EP EN VB COARSE4 COARSE3 COARSE2 COARSE1 COARSE0
+ THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 BIN3 BIN2 BIN1 BIN0
.param f_top=5.2e9 coarse_step=23.5e6 fine_step=240e3 amplitude=0.4 tank_ohms=150

* BANK CODES
* A control that is high connects its capacitance, so it lowers the frequency.
Bcoarse coarse VSS V = 16*u(v(COARSE4)-0.6) + 8*u(v(COARSE3)-0.6) + 4*u(v(COARSE2)-0.6)
+ + 2*u(v(COARSE1)-0.6) + u(v(COARSE0)-0.6)
Bfine fine VSS V = 16*(u(v(THERM0)-0.6) + u(v(THERM1)-0.6) + u(v(THERM2)-0.6) + u(v(THERM3)-0.6)
+ + u(v(THERM4)-0.6) + u(v(THERM5)-0.6) + u(v(THERM6)-0.6))
+ + 8*u(v(BIN3)-0.6) + 4*u(v(BIN2)-0.6) + 2*u(v(BIN1)-0.6) + u(v(BIN0)-0.6)

* PHASE IN CYCLES
Bfreq freq VSS V = {f_top} - {coarse_step}*v(coarse) - {fine_step}*v(fine)
aphase freq phase integrate
.model integrate int(gain=1 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)

* TANK VOLTAGES
Bcp cps VSS V = v(VDCO) + {amplitude}*sin(6.283185307*v(phase))
Bcn cns VSS V = v(VDCO) - {amplitude}*sin(6.283185307*v(phase))
Rcp cps CP {tank_ohms}
Rcn cns CN {tank_ohms}
Bep eps VSS V = 0.35*{amplitude}*sin(6.283185307*v(phase))
Ben ens VSS V = -0.35*{amplitude}*sin(6.283185307*v(phase))
Rep eps EP {tank_ohms}
Ren ens EN {tank_ohms}
Rvb VB VSS 100k
.ends dco
