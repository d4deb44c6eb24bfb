.subckt dco VDCO VSS CP CN EP EN VB COARSE4 COARSE3 COARSE2 COARSE1 COARSE0
+ THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 BIN3 BIN2 BIN1 BIN0

* BANK CODES
* A control that is high connects its capacitance, so a code bit is the control inverted.
Bcoarse coarse VSS V = 16*u(0.6-v(COARSE4)) + 8*u(0.6-v(COARSE3)) + 4*u(0.6-v(COARSE2))
+ + 2*u(0.6-v(COARSE1)) + u(0.6-v(COARSE0))
Bfine fine VSS V = 16*(u(0.6-v(THERM0)) + u(0.6-v(THERM1)) + u(0.6-v(THERM2)) + u(0.6-v(THERM3))
+ + u(0.6-v(THERM4)) + u(0.6-v(THERM5)) + u(0.6-v(THERM6)))
+ + 8*u(0.6-v(BIN3)) + 4*u(0.6-v(BIN2)) + 2*u(0.6-v(BIN1)) + u(0.6-v(BIN0))

* FREQUENCY ON THE TANK NODES
* The tank nodes carry the frequency as a differential voltage (bdco_hz_per_v), not
* the 4.8 GHz waveform, so the run needs no time step of a few picoseconds. The
* behavioural divider integrates it. Buffer and detector see a DC level.
Bcp cps VSS V = v(VDCO) + 0.5*({bdco_f_preset} + {bdco_fine_step}*(v(fine) - {bdco_fine_preset})
+ + {bdco_coarse_step}*(v(coarse) - {bdco_coarse_preset})) / {bdco_hz_per_v}
Bcn cns VSS V = v(VDCO) - 0.5*({bdco_f_preset} + {bdco_fine_step}*(v(fine) - {bdco_fine_preset})
+ + {bdco_coarse_step}*(v(coarse) - {bdco_coarse_preset})) / {bdco_hz_per_v}
Rcp cps CP 10
Rcn cns CN 10
Rep EP VSS 10k
Ren EN VSS 10k
Rvb VB VSS 100k
.ends dco
