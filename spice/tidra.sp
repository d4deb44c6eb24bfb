.subckt tidra VDD VSS EN REF OUTP OUTN REFCK DIVRST CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1 BON0
+ CODE3 CODE2 CODE1 CODE0 DACHOLD SEARCH

* BIAS AND RAILS
xbias VDD VSS EN VREF IB0 IB1 IB2 IB3 IB4 bias
xldo_dco VDD VSS VREF EN VDCO ldo
xldo_clk VDD VSS VREF EN VCLK ldo lag=145u

* OSCILLATOR
xdco VDCO VSS CP CN EP EMN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
xdac VDD VSS IB4 CODE3 CODE2 CODE1 CODE0 VB DACHOLD bias_dac
Cw_cp CP VSS 8f  $ wire estimate, tank to divider and buffer
Cw_cn CN VSS 8f  $ wire estimate

* AMPLITUDE SENSE
xpeak VDD VSS EP EMN PEAK PEAKREF peak_detector
xcmp VDD VSS PEAK PEAKREF CMP comparator

* DIVIDER AND OUTPUT
xdiv VDD VCLK VSS CP CN DIVRST IB0 IB1 IB2 DIV divider
xout VDD VSS CP CN OUTP OUTN IB3 cml_buffer

* REFERENCE AND TDC
* SEARCH comes from the logic through a kit inverter on the logic supply, and
* the replica's copy of the release path sits on that supply too.
xref VCLK VSS REF REFB ref_buffer
xstart VCLK VSS VDD REFB SEARCH START start_replica
xtdc VCLK VSS VDD START DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 tdc
xrefck REFCK REFB VDD VSS sg13g2_buf_1
Cw_div DIV VSS 5f  $ wire estimate, divider to TDC
Cw_refb REFB VSS 5f  $ wire estimate, reference to replica and logic
Cw_start START VSS 2f  $ wire estimate, replica beside the TDC
.ends tidra
