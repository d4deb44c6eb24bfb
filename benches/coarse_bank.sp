coarse_bank: differential capacitance of the coarse bank at 4.8 GHz, code by code

* SUPPLIES
Vdd vdd 0 {vdd}
Vdco vdco 0 0.9

* COLLECTOR BIAS AND DRIVE
* The coil holds both collectors at the DCO rail, as in the DCO. The AC sources
* sit in series with the bank, so their currents are the bank's alone.
XL1 tp tn vdco 0 coil l=1.527n
Vsp tp cp dc 0 ac 0.5
Vsn tn cn dc 0 ac 0.5 180

Xdut cp cn line4 line3 line2 line1 line0 0 dco_coarse_bank

* LINE DRIVERS
* Each line takes one of two kit inverters through a resistor that is altered
* between codes, as in the tuning testbench.
Vin_high in_high 0 0
Vin_low in_low 0 {vdd}
Xinv_high drv_high in_high vdd 0 sg13g2_inv_16
Xinv_low drv_low in_low vdd 0 sg13g2_inv_16
Rh4 drv_high line4 1e9
Rl4 drv_low line4 10
Rh3 drv_high line3 1e9
Rl3 drv_low line3 10
Rh2 drv_high line2 1e9
Rl2 drv_low line2 10
Rh1 drv_high line1 1e9
Rl1 drv_low line1 10
Rh0 drv_high line0 1e9
Rl0 drv_low line0 10

.control
set num_threads=1

* CODE SWEEP
* Line k follows bit k of the code, and a high line turns its cell on.
let code = 0
while code < 32
  let rest = code
  foreach line 0 1 2 3 4
    let high = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let r_high = 10 + (1 - high) * 1e9
    let r_low = 10 + high * 1e9
    alter rh$line = $&r_high
    alter rl$line = $&r_low
  end
  ac lin 1 4.8e9 4.8e9
  let admittance = 0.5 * (i(vsp) - i(vsn)) / (v(cp) - v(cn))
  let capacitance = imag(admittance) / (2 * pi * 4.8e9)
  if code = 0
    echo "$&code $&capacitance" > coarse_bank.txt
  else
    echo "$&code $&capacitance" >> coarse_bank.txt
  end
  let code = code + 1
end
.endc
.end
