dco_tune: DCO range, coarse band overlap, fine steps and code memory
.include spice/dco.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdco vdco 0 0.9
Iref 0 ib 50u  $ as from the bias block
Xdac vdd 0 ib code3 code2 code1 code0 vb 0 bias_dac
Xdut vdco 0 cp cn ep en vb con4 con3 con2 con1 con0 ton6 ton5 ton4 ton3 ton2 ton1 ton0
+ bon3 bon2 bon1 bon0 dco

* LOGIC DRIVERS
* Two kit inverters hold the logic levels. Each control line takes one of them
* through a resistor that is altered between windows, which keeps sixteen static
* drivers out of every time step. They are the largest kit inverters because
* every fine gate is switched at once between windows. An inv_1 sagged for about
* 2 ns under that load and pulled the coarse lines with it.
Vin_high in_high 0 0
Vin_low in_low 0 {vdd}
Xinv_high drv_high in_high vdd 0 sg13g2_inv_16
Xinv_low drv_low in_low vdd 0 sg13g2_inv_16

* BIAS CODE 15
* Every window runs at full-scale bias, where the DCO starts. At bias code 8 the
* lowest bands do not oscillate at the slow corner.
Rcode3 drv_high code3 10
Rcode2 drv_high code2 10
Rcode1 drv_high code1 10
Rcode0 drv_high code0 10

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

* A reset released at 1 ns starts the divider from a known state
Vrst_in rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xinv_rst rst rst_in vdd 0 sg13g2_inv_1

* START-UP KICK
Ikick cp cn pulse(0 2m 50p 20p 20p 80p 1)

.control
set num_threads=1
option method=trap
save cp cn

* TIMING
let t_max = 4p
let t_start = 6n
let t_settle_on = 0.5n
let t_settle = 1.5n
let t_carry_3 = 2.5n
let t_carry_7 = 3n
let t_carry_15 = 5n
let t_window = 1.25n
let t_fine_start = 4n
let t_fine_window = 3.6n
let t_switch = 4n
let t_cycle = 6.6667n
set t_max_s = $&t_max

* COARSE SWEEP
* One continuous run, paused at each control change. Every band is read at fine
* 0, then every band again at fine 127, both times from band 0 up, so that each
* window follows a one-band change in the same direction and the settling error
* is common to both ends of every overlap. A window counts four cycles. Coarse
* units that turn off disturb the tank until their plates have settled, so the
* window opens 0.5 ns after a change that only turns units on, and later as more
* units turn off (1, 3, 7, and 15 or more, the last also at the return to band
* 0). With the previous band settled, every window then reads within 4 fine LSB
* of its reading 4 ns after the change at typ and slow. Reading the fine bank
* off and on within each band failed, because near the bottom of the range at
* slow the frequency rings by about 5 LSB for 4 ns after the whole fine bank
* switches.
let band_of = vector(64)*0
let fine_of = vector(64)*0
let window_open = vector(64)*0
let t_event = vector(64)*0
let t_now = t_start
let win = 0
while win lt 64
  set ws = $&win
  let band = win % 32
  let band_of[$ws] = band
  let fine_of[$ws] = 127*(win gt 31)
  let settle = t_settle_on
  if win gt 0
    let previous = (win - 1) % 32
    let units_off = 0
    let k = 0
    while k lt 5
      if (floor(previous/2^k) % 2) gt (floor(band/2^k) % 2)
        let units_off = units_off + 2^k
      end
      let k = k + 1
    end
    if units_off gt 0.5
      let settle = t_settle
    end
    if units_off gt 2.5
      let settle = t_carry_3
    end
    if units_off gt 6.5
      let settle = t_carry_7
    end
    if units_off gt 14.5
      let settle = t_carry_15
    end
    let t_event[$ws] = t_now
    let t_now = t_now + settle
  end
  let window_open[$ws] = t_now
  let t_now = t_now + t_window
  let win = win + 1
end
let t_end = t_now + 0.2n
set t_end_s = $&t_end

* the bank lines start low, so window 0 is band 0 at fine 0
let win = 1
let next = t_event[1]
set next_s = $&next
stop when time > $next_s
tran 2p $t_end_s 0 $t_max_s
while win lt 64
  delete all
  setplot const
  set ws = $&win
  let bit = band_of[$ws]
  let k = 0
  while k lt 5
    set ks = $&k
    if bit % 2 gt 0.5
      alter rhc$ks resistance=10
      alter rlc$ks resistance=1e9
    else
      alter rhc$ks resistance=1e9
      alter rlc$ks resistance=10
    end
    let bit = floor(bit/2)
    let k = k + 1
  end
  if fine_of[$ws] gt 63
    foreach line t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
      alter rh$line resistance=10
      alter rl$line resistance=1e9
    end
  else
    foreach line t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
      alter rh$line resistance=1e9
      alter rl$line resistance=10
    end
  end
  let win = win + 1
  if win lt 64
    set ws = $&win
    let next = t_event[$ws]
    set next_s = $&next
    stop when time > $next_s
  end
  setplot tran1
  resume
end

