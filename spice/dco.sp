.subckt dco VDCO VSS CP CN EP EN VB COARSE4 COARSE3 COARSE2 COARSE1 COARSE0
+ THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 BIN3 BIN2 BIN1 BIN0
XCORE CP CN EP EN LP LN VB VSS dco_core
XL1 CP CN VDCO VSS coil l=1.46n  ; collector tank, centres the bands on the range at every corner
XL2 LP LN VSS VSS coil l=1.85n  ; emitter tank, near 2.8 GHz with C2
XCOARSE CP CN COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VSS dco_coarse_bank
XFINE VDCO VDCO EP EN THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ BIN3 BIN2 BIN1 BIN0 VSS dco_fine_bank

* TANK WIRE-LOAD ESTIMATE
* The wiring between the drawn cells, from the kit's extraction table (Magic,
* typical style). Collectors run 70 um in TopMetal1 from the coil to the core and
* on to the coarse bank, 3 um wide at 3 um spacing, at 54 aF/um to the substrate
* and 49 aF/um across. Emitters run 120 um in Metal5 from the core to the fine
* bank and the coil, 2 um wide, at 42 aF/um. Each figure is rounded up by about
* a quarter. Everything inside the core and the banks, the fine bank's emitter
* strips with their coupling across among it, comes from their extracted layouts.
Cw_cp CP VSS 4.7f
Cw_cn CN VSS 4.7f
Cw_cc CP CN 4.3f
Cw_ep EP VSS 6f
Cw_en EN VSS 6f
.ends dco
