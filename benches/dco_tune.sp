dco_tune: DCO range, coarse band overlap and fine steps
.include spice/dco.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdco vdco 0 0.9
Iref 0 ib 50u  $ as from the bias block
Xdac vdd 0 ib code3 code2 code1 code0 vb bias_dac
Xdut vdco 0 cp cn ep en vb con4 con3 con2 con1 con0 ton6 ton5 ton4 ton3 ton2 ton1 ton0
+ bon3 bon2 bon1 bon0 dco

* LOGIC DRIVERS
* Two kit inverters hold the logic levels. Each control line takes one of them
* through a resistor that is altered between windows, which keeps sixteen static
* drivers out of every time step.
Vin_high in_high 0 0
Vin_low in_low 0 {vdd}
Xinv_high drv_high in_high vdd 0 sg13g2_inv_1
Xinv_low drv_low in_low vdd 0 sg13g2_inv_1

* BIAS CODE 8
Rcode3 drv_high code3 10
Rcode2 drv_low code2 10
Rcode1 drv_low code1 10
Rcode0 drv_low code0 10

* BANK CONTROLS
Rhc4 drv_high con4 1e9
Rlc4 drv_low con4 10
Rhc3 drv_high con3 1e9
Rlc3 drv_low con3 10
Rhc2 drv_high con2 1e9
Rlc2 drv_low con2 10
Rhc1 drv_high con1 1e9
Rlc1 drv_low con1 10
Rhc0 drv_high con0 1e9
Rlc0 drv_low con0 10
Rht6 drv_high ton6 1e9
Rlt6 drv_low ton6 10
Rht5 drv_high ton5 1e9
Rlt5 drv_low ton5 10
Rht4 drv_high ton4 1e9
Rlt4 drv_low ton4 10
Rht3 drv_high ton3 1e9
Rlt3 drv_low ton3 10
Rht2 drv_high ton2 1e9
Rlt2 drv_low ton2 10
Rht1 drv_high ton1 1e9
Rlt1 drv_low ton1 10
Rht0 drv_high ton0 1e9
Rlt0 drv_low ton0 10
Rhb3 drv_high bon3 1e9
Rlb3 drv_low bon3 10
Rhb2 drv_high bon2 1e9
Rlb2 drv_low bon2 10
Rhb1 drv_high bon1 1e9
Rlb1 drv_low bon1 10
Rhb0 drv_high bon0 1e9
Rlb0 drv_low bon0 10

* NEXT STAGES
Idiv 0 ibdiv 50u
Xdiv vdd 0 cp cn dop don rst ibdiv cml_div2
Ibuf 0 ibbuf 50u
Xbuf vdd 0 cp cn outp outn ibbuf cml_buffer
Cout_p outp 0 150f  $ buffer load
Cout_n outn 0 150f
Cw_p cp 0 8f  $ wire estimate, tank to divider and buffer
Cw_n cn 0 8f  $ wire estimate

* A reset released at 1 ns starts the divider from a known state in every run
Vrst_in rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xinv_rst rst rst_in vdd 0 sg13g2_inv_1

* START-UP KICK
Ikick cp cn pulse(0 2m 50p 20p 20p 80p 1)

.control
set num_threads=1
option method=trap
save cp cn vb

* TIMING
* Frequency is read from 31 rising zero crossings of V(CP)-V(CN), that is 30
* cycles, in a window that opens after the amplitude has settled.
let t_max = 4p
let t_start = 6n
let t_code = 1.0n
let t_fine = 0.5n
let t_window = 7.2n
let n_cycles = 30

setplot const
let f_band0 = vector(32)*0
let f_band127 = vector(32)*0
let window_start = vector(64)*0

* COARSE SWEEP, ONE CONTINUOUS RUN
* Each band is read at fine code 0, then at fine code 127, then the next band is set.
let code = 0
while code < 32
  let t_now = t_start + code*(t_code + t_fine + 2*t_window)
  let window_start[2*code] = t_now + t_code
  let window_start[2*code+1] = t_now + t_code + t_window + t_fine
  let code = code + 1
