.subckt coil A B CT SUB l=1.5n q={coil_q} k=0.6
.param f_q=4.8e9  ; q is quoted at the carrier
.param r_half={3.14159265*f_q*l/q}
.param c_sub={7e-15 + 6e-6*l}  ; estimate, grows with the turns
.param r_sub=400  ; substrate spreading estimate

* SERIES HALVES
* The halves are coupled, so the common mode sees far less inductance than the
* differential mode, as in a centre-tapped spiral.
L_a A na {l/(2*(1+k))}  ; differential inductance is l
R_a na CT {r_half}  ; loss for q at f_q
L_b nb B {l/(2*(1+k))}
R_b CT nb {r_half}
K_ab L_a L_b {k}

* SUBSTRATE SHUNT
C_sa A sa {c_sub}
R_sa sa SUB {r_sub}
C_sb B sb {c_sub}
R_sb sb SUB {r_sub}
C_sc CT sc {c_sub}
R_sc sc SUB {r_sub}
.ends coil
