* SUPPLY AND RAIL
Vvdd VDD 0 {vdd}
Ven EN 0 {vdd}
xbias VDD 0 EN VREF IB0 IB1 IB2 IB3 IB4 bias
xldo_dco VDD 0 VREF EN VDCO ldo

* OSCILLATOR
* The script adds the bias DAC line, so that it follows the ports of spice/bias_dac.sp.
xdco VDCO 0 CP CN EP EMN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
Cw_cp CP 0 8f  $ wire estimate
Cw_cn CN 0 8f  $ wire estimate

* TANK LOADS
xdiv1 VDD 0 CP CN D1P D1N 0 IB0 cml_div2
xdiv2 VDD 0 D1P D1N D2P D2N 0 IB1 cml_div2
xout VDD 0 CP CN OUTP OUTN IB3 cml_buffer
Cout_p OUTP 0 150f
Cout_n OUTN 0 150f

* LOGIC DRIVERS
* Two kit inverters hold the logic levels, and each static line takes one of them
* through 10 ohm (the other side sees 1 Gohm).
Vin_high IN_HIGH 0 0
Vin_low IN_LOW 0 {vdd}
xinv_high DRV_HIGH IN_HIGH VDD 0 sg13g2_inv_1
xinv_low DRV_LOW IN_LOW VDD 0 sg13g2_inv_1

* BANK CONTROLS
* A high control connects its capacitor, so each control is its code bit inverted.
Rh_con4 DRV_HIGH CON4 {10 + 1e9 * coarse4}
Rl_con4 DRV_LOW CON4 {10 + 1e9 * (1 - coarse4)}
Rh_con3 DRV_HIGH CON3 {10 + 1e9 * coarse3}
Rl_con3 DRV_LOW CON3 {10 + 1e9 * (1 - coarse3)}
Rh_con2 DRV_HIGH CON2 {10 + 1e9 * coarse2}
Rl_con2 DRV_LOW CON2 {10 + 1e9 * (1 - coarse2)}
Rh_con1 DRV_HIGH CON1 {10 + 1e9 * coarse1}
Rl_con1 DRV_LOW CON1 {10 + 1e9 * (1 - coarse1)}
Rh_con0 DRV_HIGH CON0 {10 + 1e9 * coarse0}
Rl_con0 DRV_LOW CON0 {10 + 1e9 * (1 - coarse0)}
Rh_ton6 DRV_HIGH TON6 {10 + 1e9 * therm6}
Rl_ton6 DRV_LOW TON6 {10 + 1e9 * (1 - therm6)}
Rh_ton5 DRV_HIGH TON5 {10 + 1e9 * therm5}
Rl_ton5 DRV_LOW TON5 {10 + 1e9 * (1 - therm5)}
Rh_ton4 DRV_HIGH TON4 {10 + 1e9 * therm4}
Rl_ton4 DRV_LOW TON4 {10 + 1e9 * (1 - therm4)}
Rh_ton3 DRV_HIGH TON3 {10 + 1e9 * therm3}
Rl_ton3 DRV_LOW TON3 {10 + 1e9 * (1 - therm3)}
Rh_ton2 DRV_HIGH TON2 {10 + 1e9 * therm2}
Rl_ton2 DRV_LOW TON2 {10 + 1e9 * (1 - therm2)}
Rh_ton1 DRV_HIGH TON1 {10 + 1e9 * therm1}
Rl_ton1 DRV_LOW TON1 {10 + 1e9 * (1 - therm1)}
Rh_ton0 DRV_HIGH TON0 {10 + 1e9 * therm0}
Rl_ton0 DRV_LOW TON0 {10 + 1e9 * (1 - therm0)}
Rh_bon3 DRV_HIGH BON3 {10 + 1e9 * bin3}
Rl_bon3 DRV_LOW BON3 {10 + 1e9 * (1 - bin3)}
Rh_bon2 DRV_HIGH BON2 {10 + 1e9 * bin2}
Rl_bon2 DRV_LOW BON2 {10 + 1e9 * (1 - bin2)}
Rh_bon1 DRV_HIGH BON1 {10 + 1e9 * bin1}
Rl_bon1 DRV_LOW BON1 {10 + 1e9 * (1 - bin1)}
Rh_bon0 DRV_HIGH BON0 {10 + 1e9 * bin0}
Rl_bon0 DRV_LOW BON0 {10 + 1e9 * (1 - bin0)}

* BIAS CODE
Rh_code3 DRV_HIGH CODE3 {10 + 1e9 * (1 - bias3)}
Rl_code3 DRV_LOW CODE3 {10 + 1e9 * bias3}
Rh_code2 DRV_HIGH CODE2 {10 + 1e9 * (1 - bias2)}
Rl_code2 DRV_LOW CODE2 {10 + 1e9 * bias2}
Rh_code1 DRV_HIGH CODE1 {10 + 1e9 * (1 - bias1)}
Rl_code1 DRV_LOW CODE1 {10 + 1e9 * bias1}
Rh_code0 DRV_HIGH CODE0 {10 + 1e9 * (1 - bias0)}
Rl_code0 DRV_LOW CODE0 {10 + 1e9 * bias0}

* START-UP STATE
* The series MIM nodes of the banks have no DC path, and the DC solution fails without one.
.option rshunt=1e9
.ic v(cp)={0.9 + 0.05} v(cn)={0.9 - 0.05}
