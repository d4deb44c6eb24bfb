.subckt dco_fine_cell EP EN G VSS k=1
.param side_unit=1.19u  ; about 1.1 fF differential a unit, LSB under 300 kHz
.param c_unit={1.5e-15*side_unit*side_unit*1e12 + 0.04e-15*4*side_unit*1e6}
.param c_trim=0.12e-15  ; every cell carries a fixed off-state parasitic, so each gets this much more MIM
.param side={(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*(k*c_unit + c_trim)))/3e-15*1e-6}
.param w_unit=1.0u  ; on-resistance traded against off capacitance
.param w_pull=0.15u  ; minimum width, carries no signal current

* SWITCHED MIM PAIR ON THE EMITTERS
* The emitters swing about 0.3 of the collectors, so a unit here pulls about
* 0.1 of its capacitance on the tank.
XCP EP AP cap_cmim w={side} l={side}  ; square MIM of k*c_unit + c_trim
XCN EN AN cap_cmim w={side} l={side}

* SWITCH AND PULL-DOWN
* Area, width and junctions scale together with k so that 16 units equal 15 plus
* one. The junctions are therefore given per unit and do not follow the kit's
* shared-diffusion formula. The pull-down grounds both plates while the cell is
* on. Off plates rest on the junctions and the gate.
XSW AP G AN VSS sg13_lv_nmos w={k*w_unit} l=0.13u ng={k}
+ as={k*w_unit*0.3u} ad={k*w_unit*0.3u} ps={k*(2*w_unit+0.6u)} pd={k*(2*w_unit+0.6u)}
XPD AP G VSS VSS sg13_lv_nmos w={k*w_pull} l=0.13u ng={k}
+ as={k*w_pull*0.3u} ad={k*w_pull*0.3u} ps={k*(2*w_pull+0.6u)} pd={k*(2*w_pull+0.6u)}
.ends dco_fine_cell

.subckt dco_fine_bank CP CN EP EN THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ BIN3 BIN2 BIN1 BIN0 VSS
* BINARY LSBS
XB0 EP EN BIN0 VSS dco_fine_cell k=1
XB1 EP EN BIN1 VSS dco_fine_cell k=2
XB2 EP EN BIN2 VSS dco_fine_cell k=4
XB3 EP EN BIN3 VSS dco_fine_cell k=8

* THERMOMETER MSBS, 16 UNITS EACH
XT0 EP EN THERM0 VSS dco_fine_cell k=16
XT1 EP EN THERM1 VSS dco_fine_cell k=16
XT2 EP EN THERM2 VSS dco_fine_cell k=16
XT3 EP EN THERM3 VSS dco_fine_cell k=16
XT4 EP EN THERM4 VSS dco_fine_cell k=16
XT5 EP EN THERM5 VSS dco_fine_cell k=16
XT6 EP EN THERM6 VSS dco_fine_cell k=16
.ends dco_fine_bank
