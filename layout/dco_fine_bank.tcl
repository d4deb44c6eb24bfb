# SIZES
set unit_side 1.30
set switch_width 1.0
set pulldown_width 0.15
set keeper_width 0.15
set keeper_length 1.0
set gate_length 0.13
set cells {BIN0 1 BIN1 2 BIN2 4 BIN3 8 THERM0 16 THERM1 16 THERM2 16 THERM3 16 THERM4 16 THERM5 16 THERM6 16}

# FLOORPLAN
# The units of a cell sit at one pitch along the bank, and cells are cell_gap
# further apart, which keeps a plate from coupling to the next cell's plates.
# Rows are given by their centre (y in um).
set pitch [expr {$unit_side + 1.92}]  ;# Metal5 plate and 0.72 um to the next
set cell_gap 6.5
set trim 3.9  ;# carry steps within 2 % of the mean at slow
# BIN0 and THERM6 sit at the ends of the row and come out light in the
# fine_bank testbench with the common tab, so theirs are longer.
set trim_extra {BIN0 1.0 THERM6 0.5}
set y_vkn 0.5
set y_kn 2.27
set y_sw 4.2
set y_vss 5.2
set y_pd 6.25
set y_kp 8.2
set y_vkp 10.0
set y_en 2.0
set y_ep 8.2
set y_port -0.8

# A rerun finds last run's cells in the folder, so each is emptied before drawing.
proc fresh {name} {
    load $name
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0
}

proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

proc pad {layers x y {half 0.2}} {
    foreach layer $layers {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
}

proc place {name x y {orientation 90}} {
    box values {*}[um $x $y $x $y]
    getcell $name $orientation child 0 0 parent {*}[um $x $y]
}

# DEVICES
# Every MOS is one kit PCell of one finger, turned so that its width runs along
# the bank. Magic extracts each finger of a multi-finger PCell as its own
# device, so a cell's whole width is one finger to keep four MOS a cell.
proc device {name kind w l} {
    global measured
    if {[info exists measured($name)]} {return $measured($name)}
    fresh $name
    sg13g2::${kind}_draw [dict create w $w l $l m 1 nf 1 diffcov 100 polycov 100 guard 0 \
        glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 \
        lmin 0.13 wmin 0.15 full_metal 1 conn_gates 0 gate_ring 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0]
    box values -100um -100um 100um 100um
    select area polycont
    set gate [select bbox]
    select clear
    select area ndiffc,pdiffc
    set rows [select bbox]
    select clear
    save $name
    # turned by 90, the PCell's (x, y) lands on (y, -x)
    set measured($name) [dict create gate_x [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}] \
        row_left [lindex $rows 1] row_right [lindex $rows 3] row_outer [lindex $rows 2]]
    return $measured($name)
}

# MIM UNIT
fresh dco_fine_unit
sg13g2::cap_cmim_draw [dict create w $unit_side l $unit_side nx 1 ny 1 val 2.5 carea 1.5 cperi 0.19 \
    dummy 0 square 0 lmin 1.14 wmin 1.14 lmax 30 wmax 30 dc 0 tabwidth 1.0 upcontact 0 \
    bconnect 1 tconnect 1 ccov 100 doports 0]

# Magic cuts Vmim only where its contact reaches 0.36 um inside, and the
# generator's contact on a 1.28 um plate is too small to hold one, so the
# contact is widened to 0.02 um inside the MIM edge.
set half [expr {$unit_side / 2.0 - 0.02}]
rect mimcc -$half -$half $half $half
save dco_fine_unit

set total 0
foreach {gate units} $cells {
    device dco_fine_sw$units sg13_lv_nmos [expr {$units * $switch_width}] $gate_length
    device dco_fine_pd$units sg13_lv_nmos [expr {$units * $pulldown_width}] $gate_length
    device dco_fine_keep$units sg13_lv_pmos [expr {$units * $keeper_width}] $keeper_length
    incr total $units
}
set x_end [expr {$total * $pitch + ([llength $cells] / 2 - 1) * $cell_gap}]

fresh dco_fine_bank

# RAILS AND WELLS
rect nwell -0.8 [expr {$y_vkn - 0.74}] [expr {$x_end + 0.8}] [expr {$y_kn + 1.18}]
rect nwell -0.8 [expr {$y_kp - 1.18}] [expr {$x_end + 0.8}] [expr {$y_vkp + 0.74}]
foreach y [list $y_vkn $y_vkp] {
    rect ntap -0.5 [expr {$y - 0.5}] [expr {$x_end + 0.5}] [expr {$y + 0.5}]
    rect ntapc -0.4 [expr {$y - 0.3}] [expr {$x_end + 0.4}] [expr {$y + 0.3}]
}
rect ptap -0.5 [expr {$y_vss - 0.3}] [expr {$x_end + 0.5}] [expr {$y_vss + 0.3}]
rect ptapc -0.4 [expr {$y_vss - 0.18}] [expr {$x_end + 0.4}] [expr {$y_vss + 0.18}]

# EMITTER LINES
set tm_half [expr {1.64 / 2.0}]
foreach y [list $y_ep $y_en] {
    rect metal6 -0.5 [expr {$y - $tm_half}] [expr {$x_end + $trim + 0.5}] [expr {$y + $tm_half}]
}

# SHIELD
# A grounded Metal5 bar runs between the two plate rows.
rect metal5 -0.2 [expr {$y_vss - 0.2}] [expr {$x_end + 0.2}] [expr {$y_vss + 0.2}]

