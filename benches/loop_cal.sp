* SUPPLY AND PINS
Vvdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vrst RSTN 0 PWL(0 0 {t_release} 0 {t_release + 100p} {vdd})

* REFERENCE, 50 ohm source with 100 ps edges
Vref REFSRC 0 PULSE(0 {vdd} 1n 100p 100p {ref_period / 2 - 100p} {ref_period})
Rref REFSRC REF 50

* OSCILLATOR WITH ITS RAIL, DAC AND DETECTOR
xbias VDD 0 EN VREF IB0 IB1 IB2 IB3 IB4 bias
xldo_dco VDD 0 VREF EN VDCO ldo
xdco VDCO 0 CP CN EP EMN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
xdac VDD 0 IB4 CODE3 CODE2 CODE1 CODE0 VB bias_dac
xpeak VDD 0 EP EMN PEAK PEAKREF peak_detector
xcmp VDD 0 PEAK PEAKREF CMP comparator
Cw_cp CP 0 8f  $ wire estimate
Cw_cn CN 0 8f  $ wire estimate

* TANK LOADS
* The divider is held in reset during calibration, so its first two stages stand for it here.
xdiv1 VDD 0 CP CN D1P D1N DIVRST IB0 cml_div2
xdiv2 VDD 0 D1P D1N D2P D2N DIVRST IB1 cml_div2
xout VDD 0 CP CN OUTP OUTN IB3 cml_buffer
Cout_p OUTP 0 150f
Cout_n OUTN 0 150f

* REFERENCE TO THE LOGIC
* The TDC path plays no part in calibration, so the logic is clocked straight
* from the reference pin through a kit buffer.
xrefck REFCK REF VDD 0 sg13g2_buf_1

* LOGIC AND REGISTER PORT
xctrl VDD 0 REFCK RSTN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL LOOPEN TRACK
+ PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1 BON0
+ CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE AUTO DACHOLD RANGEFAIL SEARCH ctrl
Vauto AUTO 0 0
Vq0 Q0 0 0
Vq1 Q1 0 0
Vq2 Q2 0 0
Vq3 Q3 0 0
Vq4 Q4 0 0
Vq5 Q5 0 0
Vq6 Q6 0 0
Vq7 Q7 0 0
Vq8 Q8 0 0
Vmode MODE 0 0
Vruncal RUNCAL 0 {vdd}
Vloopen LOOPEN 0 0
Vtrack TRACK 0 {vdd}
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
Vpb3 PB3 0 0
Vpb2 PB2 0 0
Vpb1 PB1 0 0
Vpb0 PB0 0 0

* START-UP STATE
* The series MIM nodes of the banks and the bridge nodes of the logic have no DC
* path, and the DC solution fails without one.
.option rshunt=1e9
.ic v(cp)={0.9 + 0.05} v(cn)={0.9 - 0.05}
