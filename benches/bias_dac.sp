bias_dac: bias DAC levels, supply rejection and noise on VB, loaded by the DCO
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/dco.sp

* SUPPLIES AND BIAS
Vdd VDD 0 dc {vdd} ac 1
Vdco VDCO 0 0.9
Iref 0 IB 50u  $ as from the bias block
Itest 0 VB dc 0 ac 0  $ test current for the filter corners
xdac VDD 0 IB CODE3 CODE2 CODE1 CODE0 VB HOLD bias_dac
xdco VDCO 0 CP CN EP EN VB CON4 CON3 CON2 CON1 CON0 TON6 TON5 TON4 TON3 TON2 TON1 TON0
+ BON3 BON2 BON1 BON0 dco
Cw_cp CP 0 8f  $ wire estimate
Cw_cn CN 0 8f  $ wire estimate
Rdamp CP CN 1e9  $ 25 ohm in the transients, so that the DCO stays at rest

* LOGIC DRIVERS
* Two kit inverters hold the logic levels, and each code line and HOLD takes one
* of them through a resistor that the control section alters.
Vin_high IN_HIGH 0 0
Vin_low IN_LOW 0 {vdd}
xinv_high DRV_HIGH IN_HIGH VDD 0 sg13g2_inv_1
xinv_low DRV_LOW IN_LOW VDD 0 sg13g2_inv_1
Rh3 DRV_HIGH CODE3 1e9
Rl3 DRV_LOW CODE3 10
Rh2 DRV_HIGH CODE2 1e9
Rl2 DRV_LOW CODE2 10
Rh1 DRV_HIGH CODE1 1e9
Rl1 DRV_LOW CODE1 10
Rh0 DRV_HIGH CODE0 1e9
Rl0 DRV_LOW CODE0 10
Rhh DRV_HIGH HOLD 10
Rlh DRV_LOW HOLD 1e9

* EDGES
* HOLD rises at 1 us and CODE0 at 300 ns, each from a kit inverter that the
* control section connects for its transient.
Vhold_in HOLD_IN 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xinv_hold HOLD_EDGE HOLD_IN VDD 0 sg13g2_inv_1
Rhe HOLD_EDGE HOLD 1e9
Vcode_in CODE_IN 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
xinv_code CODE_EDGE CODE_IN VDD 0 sg13g2_inv_1
Rce CODE_EDGE CODE0 1e9

* BANKS
* Middle band and fine code, every line low but three thermometer cells.
Rlc4 DRV_LOW CON4 10
Rlc3 DRV_HIGH CON3 10
Rlc2 DRV_HIGH CON2 10
Rlc1 DRV_HIGH CON1 10
Rlc0 DRV_HIGH CON0 10
Rt6 DRV_HIGH TON6 10
Rt5 DRV_HIGH TON5 10
Rt4 DRV_HIGH TON4 10
Rt3 DRV_HIGH TON3 10
Rt2 DRV_LOW TON2 10
Rt1 DRV_LOW TON1 10
Rt0 DRV_LOW TON0 10
Rb3 DRV_LOW BON3 10
Rb2 DRV_LOW BON2 10
Rb1 DRV_LOW BON1 10
Rb0 DRV_LOW BON0 10

.control
set num_threads=1

* CODE SWEEP, HOLD HIGH
* VDD to VB at 1 MHz and the VB noise at 1 MHz are read at every code with the
* narrow filter, as the loop runs once the code is frozen. The model picks the
* figures of the code that amp_cal freezes at the same corner.
let code = 0
while code lt 16
  set c = $&code
  let bit = 0
  while bit lt 4
    set b = $&bit
    if (floor(code/2^bit) % 2) eq 1
      alter rh$b resistance=10
      alter rl$b resistance=1e9
    else
      alter rh$b resistance=1e9
      alter rl$b resistance=10
    end
    let bit = bit + 1
  end
  op
  let i_core = -1000*i(vdco)
  echo core_ma_code_$c = $&i_core
  ac lin 1 1meg 1meg
  let gain = db(v(vb))
  echo vb_supply_db_code_$c = $&gain
  if code eq 8
    echo vb_supply_db = $&gain
  end
  ac dec 10 100k 20meg
  meas ac supply_max max vdb(vb)
  echo vb_supply_max_db_code_$c = $&supply_max
  noise v(vb) vdd lin 1 1meg 1meg
  let density = 1e9*onoise_spectrum
  echo vb_noise_nv_code_$c = $&density
  let code = code + 1
