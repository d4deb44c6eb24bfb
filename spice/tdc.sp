.subckt tdc VDD VSS VDDL START STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* SIGN ARBITER
* The arbiter clock gates load STOP more than the data gate loads START, and
* the slower STOP edge alone moved the lock point by 8 ps. The dummy gate
* evens the two pin loads.
Xsign VDD VSS VDDL START STOP Q0 sign_b sense_arbiter
XMbalance VSS START VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pin load balance

* START-LEADS LINE
Xlead1 VDD VSS VDDL START STOP lead_slow1 lead_fast1 Q1 vernier_stage
Xlead2 VDD VSS VDDL lead_slow1 lead_fast1 lead_slow2 lead_fast2 Q2 vernier_stage
Xlead3 VDD VSS VDDL lead_slow2 lead_fast2 lead_slow3 lead_fast3 Q3 vernier_stage
Xlead4 VDD VSS VDDL lead_slow3 lead_fast3 lead_slow4 lead_fast4 Q4 vernier_stage

* STOP-LEADS LINE
Xlag1 VDD VSS VDDL STOP START lag_slow1 lag_fast1 Q5 vernier_stage
Xlag2 VDD VSS VDDL lag_slow1 lag_fast1 lag_slow2 lag_fast2 Q6 vernier_stage
Xlag3 VDD VSS VDDL lag_slow2 lag_fast2 lag_slow3 lag_fast3 Q7 vernier_stage
Xlag4 VDD VSS VDDL lag_slow3 lag_fast3 lag_slow4 lag_fast4 Q8 vernier_stage

* WIRES
Cwstart START VSS 4f $ wire estimate
Cwstop STOP VSS 4f $ wire estimate
.ends tdc
