.subckt dco_coarse_cell CP CN G VSS units=1
.param side=3.5u  ; 19 fF a unit and side, a step of 74 to 96 fine LSB

* SWITCHED MIM PAIRS
* A cell is drawn as whole unit cells with their plates strapped together, so
* every kit device carries m equal to the cell's units.
XCP CP AP cap_cmim w={side} l={side} m={units}
XCN CN AN cap_cmim w={side} l={side} m={units}

* SWITCH AND PLATE BIAS
* The pull-down grounds both plates through the switch while the cell is on.
* While it is off, a PMOS from each collector holds its plate at the collector's
* DC, so the switch sits at Vgs = -0.9 V and no charge injected at turn-off is
* left on a floating plate.
* The switch is drawn as two single fingers of 3 um a unit, since Magic
* extracts each finger of a PCell as a device of its own and one finger of
* 6 um a unit does not fit along a cell.
XSWA AP G AN VSS sg13_lv_nmos w={3u*units} l=0.13u ng=1 as={1.02p*units} ad={0.57p*units} ps={6.68u*units} pd={3.38u*units}  ; on-resistance traded against off capacitance
XSWB AN G AP VSS sg13_lv_nmos w={3u*units} l=0.13u ng=1 as={0.57p*units} ad={1.02p*units} ps={3.38u*units} pd={6.68u*units}
XPD AP G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u m={units}  ; carries no signal current
XKP AP G CP CP sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m={units}  ; settles a plate in about 0.2 ns
XKN AN G CN CN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m={units}
.ends dco_coarse_cell

.subckt dco_coarse_bank CP CN COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VSS
X0 CP CN COARSE0 VSS dco_coarse_cell units=1
X1 CP CN COARSE1 VSS dco_coarse_cell units=2
X2 CP CN COARSE2 VSS dco_coarse_cell units=4
X3 CP CN COARSE3 VSS dco_coarse_cell units=8
X4 CP CN COARSE4 VSS dco_coarse_cell units=16
.ends dco_coarse_bank
