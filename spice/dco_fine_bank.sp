.subckt dco_fine_cell VKP VKN EP EN G VSS units=1
.param side=1.30u  ; about 1.3 fF differential a unit, LSB under 300 kHz at slow

* SWITCHED MIM PAIRS ON THE EMITTERS
* A cell is drawn as whole unit cells with their plates strapped together, so
* each MIM carries m equal to the cell's units.
* The emitters swing about 0.3 of the collectors, so a unit here pulls about
* 0.1 of its capacitance on the tank.
XCP EP AP cap_cmim w={side} l={side} m={units}
XCN EN AN cap_cmim w={side} l={side} m={units}

* SWITCH AND PLATE BIAS
* The pull-down grounds both plates through the switch while the cell is on.
* While it is off, the keepers hold both plates at the DCO rail, so the switch
* sits at Vgs = -0.9 V and the off capacitance does not depend on earlier codes.
* The keepers are fed from the rail and not from the collectors, which would
* load the emitter tap with the collector swing.
* Each MOS is drawn as one finger as wide as the cell's units together (1 um
* a unit for the switch, 0.15 um for the others). Magic extracts every finger
* of a multi-finger device on its own, and a finger a unit would put 508 MOS
* into every DCO deck instead of 44. Junctions are the drawing's 0.34 um
* contact strips on both sides.
XSW AP G AN VSS sg13_lv_nmos w={units*1u} l=0.13u ng=1 as={units*0.34p} ad={units*0.34p}
+ ps={units*2u+0.68u} pd={units*2u+0.68u}
XPD AP G VSS VSS sg13_lv_nmos w={units*0.15u} l=0.13u ng=1 as={units*0.051p} ad={units*0.051p}
+ ps={units*0.3u+0.68u} pd={units*0.3u+0.68u}  ; carries no signal current
XKP AP G VKP VKP sg13_lv_pmos w={units*0.15u} l=1u ng=1 as={units*0.051p} ad={units*0.051p}
+ ps={units*0.3u+0.68u} pd={units*0.3u+0.68u}  ; about 150 kohm a unit, long to keep the off-state loss low
XKN AN G VKN VKN sg13_lv_pmos w={units*0.15u} l=1u ng=1 as={units*0.051p} ad={units*0.051p}
+ ps={units*0.3u+0.68u} pd={units*0.3u+0.68u}
.ends dco_fine_cell

.subckt dco_fine_bank VKP VKN EP EN THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ BIN3 BIN2 BIN1 BIN0 VSS
* BINARY LSBS
XB0 VKP VKN EP EN BIN0 VSS dco_fine_cell units=1
XB1 VKP VKN EP EN BIN1 VSS dco_fine_cell units=2
XB2 VKP VKN EP EN BIN2 VSS dco_fine_cell units=4
XB3 VKP VKN EP EN BIN3 VSS dco_fine_cell units=8

* THERMOMETER MSBS
XT0 VKP VKN EP EN THERM0 VSS dco_fine_cell units=16
XT1 VKP VKN EP EN THERM1 VSS dco_fine_cell units=16
XT2 VKP VKN EP EN THERM2 VSS dco_fine_cell units=16
XT3 VKP VKN EP EN THERM3 VSS dco_fine_cell units=16
XT4 VKP VKN EP EN THERM4 VSS dco_fine_cell units=16
XT5 VKP VKN EP EN THERM5 VSS dco_fine_cell units=16
XT6 VKP VKN EP EN THERM6 VSS dco_fine_cell units=16
.ends dco_fine_bank