* READ THE BANDS
* Results are written straight into the constants plot, because a plot name read
* back through a variable fails after the run has been paused.
* The cycles are timed by trig and targ, because a measured time keeps only
* seven digits (0.1 ps at 200 ns, about 1.7 fine LSB over four cycles). A
* window whose last crossing falls after the next change is not read, because
* the change kicks the phase of that crossing.
* The sweep resumes with its own plot current and is reset before it is read.
* Resumed from the constants plot, it sometimes left a corrupt vector list in
* the transient plot, and the first new vector there crashed ngspice.
reset
setplot const
let f_band0 = vector(32)*0
let f_band127 = vector(32)*0
let win = 0
while win lt 64
  set ws = $&win
  let t_open = window_open[$ws]
  let t_tail = t_open + t_window - 0.3n
  let t_close = t_open + t_window
  set open_s = $&t_open
  set tail_s = $&t_tail
  set close_s = $&t_close
  let band = band_of[$ws]
  set bs = $&band
  let high = fine_of[$ws]
  setplot tran1
  let vd = v(cp) - v(cn)
  let tail = abs(vd)*(time gt $tail_s)*(time lt $close_s)
  let fr = 0
  if vecmax(tail) gt 0.1
    meas tran t_cycles trig vd val=0 rise=1 td=$open_s targ vd val=0 rise=5 td=$open_s
    meas tran t_last when vd=0 rise=5 from=$open_s
    if t_last lt t_close
      let fr = 4/t_cycles
    end
  end
  if high gt 63
    let const.f_band127[$bs] = fr
  else
    let const.f_band0[$bs] = fr
  end
  setplot const
  let win = win + 1
end
destroy all

* RANGE
if f_band0[0] gt 0
  let f_high_ghz = f_band0[0]/1e9
  print f_high_ghz
end
if f_band127[31] gt 0
  let f_low_ghz = f_band127[31]/1e9
  print f_low_ghz
end

* OVERLAP AND COARSE STEP
* Overlap is the top of band c+1 less the bottom of band c, over the mean fine
* range of the two. The coarse step is read at fine 0 in the same mean LSB.
let overlap_pct = 1e3
let coarse_step_min_lsb = 1e3
let coarse_step_max_lsb = -1e3
let overlaps_read = 0
let code = 0
while code lt 31
  set cs = $&code
  let up = code + 1
  set us = $&up
  if f_band0[$cs]*f_band127[$cs]*f_band0[$us]*f_band127[$us] gt 0
    let span = (f_band0[$cs] - f_band127[$cs] + f_band0[$us] - f_band127[$us])/2
    if span gt 0
      let overlap = 100*(f_band0[$us] - f_band127[$cs])/span
      let step = 127*(f_band0[$cs] - f_band0[$us])/span
      echo coarse_overlap_{$cs}_pct = $&overlap
      echo coarse_step_{$cs}_lsb = $&step
      if overlap lt overlap_pct
        let overlap_pct = overlap
      end
      if step lt coarse_step_min_lsb
        let coarse_step_min_lsb = step
      end
      if step gt coarse_step_max_lsb
        let coarse_step_max_lsb = step
      end
      let overlaps_read = overlaps_read + 1
    end
  end
  let code = code + 1
end
if overlaps_read eq 31
  print overlap_pct coarse_step_min_lsb coarse_step_max_lsb
end

* PRESET, THE BAND WHOSE FINE MID-POINT IS NEAREST 4.8 GHZ
let best = 1e12
let preset_coarse = -1
let code = 0
while code lt 32
  set cs = $&code
  if f_band0[$cs]*f_band127[$cs] gt 0
    let mid = (f_band0[$cs] + f_band127[$cs])/2
    if abs(mid - 4.8e9) lt best
      let best = abs(mid - 4.8e9)
      let preset_coarse = code
    end
  end
  let code = code + 1
end
let fine_lsb = 0
if preset_coarse gt -0.5
  set ps = $&preset_coarse
  let fine_lsb = (f_band0[$ps] - f_band127[$ps])/127
  let preset_fine = floor((f_band0[$ps] - 4.8e9)/fine_lsb + 0.5)
  if preset_fine lt 0
    let preset_fine = 0
  end
  if preset_fine gt 127
    let preset_fine = 127
  end
  let fine_lsb_khz = fine_lsb/1e3
  print preset_coarse preset_fine fine_lsb_khz
else
  let preset_coarse = 0
end

