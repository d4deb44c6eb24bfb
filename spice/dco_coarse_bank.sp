.subckt dco_coarse_cell CP CN G VSS k=1
.param c_unit=18.1e-15  ; step of about 98 fine LSB, bands overlap over 20 %
.param c_trim=0.41e-15  ; every cell carries a fixed off-state parasitic, so each gets this much more MIM
.param side={(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*(k*c_unit + c_trim)))/3e-15*1e-6}
.param w_unit=6u  ; on-resistance traded against off capacitance
.param w_pull=0.3u  ; carries no signal current

* SWITCHED MIM PAIR
XCP CP AP cap_cmim w={side} l={side}  ; square MIM of k*c_unit + c_trim
XCN CN AN cap_cmim w={side} l={side}

* SWITCH AND PLATE BIAS
* A small pull-down grounds both plates through the switch while it is on. While
* it is off, a small PMOS from each collector holds its plate at the collector's DC,
* so the switch sits at Vgs = -0.9 V and no charge injected at turn-off is left
* on a floating plate.
* Junctions are given per unit cell and scale with k, so the cells stay binary
* weighted. They do not follow the kit's shared-diffusion formula.
XSW AP G AN VSS sg13_lv_nmos w={k*w_unit} l=0.13u ng={k*2}  ; two 3 um fingers a unit
+ as={k*w_unit*0.3u} ad={k*w_unit*0.3u} ps={k*(2*w_unit+1.2u)} pd={k*(2*w_unit+1.2u)}
XPD AP G VSS VSS sg13_lv_nmos w={k*w_pull} l=0.13u ng={k}
+ as={k*w_pull*0.3u} ad={k*w_pull*0.3u} ps={k*(2*w_pull+0.6u)} pd={k*(2*w_pull+0.6u)}
XKP AP G CP CP sg13_lv_pmos w={k*0.15u} l=0.13u ng={k}  ; minimum size, settles a plate in about 0.2 ns
+ as={k*0.15u*0.3u} ad={k*0.15u*0.3u} ps={k*0.9u} pd={k*0.9u}
XKN AN G CN CN sg13_lv_pmos w={k*0.15u} l=0.13u ng={k}  ; minimum size, settles a plate in about 0.2 ns
+ as={k*0.15u*0.3u} ad={k*0.15u*0.3u} ps={k*0.9u} pd={k*0.9u}
.ends dco_coarse_cell

.subckt dco_coarse_bank CP CN COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VSS
X0 CP CN COARSE0 VSS dco_coarse_cell k=1
X1 CP CN COARSE1 VSS dco_coarse_cell k=2
X2 CP CN COARSE2 VSS dco_coarse_cell k=4
X3 CP CN COARSE3 VSS dco_coarse_cell k=8
X4 CP CN COARSE4 VSS dco_coarse_cell k=16
.ends dco_coarse_bank