end
let t_end = window_start[63] + t_window

* Controls change at these instants
let t_event = vector(64)*0
let code = 0
while code < 32
  let t_event[2*code] = window_start[2*code] - t_code
  let t_event[2*code+1] = window_start[2*code+1] - t_fine
  let code = code + 1
end

set t_end_s = $&t_end
set t_max_s = $&t_max
let event = 1
let first = t_event[event]
set first_s = $&first
stop when time > $first_s
tran 2p $t_end_s 0 $t_max_s
while event < 64
  delete all
  setplot const
  let code = floor(event/2)
  let fine_on = event % 2
  let bit = code
  let k = 0
  while k < 5
    set ks = $&k
    if bit % 2 > 0.5
      alter rhc$ks resistance=10
      alter rlc$ks resistance=1e9
    else
      alter rhc$ks resistance=1e9
      alter rlc$ks resistance=10
    end
    let bit = floor(bit/2)
    let k = k + 1
  end
  if fine_on > 0.5
    set r_high = 10
    set r_low = 1e9
  else
    set r_high = 1e9
    set r_low = 10
  end
  foreach line t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
    alter rh$line resistance=$r_high
    alter rl$line resistance=$r_low
  end
  let event = event + 1
  if event < 64
    let next = t_event[event]
    set next_s = $&next
    stop when time > $next_s
  end
  resume
end

* READ THE BANDS
* A plot name saved while the run was paused came back corrupted at the fast
* corner, so the sweep is named directly. It is the first transient of the deck.
set sweep_plot = tran1
setplot const
let win = 0
setplot $sweep_plot
let vd = v(cp) - v(cn)
while win < 64
  let t_open = window_start[win]
  meas tran ta when vd=0 rise=1 from=$&t_open
  meas tran tb when vd=0 rise=31 from=$&t_open
  let fr = n_cycles/(tb - ta)
  setplot const
  let code = floor(win/2)
  set cs = $&code
  if win % 2 > 0.5
    let f_band127[$cs] = {$sweep_plot}.fr
  else
    let f_band0[$cs] = {$sweep_plot}.fr
  end
  let win = win + 1
  setplot $sweep_plot
end
setplot const
destroy all

* RANGE AND OVERLAP
* Overlap is the top of band c+1 less the bottom of band c, over the mean fine range of the two.
let f_high_ghz = f_band0[0]/1e9
let f_low_ghz = f_band127[31]/1e9
let overlap_pct = 1e3
let code = 0
while code < 31
  set cs = $&code
  let span = (f_band0[code] - f_band127[code] + f_band0[code+1] - f_band127[code+1])/2
  let ov = 100*(f_band0[code+1] - f_band127[code])/span
  echo coarse_overlap_{$cs}_pct = $&ov
  if ov < overlap_pct
    let overlap_pct = ov
  end
  let code = code + 1
end

* PRESET, THE BAND WHOSE FINE MID-POINT IS NEAREST 4.8 GHZ
let best = 1e12
let preset_coarse = 0
let code = 0
while code < 32
  let mid = (f_band0[code] + f_band127[code])/2
  if abs(mid - 4.8e9) < best
    let best = abs(mid - 4.8e9)
    let preset_coarse = code
  end
  let code = code + 1
end
let fine_lsb = (f_band0[preset_coarse] - f_band127[preset_coarse])/127
let preset_fine = floor((f_band0[preset_coarse] - 4.8e9)/fine_lsb + 0.5)
if preset_fine < 0
  let preset_fine = 0
end
if preset_fine > 127
  let preset_fine = 127
end
let fine_lsb_khz = fine_lsb/1e3
print f_low_ghz f_high_ghz overlap_pct preset_coarse preset_fine fine_lsb_khz