set x0 0.0
foreach {gate units} $cells {
    set span [expr {$units * $pitch}]
    set sw $measured(dco_fine_sw$units)
    set pd $measured(dco_fine_pd$units)
    set keep $measured(dco_fine_keep$units)

    # DEVICE COLUMN
    # The devices sit at the right end of the cell with their gate contacts on
    # x_gate, and one strap a plate joins their rows just left of the gates.
    set x_gate [expr {$x0 + $span - 0.95}]
    set x_line [expr {$x_gate + 0.45}]
    set x_ap [expr {$x_gate - 0.6}]
    set x_an [expr {$x_gate - 1.0}]
    foreach {kind info y} [list sw $sw $y_sw pd $pd $y_pd kp $keep $y_kp kn $keep $y_kn] {
        set origin [expr {$x_gate - [dict get $info gate_x]}]
        set cell [dict get {sw dco_fine_sw pd dco_fine_pd kp dco_fine_keep kn dco_fine_keep} $kind]$units
        place $cell $origin $y
        set outer [dict get $info row_outer]
        set row_right [expr {$origin + [dict get $info row_right]}]
        set band_end [expr {$row_right - 0.11}]
        set top [expr {$y + $outer - 0.08}]
        set bottom [expr {$y - $outer + 0.08}]

        rect metal1 [expr {$x_gate - 0.08}] [expr {$y - 0.08}] $x_line [expr {$y + 0.08}]
        pad {metal1 via1 metal2} $x_line $y 0.15

        switch $kind {
            sw {
                rect metal1 [expr {$x_ap - 0.15}] [expr {$top - 0.15}] $band_end [expr {$top + 0.15}]
                rect metal1 [expr {$x_an - 0.15}] [expr {$bottom - 0.15}] $band_end [expr {$bottom + 0.15}]
                set y_ap_low $top
                set y_an_high $bottom
            }
            pd {
                rect metal1 [expr {$x_ap - 0.15}] [expr {$top - 0.15}] $band_end [expr {$top + 0.15}]
                rect metal1 [expr {$row_right - 0.16}] [expr {$y_vss - 0.18}] $row_right $bottom
                set y_ap_mid $top
            }
            kp {
                rect metal1 [expr {$x_ap - 0.15}] [expr {$bottom - 0.15}] $band_end [expr {$bottom + 0.15}]
                rect metal1 [expr {$row_right - 0.16}] $top $row_right [expr {$y_vkp + 0.3}]
                set y_ap_high $bottom
            }
            kn {
                rect metal1 [expr {$x_an - 0.15}] [expr {$top - 0.15}] $band_end [expr {$top + 0.15}]
                rect metal1 [expr {$row_right - 0.16}] [expr {$y_vkn - 0.3}] $row_right $bottom
                set y_an_low $top
            }
        }
    }

    # STRAPS AND GATE LINE
    rect metal2 [expr {$x_ap - 0.15}] [expr {$y_ap_low - 0.15}] [expr {$x_ap + 0.15}] [expr {$y_ap_high + 0.15}]
    rect metal2 [expr {$x_an - 0.15}] [expr {$y_an_low - 0.15}] [expr {$x_an + 0.15}] [expr {$y_an_high + 0.15}]
    foreach y [list $y_ap_low $y_ap_mid] {pad {metal1 via1} $x_ap $y 0.15}
    pad {metal1 via1 metal2 via2 metal3 via3 metal4} $x_ap $y_ap_high
    pad {metal1 via1} $x_an $y_an_high 0.15
    pad {metal1 via1 metal2 via2 metal3 via3 metal4} $x_an $y_an_low
    rect metal2 [expr {$x_line - 0.15}] $y_port [expr {$x_line + 0.15}] [expr {$y_kp + 0.15}]
    box values {*}[um [expr {$x_line - 0.15}] $y_port [expr {$x_line + 0.15}] [expr {$y_port + 0.3}]]
    label $gate c metal2
    port make

    # PLATE BUSES AND SHIELD TIE
    # Each unit drops from its plate to the cell's Metal4 bus under its centre.
    rect metal4 [expr {$x0 + 0.2}] [expr {$y_ap_high - 0.2}] [expr {$x0 + $span - 0.3}] [expr {$y_ap_high + 0.2}]
    rect metal4 [expr {$x0 + 0.2}] [expr {$y_an_low - 0.2}] [expr {$x0 + $span - 0.3}] [expr {$y_an_low + 0.2}]
    pad {metal1 via1 metal2 via2 metal3 via3 metal4 via4} [expr {$x0 + 0.6}] $y_vss

    # TRIM TABS
    # Every cell carries its devices, straps and gate line once, whatever its
    # units, and that fixed load on the off plates takes a fixed amount off each
    # cell's step, which shows at every carry into a thermometer cell. A Metal5
    # tab on each plate under its emitter line adds fixed plate-to-emitter
    # capacitance, which adds to the step, and trim sets its length to cancel it.
    set tab_left [expr {$x0 + $span - $pitch / 2.0 + $unit_side / 2.0 + 0.6}]
    set tab $trim
    if {[dict exists $trim_extra $gate]} {set tab [expr {$tab + [dict get $trim_extra $gate]}]}
    foreach y [list $y_ep $y_en] {
        rect metal5 [expr {$tab_left - 0.1}] [expr {$y - 0.82}] [expr {$tab_left + $tab}] [expr {$y + 0.82}]
    }

    # MIM UNITS
    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        place dco_fine_unit $x $y_ep 0
        place dco_fine_unit $x $y_en 0
        pad via4 $x $y_ap_high
        pad via4 $x $y_an_low
    }

    set x0 [expr {$x0 + $span + $cell_gap}]
}

# PORTS
foreach {name layer y} [list EP metal6 $y_ep EN metal6 $y_en VKP metal1 $y_vkp VKN metal1 $y_vkn VSS metal1 $y_vss] {
    box values {*}[um -0.4 [expr {$y - 0.1}] -0.2 [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

save dco_fine_bank
quit -noprompt
