* The deck defines the d_cosim model ctrl_cosim with the path of build/rtl/ctrl_cosim.vvp,
* and includes the kit standard cells, because only the deck knows both paths.

.subckt ctrl VDDL VSS CLK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 CMP MODE RUNCAL
+ LOOPEN TRACK PC4 PC3 PC2 PC1 PC0 PF6 PF5 PF4 PF3 PF2 PF1 PF0 PB3 PB2 PB1 PB0
+ CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0 BON3 BON2 BON1
+ BON0 CODE3 CODE2 CODE1 CODE0 DIVRST LOCKED CALFAIL CALLOW CALDONE AUTO DACHOLD
+ RANGEFAIL SEARCH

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
* The decks bring no divided DCO to this subcircuit, so the watchdog clock is
* held low, the watchdog keeps its reset state and REF_LOST ends here in the
* digital domain. The held line costs no bridge input.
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
* Every output that reaches an analog block leaves through a kit inverter, so the
* DAC code, the filter hold, the divider reset and the search select are
* inverted once more in the digital domain.
ainvert3 d_dac3 d_ndac3 ctrl_not
ainvert2 d_dac2 d_ndac2 ctrl_not
ainvert1 d_dac1 d_ndac1 ctrl_not
ainvert0 d_dac0 d_ndac0 ctrl_not
ainvert_hold d_dachold d_ndachold ctrl_not
ainvert_rst d_div_rst d_ndiv_rst ctrl_not
ainvert_search d_search d_nsearch ctrl_not
.model ctrl_not d_inverter rise_delay=1e-12 fall_delay=1e-12
abridge_out [ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_therm6
+ d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1
+ d_bin0 d_ndac3 d_ndac2 d_ndac1 d_ndac0 d_ndiv_rst d_ndachold d_nsearch ]
+ [ v_coarse4 v_coarse3 v_coarse2 v_coarse1 v_coarse0 v_therm6 v_therm5
+ v_therm4 v_therm3 v_therm2 v_therm1 v_therm0 v_bin3 v_bin2 v_bin1 v_bin0
+ v_ndac3 v_ndac2 v_ndac1 v_ndac0 v_ndiv_rst v_ndachold v_nsearch ] ctrl_out
* Outputs are unknown until the first clock edge, and a mid-rail level on the kit
* inverters stops the DC solution from converging, so unknown maps to 0.
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* BANK DRIVERS
* A high control connects the capacitor, so the bank sees each code bit inverted.
xcon4 CON4 v_coarse4 VDDL VSS sg13g2_inv_1
xcon3 CON3 v_coarse3 VDDL VSS sg13g2_inv_1
xcon2 CON2 v_coarse2 VDDL VSS sg13g2_inv_1
xcon1 CON1 v_coarse1 VDDL VSS sg13g2_inv_1
xcon0 CON0 v_coarse0 VDDL VSS sg13g2_inv_1
xton6 TON6 v_therm6 VDDL VSS sg13g2_inv_1
xton5 TON5 v_therm5 VDDL VSS sg13g2_inv_1
xton4 TON4 v_therm4 VDDL VSS sg13g2_inv_1
xton3 TON3 v_therm3 VDDL VSS sg13g2_inv_1
xton2 TON2 v_therm2 VDDL VSS sg13g2_inv_1
xton1 TON1 v_therm1 VDDL VSS sg13g2_inv_1
xton0 TON0 v_therm0 VDDL VSS sg13g2_inv_1
xbon3 BON3 v_bin3 VDDL VSS sg13g2_inv_1
xbon2 BON2 v_bin2 VDDL VSS sg13g2_inv_1
xbon1 BON1 v_bin1 VDDL VSS sg13g2_inv_1
xbon0 BON0 v_bin0 VDDL VSS sg13g2_inv_1

* DAC, FILTER HOLD, DIVIDER RESET AND SEARCH DRIVERS
xcode3 CODE3 v_ndac3 VDDL VSS sg13g2_inv_1
xcode2 CODE2 v_ndac2 VDDL VSS sg13g2_inv_1
xcode1 CODE1 v_ndac1 VDDL VSS sg13g2_inv_1
xcode0 CODE0 v_ndac0 VDDL VSS sg13g2_inv_1
xdachold DACHOLD v_ndachold VDDL VSS sg13g2_inv_1
xdivrst DIVRST v_ndiv_rst VDDL VSS sg13g2_inv_1
xsearch SEARCH v_nsearch VDDL VSS sg13g2_inv_1

* FLAGS
* The flags reach no analog block, only the testbench.
aflags [ d_locked d_cal_fail d_cal_low d_cal_done d_range_fail ]
+ [ LOCKED CALFAIL CALLOW CALDONE RANGEFAIL ] ctrl_out

.ends ctrl