end

* FILTER CORNERS AT CODE 8
* The corners are read from the impedance at VB, which sets how the DAC's own
* noise is filtered. The supply loop lowers the replica's impedance from about
* 50 kHz, so the 10 kHz level is the reference only with HOLD low, and the
* narrow corner is read against the level at 200 kHz.
alter vdd acmag=0
alter itest acmag=1
alter rh3 resistance=10
alter rl3 resistance=1e9
alter rh2 resistance=1e9
alter rl2 resistance=10
alter rh1 resistance=1e9
alter rl1 resistance=10
alter rh0 resistance=1e9
alter rl0 resistance=10
ac dec 40 200k 1g
let response = mag(v(vb))/mag(v(vb)[0])
meas ac narrow_corner when response=0.7071 fall=1
let narrow_corner_mhz = narrow_corner/1e6
echo narrow_corner_mhz = $&narrow_corner_mhz
alter rhh resistance=1e9
alter rlh resistance=10
ac dec 40 10k 1g
let response = mag(v(vb))/mag(v(vb)[0])
meas ac wide_corner when response=0.7071 fall=1
let wide_corner_mhz = wide_corner/1e6
echo wide_corner_mhz = $&wide_corner_mhz

* CODE STEP, HOLD LOW
* Code 8 to 9 at 300 ns, the smallest calibration step. The error is read 16
* reference cycles (107 ns) after the edge against VB 2 us later.
alter rdamp resistance=25
alter rh0 resistance=1e9
alter rl0 resistance=1e9
alter rce resistance=10
tran 0.1n 2.3u 0 0.2n
meas tran vb_start avg v(vb) from=250n to=300n
meas tran vb_cycle16 find v(vb) at=407n
meas tran vb_end avg v(vb) from=2.2u to=2.3u
let code_step_mv = 1000*(vb_end - vb_start)
let code_step_error_mv = 1000*(vb_cycle16 - vb_end)
echo code_step_mv = $&code_step_mv
echo code_step_error_mv = $&code_step_error_mv
alter rce resistance=1e9

* HOLD STEP
* HOLD rises at 1 us. The step is the largest move of VB in the 200 us after the
* edge, which holds the closing of XSH and the start of the supply loop some
* 60 us after the edge. The offset is H less VB just before it. The core at rest
* draws less base current than when it oscillates, so the offset in operation
* differs.
alter rlh resistance=1e9
alter rhe resistance=10
let code = 0
while code lt 16
  set c = $&code
  let bit = 0
  while bit lt 4
    set b = $&bit
    if (floor(code/2^bit) % 2) eq 1
      alter rh$b resistance=10
      alter rl$b resistance=1e9
    else
      alter rh$b resistance=1e9
      alter rl$b resistance=10
    end
    let bit = bit + 1
  end
  tran 10n 201u 0 10n
  meas tran vb_before avg v(vb) from=0.9u to=1u
  meas tran h_before avg v(xdac.h) from=0.9u to=1u
  let move = abs(v(vb) - vb_before)
  meas tran move_max max move from=1u to=201u
  let hold_step = 1000*move_max
  let hold_offset = 1000*(h_before - vb_before)
  echo hold_step_mv_code_$c = $&hold_step
  echo hold_offset_mv_code_$c = $&hold_offset
  if code eq 0
    let code = 8
  else
    if code eq 8
      let code = 15
    else
      let code = 16
    end
  end
end
.endc
.end
