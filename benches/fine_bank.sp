fine_bank: fine bank differential capacitance at 4.8 GHz, code by code

* SUPPLIES
Vdd vdd 0 {vdd}
Vkp vkp 0 0.9  $ DCO rail
Vkn vkn 0 0.9

* EMITTER TAP
* Both emitters sit at their DC level in the DCO and are driven in antiphase,
* 1 V differential in AC.
Vep ep 0 dc 0.12 ac 0.5
Ven en 0 dc 0.12 ac 0.5 180

Xdut vkp vkn ep en therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0 0
+ dco_fine_bank

* LINE DRIVERS
* Two kit inverters hold the logic levels, and each line takes one of them
* through a resistor that is altered between codes, as in dco_tune.
Vin_high in_high 0 0
Vin_low in_low 0 {vdd}
Xinv_high drv_high in_high vdd 0 sg13g2_inv_16
Xinv_low drv_low in_low vdd 0 sg13g2_inv_16

Rh_therm6 drv_high therm6 1e9
Rl_therm6 drv_low therm6 10
Rh_therm5 drv_high therm5 1e9
Rl_therm5 drv_low therm5 10
Rh_therm4 drv_high therm4 1e9
Rl_therm4 drv_low therm4 10
Rh_therm3 drv_high therm3 1e9
Rl_therm3 drv_low therm3 10
Rh_therm2 drv_high therm2 1e9
Rl_therm2 drv_low therm2 10
Rh_therm1 drv_high therm1 1e9
Rl_therm1 drv_low therm1 10
Rh_therm0 drv_high therm0 1e9
Rl_therm0 drv_low therm0 10
Rh_bin3 drv_high bin3 1e9
Rl_bin3 drv_low bin3 10
Rh_bin2 drv_high bin2 1e9
Rl_bin2 drv_low bin2 10
Rh_bin1 drv_high bin1 1e9
Rl_bin1 drv_low bin1 10
Rh_bin0 drv_high bin0 1e9
Rl_bin0 drv_low bin0 10

.control
set num_threads=1

* CODE SWEEP
* Three thermometer MSBs over four binary LSBs. A count of n turns on therm0
* to therm(n-1), as the fine filter decodes it.
let code = 0
while code < 128
  let count = floor(code/16)
  let k = 0
  while k < 7
    set ks = $&k
    if k < count
      alter rh_therm$ks resistance=10
      alter rl_therm$ks resistance=1e9
    else
      alter rh_therm$ks resistance=1e9
      alter rl_therm$ks resistance=10
    end
    let k = k + 1
  end
  let bits = code - 16*count
  let k = 0
  while k < 4
    set ks = $&k
    if bits - 2*floor(bits/2) = 1
      alter rh_bin$ks resistance=10
      alter rl_bin$ks resistance=1e9
    else
      alter rh_bin$ks resistance=1e9
      alter rl_bin$ks resistance=10
    end
    let bits = floor(bits/2)
    let k = k + 1
  end

  * READ
  * Half the difference of the two source currents over the 1 V drive is the
  * capacitance seen across EP and EN, ground loads counted in series.
  ac lin 1 4.8e9 4.8e9
  let capacitance = imag((i(ven) - i(vep))/2)/(2*pi*4.8e9)
  echo "$&code $&capacitance" >> fine_bank_codes.txt
  let capacitance_ff = capacitance*1e15
  if code = 0
    set c_code0 = $&capacitance_ff
  end
  if code = 127
    set c_code127 = $&capacitance_ff
  end
  setplot const
  destroy all
  let code = code + 1
end

echo "c_code0_ff = $c_code0"
echo "c_code127_ff = $c_code127"
quit
.endc
.end