* FINE STEPS AT THE PRESET BAND, ONE RUN A CODE
* Steps are read at each binary carry and at every thermometer transition. Any
* other step within a segment repeats the binary step of the same low bits,
* because the cells add linearly (codes 2 to 3 repeat 0 to 1, 5 to 6 repeat 1 to 2).
* Each code gets its own run from the operating point with the same timing, so
* the base-filter settling is common to all codes and drops out of the steps.
setplot const
let bit = preset_coarse
let k = 0
while k < 5
  set ks = $&k
  if bit % 2 > 0.5
    alter rhc$ks resistance=10
    alter rlc$ks resistance=1e9
  else
    alter rhc$ks resistance=1e9
    alter rlc$ks resistance=10
  end
  let bit = floor(bit/2)
  let k = k + 1
end
let fine_codes = vector(22)
let fine_codes[0] = 0
let fine_codes[1] = 1
let fine_codes[2] = 2
let fine_codes[3] = 3
let fine_codes[4] = 4
let fine_codes[5] = 7
let fine_codes[6] = 8
let fine_codes[7] = 15
let fine_codes[8] = 16
let fine_codes[9] = 31
let fine_codes[10] = 32
let fine_codes[11] = 47
let fine_codes[12] = 48
let fine_codes[13] = 63
let fine_codes[14] = 64
let fine_codes[15] = 79
let fine_codes[16] = 80
let fine_codes[17] = 95
let fine_codes[18] = 96
let fine_codes[19] = 111
let fine_codes[20] = 112
let fine_codes[21] = 127
let f_fine = vector(22)*0
let t_end = t_start + t_window
set t_end_s = $&t_end

* The first run after the sweep starts from a different operating-point guess and
* reads several LSB off, so code 0 is run once and discarded.
let idx = -1
while idx < 22
  let code = 0
  if idx > -0.5
    let code = fine_codes[idx]
  end
  let therm = floor(code/16)
  let bin = code % 16
  let k = 0
  while k < 7
    set ks = $&k
    if k < therm
      alter rht$ks resistance=10
      alter rlt$ks resistance=1e9
    else
      alter rht$ks resistance=1e9
      alter rlt$ks resistance=10
    end
    let k = k + 1
  end
  let k = 0
  while k < 4
    set ks = $&k
    if bin % 2 > 0.5
      alter rhb$ks resistance=10
      alter rlb$ks resistance=1e9
    else
      alter rhb$ks resistance=1e9
      alter rlb$ks resistance=10
    end
    let bin = floor(bin/2)
    let k = k + 1
  end
  tran 2p $t_end_s 0 $t_max_s
  set fine_plot = $curplot
  let vd = v(cp) - v(cn)
  meas tran ta when vd=0 rise=1 from=$&t_start
  meas tran tb when vd=0 rise=31 from=$&t_start
  let fr = n_cycles/(tb - ta)
  set is = $&idx
  setplot const
  if idx > -0.5
    let f_fine[$is] = {$fine_plot}.fr
  end
  destroy all
  let idx = idx + 1
end

* STEP FIGURES, POSITIVE WHEN A HIGHER CODE LOWERS THE FREQUENCY AS DESIGNED
let fine_step_khz = -1e9
let fine_step_min_khz = 1e9
let idx = 1
while idx < 22
  if fine_codes[idx] - fine_codes[idx-1] < 1.5
    let step = (f_fine[idx-1] - f_fine[idx])/1e3
    let fcv = fine_codes[idx]
    set cs = $&fcv
    echo fine_step_{$cs}_khz = $&step
    if step > fine_step_khz
      let fine_step_khz = step
    end
    if step < fine_step_min_khz
      let fine_step_min_khz = step
    end
  end
  let idx = idx + 1
end
let unit_1_khz = (f_fine[0] - f_fine[1])/1e3
let unit_2_khz = (f_fine[0] - f_fine[2])/1e3
let unit_4_khz = (f_fine[0] - f_fine[4])/1e3
let unit_8_khz = (f_fine[0] - f_fine[6])/1e3
let cell_16_khz = (f_fine[7] - f_fine[8])/1e3 + (f_fine[0] - f_fine[7])/1e3
let cell_16_match_pct = 100*(cell_16_khz/((f_fine[0] - f_fine[7])/1e3 + unit_1_khz) - 1)
print fine_step_khz fine_step_min_khz unit_1_khz unit_2_khz unit_4_khz unit_8_khz cell_16_match_pct
.endc
.end