* FINE CODES AND CODE MEMORY AT THE PRESET BAND
* Steps are read at each binary carry and at the first and last thermometer
* transitions. Every thermometer cell is sixteen of the same units, so the
* transitions differ only by the band's slope, and the middle one lies between
* the other two (it was never the largest or the smallest at any corner). Any
* other step repeats the binary step of the same low bits, because the cells
* add linearly (codes 2 to 3 repeat 0 to 1).
* Each code gets its own run from the operating point with the same timing, so
* the settling of the bias filter after start-up is the same in every run and
* drops out of the steps. Every run starts with reset, and the controls are
* altered after it. Without the reset, every transient after the second ended
* on its last time point with a timestep too small in the core HBT.
* The last two runs read code 64 one reference cycle after a change from 48 and
* from 80, which turns one 16-unit cell on or off.
compose start_codes values 0 1 2 3 4 7 8 15 16 111 112 48 80
compose final_codes values 0 1 2 3 4 7 8 15 16 111 112 64 64
let runs = 13
let f_fine = vector(runs)*0
let idx = 0
while idx lt runs
  set is = $&idx
  let t_open = t_fine_start
  let switching = 0
  if start_codes[$is] ne final_codes[$is]
    let switching = 1
    let t_open = t_switch + t_cycle
  end
  let t_tail = t_open + t_fine_window - 0.5n
  let t_close = t_open + t_fine_window
  let t_end = t_close + 0.2n
  set open_s = $&t_open
  set tail_s = $&t_tail
  set close_s = $&t_close
  set t_end_s = $&t_end
  set switch_s = $&t_switch
  delete all
  reset
  let bit = preset_coarse
  let k = 0
  while k lt 5
    set ks = $&k
    if bit % 2 gt 0.5
      alter rhc$ks resistance=10
      alter rlc$ks resistance=1e9
    end
    let bit = floor(bit/2)
    let k = k + 1
  end
  let code_now = start_codes[$is]
  let pass = 0
  while pass lt 1 + switching
    let therm = floor(code_now/16)
    let bit = code_now % 16
    let k = 0
    while k lt 7
      set ks = $&k
      if k lt therm
        alter rht$ks resistance=10
        alter rlt$ks resistance=1e9
      else
        alter rht$ks resistance=1e9
        alter rlt$ks resistance=10
      end
      let k = k + 1
    end
    let k = 0
    while k lt 4
      set ks = $&k
      if bit % 2 gt 0.5
        alter rhb$ks resistance=10
        alter rlb$ks resistance=1e9
      else
        alter rhb$ks resistance=1e9
        alter rlb$ks resistance=10
      end
      let bit = floor(bit/2)
      let k = k + 1
    end
    if pass eq 0
      if switching gt 0.5
        stop when time > $switch_s
        tran 2p $t_end_s 0 $t_max_s
      else
        tran 2p $t_end_s 0 $t_max_s
      end
    else
      delete all
      resume
    end
    let code_now = final_codes[$is]
    let pass = pass + 1
  end
  if switching gt 0.5
    reset
  end
  let vd = v(cp) - v(cn)
  let tail = abs(vd)*(time gt $tail_s)*(time lt $close_s)
  let fr = 0
  if vecmax(tail) gt 0.1
    meas tran t_cycles trig vd val=0 rise=1 td=$open_s targ vd val=0 rise=17 td=$open_s
    meas tran t_last when vd=0 rise=17 from=$open_s
    if t_last lt t_close
      let fr = 16/t_cycles
    end
  end
  let const.f_fine[$is] = fr
  setplot const
  destroy all
  let idx = idx + 1
end

* FINE STEP FIGURES
* A step is positive when the higher code lowers the frequency, as designed.
let fine_step_khz = -1e9
let fine_step_min_khz = 1e9
let steps_read = 0
let idx = 1
while idx lt 11
  set is = $&idx
  let low = idx - 1
  set ls = $&low
  if final_codes[$is] - final_codes[$ls] lt 1.5
    if f_fine[$is]*f_fine[$ls] gt 0
      let step = (f_fine[$ls] - f_fine[$is])/1e3
      let upper = final_codes[$is]
      set cs = $&upper
      echo fine_step_{$cs}_khz = $&step
      if step gt fine_step_khz
        let fine_step_khz = step
      end
      if step lt fine_step_min_khz
        let fine_step_min_khz = step
      end
      let steps_read = steps_read + 1
    end
  end
  let idx = idx + 1
end
if steps_read eq 7
  print fine_step_khz fine_step_min_khz
end

* BINARY UNITS AND THE 16-UNIT CELL
* The 16-unit cell is compared with fifteen binary units plus one.
if vecmin(f_fine) gt 0
  let unit_1_khz = (f_fine[0] - f_fine[1])/1e3
  let unit_2_khz = (f_fine[0] - f_fine[2])/1e3
  let unit_4_khz = (f_fine[0] - f_fine[4])/1e3
  let unit_8_khz = (f_fine[0] - f_fine[6])/1e3
  let cell_16_khz = (f_fine[0] - f_fine[8])/1e3
  let cell_16_match_pct = 100*(cell_16_khz/((f_fine[0] - f_fine[7])/1e3 + unit_1_khz) - 1)
  print unit_1_khz unit_2_khz unit_4_khz unit_8_khz cell_16_match_pct
end

* CODE MEMORY
* Code 64 read one reference cycle after a change from 48 and from 80, as a
* share of the fine LSB of the preset band.
if f_fine[11]*f_fine[12]*fine_lsb gt 0
  let memory_from_below_ghz = f_fine[11]/1e9
  let memory_from_above_ghz = f_fine[12]/1e9
  let code_memory_pct = 100*abs(f_fine[11] - f_fine[12])/fine_lsb
  print memory_from_below_ghz memory_from_above_ghz code_memory_pct
end
.endc
.end
