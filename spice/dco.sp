.subckt dco VDCO VSS CP CN EP EN VB COARSE4 COARSE3 COARSE2 COARSE1 COARSE0
+ THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 BIN3 BIN2 BIN1 BIN0
XCORE CP CN EP EN LP LN VB VSS dco_core
XL1 CP CN VDCO VSS coil l=1.56n  ; collector tank, 4.4 to 5.2 GHz with the banks
XL2 LP LN VSS VSS coil l=1.85n  ; emitter tank, near 2.8 GHz with C2
XCOARSE CP CN COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VSS dco_coarse_bank
XFINE CP CN EP EN THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ BIN3 BIN2 BIN1 BIN0 VSS dco_fine_bank
.ends dco
