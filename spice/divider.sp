.subckt divider VDD VCLK VSS CKP CKN RST IB0 IB1 IB2 DIV

* CML DIVIDE BY 8
X1 VDD VSS CKP CKN ck2p ck2n RST IB0 cml_div2
X2 VDD VSS ck2p ck2n ck1p ck1n RST IB1 cml_div2
X3 VDD VSS ck1p ck1n ck600p ck600n RST IB2 cml_div2
Cw2p ck2p VSS 5f  ; wire estimate
Cw2n ck2n VSS 5f  ; wire estimate
Cw1p ck1p VSS 5f  ; wire estimate
Cw1n ck1n VSS 5f  ; wire estimate
Cw6p ck600p VSS 5f  ; wire estimate
Cw6n ck600n VSS 5f  ; wire estimate

* CMOS DIVIDE BY 4 AND RETIMING ON THE CLOCK RAIL
X4 VCLK VSS ck600p ck600n ck600 IB2 cml2cmos
X5 VCLK VSS ck600 RST div150 tspc_div4
X6 VCLK VSS div150 ck600 RST DIV retime
Cwck ck600 VSS 5f  ; wire estimate
Cwdv div150 VSS 3f  ; wire estimate

.ends divider
