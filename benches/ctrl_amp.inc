.subckt ctrl_amp VDDL VSS CLK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL
+ LOOPEN TRACK PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE AUTO DACHOLD
+ RANGEFAIL

* INPUT BRIDGES
* Equal thresholds avoid the unknown state that adc_bridge gives between them.
abridge_in [ %vd(CLK VSS) %vd(RST_N VSS) %vd(Q0 VSS) %vd(Q1 VSS) %vd(Q2 VSS)
+ %vd(Q3 VSS) %vd(Q4 VSS) %vd(Q5 VSS) %vd(Q6 VSS) %vd(Q7 VSS) %vd(Q8 VSS)
+ %vd(CMP VSS) %vd(MODE VSS) %vd(RUNCAL VSS) %vd(LOOPEN VSS) %vd(TRACK VSS)
+ %vd(PC4 VSS) %vd(PC3 VSS) %vd(PC2 VSS) %vd(PC1 VSS) %vd(PC0 VSS)
+ %vd(PF6 VSS) %vd(PF5 VSS) %vd(PF4 VSS) %vd(PF3 VSS) %vd(PF2 VSS)
+ %vd(PF1 VSS) %vd(PF0 VSS) %vd(PB3 VSS) %vd(PB2 VSS) %vd(PB1 VSS)
+ %vd(PB0 VSS) %vd(AUTO VSS) ]
+ [ d_clk d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_cmp d_mode
+ d_runcal d_loopen d_track d_pc4 d_pc3 d_pc2 d_pc1 d_pc0 d_pf6 d_pf5 d_pf4
+ d_pf3 d_pf2 d_pf1 d_pf0 d_pb3 d_pb2 d_pb1 d_pb0 d_auto ] ctrl_in
.model ctrl_in adc_bridge in_low=0.45 in_high=0.45 rise_delay=1p fall_delay=1p

* WATCHDOG CLOCK
* The divider stays in reset through calibration and the bench has none, so the
* watchdog clock is held low and REF_LOST ends here in the digital domain.
adivck d_divck ctrl_low
.model ctrl_low d_pulldown

* LOGIC
actrl [ d_clk d_rst_n d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_cmp
+ d_mode d_runcal d_loopen d_track d_pc4 d_pc3 d_pc2 d_pc1 d_pc0 d_pf6 d_pf5
+ d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pb3 d_pb2 d_pb1 d_pb0 d_auto d_divck ]
+ [ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_therm6 d_therm5
+ d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0
+ d_dac3 d_dac2 d_dac1 d_dac0 d_div_rst d_locked d_cal_fail d_cal_low d_cal_done
+ d_dachold d_range_fail d_search d_ref_lost ] ctrl_cosim

* OUTPUT BRIDGES
* The amplitude bench holds its bank lines with its own two drivers, so the
* logic's bank outputs end here in the digital domain and cost no kit
* inverters. So does the search select, which nothing in the bench reads. The
* DAC code, the filter hold and the divider reset are inverted once more, as the
* kit inverters below turn them back.
ainvert3 d_dac3 d_ndac3 ctrl_not
ainvert2 d_dac2 d_ndac2 ctrl_not
ainvert1 d_dac1 d_ndac1 ctrl_not
ainvert0 d_dac0 d_ndac0 ctrl_not
ainvert_hold d_dachold d_ndachold ctrl_not
ainvert_rst d_div_rst d_ndiv_rst ctrl_not
.model ctrl_not d_inverter rise_delay=1e-12 fall_delay=1e-12
abridge_out [ d_ndac3 d_ndac2 d_ndac1 d_ndac0 d_ndiv_rst d_ndachold ]
+ [ v_ndac3 v_ndac2 v_ndac1 v_ndac0 v_ndiv_rst v_ndachold ] ctrl_out
* Outputs are unknown until the first clock edge, and a mid-rail level on the kit
* inverters stops the DC solution from converging, so unknown maps to 0.
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* DAC, FILTER HOLD AND DIVIDER RESET DRIVERS
xcode3 CODE3 v_ndac3 VDDL VSS sg13g2_inv_1
xcode2 CODE2 v_ndac2 VDDL VSS sg13g2_inv_1
xcode1 CODE1 v_ndac1 VDDL VSS sg13g2_inv_1
xcode0 CODE0 v_ndac0 VDDL VSS sg13g2_inv_1
xdachold DACHOLD v_ndachold VDDL VSS sg13g2_inv_1
xdivrst DIVRST v_ndiv_rst VDDL VSS sg13g2_inv_1

* FLAGS
* The flags reach no analog block, only the testbench.
aflags [ d_locked d_cal_fail d_cal_low d_cal_done d_range_fail ]
+ [ LOCKED CALFAIL CALLOW CALDONE RANGEFAIL ] ctrl_out

.ends ctrl_amp
