cml_buffer swing into 150 fF per side at 4.896 GHz
.param fin=4.896e9

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ib 50u

* DCO COLLECTORS, 0.4 V PEAK EACH SIDE BEHIND 100 OHM
Vinp sp 0 sin(0.9 0.4 {fin})
Vinn sn 0 sin(0.9 -0.4 {fin})
Rinp sp inp 100
Rinn sn inn 100

Xdut vdd 0 inp inn outp outn ib cml_buffer
Cloadp outp 0 150f
Cloadn outn 0 150f

.tran 2p 5n

.control
run
let vdiff = v(outp) - v(outn)
meas tran vdiff_max max vdiff from=3n to=5n
meas tran vdiff_min min vdiff from=3n to=5n
meas tran i_vdd avg i(vdd) from=3n to=5n
meas tran out_max max v(outp) from=3n to=5n
meas tran out_min min v(outp) from=3n to=5n
let swing = vdiff_max - vdiff_min
let power_mw = -i_vdd * v(vdd)[0] * 1e3
let vdd_ma = -i_vdd * 1e3
echo "swing_ppd_v = $&swing"
echo "buffer_power_mw = $&power_mw"
echo "buffer_vdd_ma = $&vdd_ma"
echo "buffer_out_high_v = $&out_max"
echo "buffer_out_low_v = $&out_min"
rusage trantime
.endc

.end
