* SUPPLY AND PINS
Vvdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vrst RSTN 0 PWL(0 0 {t_release} 0 {t_release + 100p} {vdd})

* REFERENCE
* The deck that includes this body defines Vref on REFSRC, a PWL of 100 ps edges.
Rref REFSRC REF 50

* PLL
xt VDD 0 EN REF OUTP OUTN REFCK DIVRST CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1 BON0
+ CODE3 CODE2 CODE1 CODE0 DACHOLD SEARCH tidra
Cout_p OUTP 0 150f
Cout_n OUTN 0 150f

* LOGIC AND REGISTER PORT
xctrl VDD 0 REFCK RSTN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL LOOPEN TRACK
+ PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1 BON0
+ CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE AUTO DACHOLD RANGEFAIL SEARCH ctrl
Vauto AUTO 0 0
Vmode MODE 0 0
Vruncal RUNCAL 0 0
Vloopen LOOPEN 0 {loop_enable * vdd}
Vtrack TRACK 0 {track * vdd}
Vpc4 PC4 0 {coarse4 * vdd}
Vpc3 PC3 0 {coarse3 * vdd}
Vpc2 PC2 0 {coarse2 * vdd}
Vpc1 PC1 0 {coarse1 * vdd}
Vpc0 PC0 0 {coarse0 * vdd}
Vpf6 PF6 0 {fine6 * vdd}
Vpf5 PF5 0 {fine5 * vdd}
Vpf4 PF4 0 {fine4 * vdd}
Vpf3 PF3 0 {fine3 * vdd}
Vpf2 PF2 0 {fine2 * vdd}
Vpf1 PF1 0 {fine1 * vdd}
Vpf0 PF0 0 {fine0 * vdd}
Vpb3 PB3 0 {bias3 * vdd}
Vpb2 PB2 0 {bias2 * vdd}
Vpb1 PB1 0 {bias1 * vdd}
Vpb0 PB0 0 {bias0 * vdd}

* START-UP STATE
* The series MIM nodes of the banks and the bridge nodes of the logic have no DC
* path, and the DC solution fails without one.
.option rshunt=1e9
* The logic's outputs are unknown in the DC solution, where the DAC sees code 0.
* The bias code lines are held at the preset code there instead, because the
* DAC's replica and hold capacitor take microseconds to follow a code change and
* the DCO would drift by tens of fine steps through the run.
.ic v(CODE3)={bias3*vdd} v(CODE2)={bias2*vdd} v(CODE1)={bias1*vdd} v(CODE0)={bias0*vdd}
.ic v(xt.cp)={0.9 + 0.05} v(xt.cn)={0.9 - 0.05}
* With start_replica in the top level the DC solution failed at slow in every
* stepping method. A hint on SEARCH and the replica, at the levels the unknown
* logic outputs give them, lets dynamic gmin stepping converge again.
.nodeset v(search)={vdd} v(xt.start)=0 v(xt.xstart.mid)=0.9 v(xt.xstart.copy)=0
