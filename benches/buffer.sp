cml_buffer swing into 150 fF per side at 4.896 GHz
.param fin=4.896e9

* DCO DRIVE BY CORNER
* The collectors are driven at the amplitude that amp_cal leaves there, peak on each side: 0.42 V at typ and
* fast, and the 0.8 V differential target at slow. The deck sees its corner only through coil_q, which is
* 10 at slow, 11 at typ and 12 at fast. At fast the fallback amplitude (code 15, 1.42 V differential peak)
* is run as well, and every corner is also run at the 0.68 V floor of the amplitude window.
.param drive = {coil_q < 10.5 ? 0.40 : 0.42}
.csparam coil_q = {coil_q}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ib 50u

* DCO COLLECTORS BEHIND 100 OHM
Vinp sp 0 sin(0.9 {drive} {fin})
Vinn sn 0 sin(0.9 {-drive} {fin})
Rinp sp inp 100
Rinn sn inn 100

Xdut vdd 0 inp inn outp outn ib cml_buffer
Cloadp outp 0 150f
Cloadn outn 0 150f

.tran 2p 5n

.control
let fast = coil_q gt 11.5

* CALIBRATED AMPLITUDE
run
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=3n to=5n
meas tran vdiff_min min vdiff from=3n to=5n
meas tran tail_min min v(xdut.tail) from=3n to=5n
meas tran i_vdd avg i(vdd) from=3n to=5n
meas tran out_max max v(outp) from=3n to=5n
meas tran out_min min v(outp) from=3n to=5n
let swing = vdiff_max - vdiff_min
let power_mw = -i_vdd * v(vdd)[0] * 1e3
let vdd_ma = -i_vdd * 1e3
echo "swing_ppd_v = $&swing"
echo "tail_headroom_v = $&tail_min"
echo "buffer_power_mw = $&power_mw"
echo "buffer_vdd_ma = $&vdd_ma"
echo "buffer_out_high_v = $&out_max"
echo "buffer_out_low_v = $&out_min"

* FLOOR OF THE AMPLITUDE WINDOW
alterparam drive = 0.34
reset
run
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=3n to=5n
meas tran vdiff_min min vdiff from=3n to=5n
let swing = vdiff_max - vdiff_min
echo "swing_floor_ppd_v = $&swing"

* FALLBACK AMPLITUDE AT FAST
* Printed under the row's names as well, so that the rows judge this drive too.
if fast
  alterparam drive = 0.71
  reset
  run
  let vdiff = v(outp) - v(outn)
  meas tran vdiff_max max vdiff from=3n to=5n
  meas tran vdiff_min min vdiff from=3n to=5n
  meas tran tail_min min v(xdut.tail) from=3n to=5n
  let swing = vdiff_max - vdiff_min
  echo "swing_fallback_ppd_v = $&swing"
  echo "swing_ppd_v = $&swing"
  echo "tail_headroom_v = $&tail_min"
end
rusage trantime
.endc

.end
