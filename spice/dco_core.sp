.subckt dco_core CP CN EP EN LP LN VB VSS
.param nx_core=8  ; about 1.7 mA a side at bias code 8
.param c1_side=31.6u  ; 1.5 pF collector to emitter
.param c2_half=23.75u  ; 1.70 pF in two halves, 52 fF below 1.75 pF for the drawn emitter wiring
.param rdq_w=3u
.param rdq_l=0.7u  ; 84 ohm, leaves the DAC mirror headroom at code 15

* CORE PAIR
XQP CP BP EP VSS npn13G2 Nx={nx_core}
XQN CN BN EN VSS npn13G2 Nx={nx_core}

* FEEDBACK CAPACITORS
* C2 sits across the emitters, so the common mode has no Colpitts feedback. It
* is drawn as two halves of 33.6 um square in area with the top plate on EP in
* one and on EN in the other, which keeps the plate loads of the two emitters
* equal.
XC1P CP EP cap_cmim w={c1_side} l={c1_side}
XC1N CN EN cap_cmim w={c1_side} l={c1_side}
XC2A EP EN cap_cmim w={c2_half} l={c2_half}
XC2B EN EP cap_cmim w={c2_half} l={c2_half}

* DE-Q RESISTORS TO L2
XRQP EP LP VSS rppd w={rdq_w} l={rdq_l}
XRQN EN LN VSS rppd w={rdq_w} l={rdq_l}

* BASE BIAS
XRBP VB BP VSS rppd w=2u l=2u  ; 275 ohm from the DAC filter, low for phase noise
XRBN VB BN VSS rppd w=2u l=2u
XCBP BP VSS cap_cmim w=26u l=26u  ; 1 pF, holds the base at AC ground
XCBN BN VSS cap_cmim w=26u l=26u
.ends dco_core
