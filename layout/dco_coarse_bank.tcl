# SIZES
set unit_side 3.5
set switch_finger 3.0      ;# a unit, in each of the switch's two fingers
set pulldown_width 0.3     ;# a unit
set keeper_width 0.15      ;# a unit
set gate_length 0.13
set cells {COARSE0 1 COARSE1 2 COARSE2 4 COARSE3 8 COARSE4 16}

# FLOORPLAN
# The bank runs along y. Columns across it (x in um) from the CP strap to the
# switch, and the CN side is their mirror image about the switch.
set unit_pitch 4.2
set sheet_trim 0.35       ;# each cell's sheet ends over its outer MIM edges
# The gap and the shield width set the fixed load from each cell's plates to
# ground, which balances the fixed coupling from its collector sheet. Both were
# set with the coarse_bank bench on the extracted bank at typ. A narrower gap or
# a wider shield makes the steps that turn many cells off too large.
set shield_width 0.2
set cell_gap 2.0
set x_mid 16.3
# The strap is the narrowest TopMetal1 line and ends at the plate column, and
# the sheets start at its outer edge. TopMetal1 over bare substrate was most of
# each collector's load to ground.
set strap_width 1.64
set x_strap 1.86
set x_unit 5.85
set x_tab 8.6
set x_collector_via 9.0
set x_well {9.4 12.4}
set x_ntap 10.0
set x_keeper 11.3
set x_pulldown 13.5
set x_ptap 14.7

# Riser tracks below the channel tops. Each unit has its own AP and AN riser,
# spaced along the switch, so that a cell's plate wiring grows with its units.
# The AN track lies midway between two AP tracks, which keeps the via stacks of
# the two plates 1.5 um apart, and the keeper supply track sits below it.
set track_ap -0.6
set track_an -2.1
set track_supply -2.8
set riser_pitch 3.0

proc mirror {x} {return [expr {2 * $::x_mid - $x}]}

# A rerun finds last run's cells in the folder, so each is emptied before drawing.
proc fresh {name} {
    load $name
    box values -5000um -5000um 5000um 5000um
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted after all metal, so that no later wire paints over one.
set cuts {}

# On a switch strip the Metal1 pad is only as wide as Via1 needs, to keep it
# away from the neighbouring strip of the other plate.
proc stack {x y low high {strip_pad 0}} {
    set pad {metal1 0.3 metal2 0.4 metal3 0.4 metal4 0.4 metal5 0.62 metal6 1.64}
    set cut {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62}
    for {set level $low} {$level <= $high} {incr level} {
        if {$level == 1 && $strip_pad} {
            rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
        } else {
            square metal$level $x $y [dict get $pad metal$level]
        }
        if {$level < $high} {lappend ::cuts [list via$level $x $y [dict get $cut $level]]}
    }
}

proc bbox_of {type} {
    box values -100um -100um 100um 100um
    select clear
    select area $type
    set found [select bbox]
    select clear
    return $found
}

# DEVICES
# Magic extracts each finger of a multi-finger PCell as its own device, so the
# pull-down and keepers are one finger of the cell's whole width, and the switch
# is two fingers, the fewest that fit along the cell. The switch's strips carry
# Metal1 only, with a via stack at each riser, because the PCell's Metal2 along
# them doubled the coupling between the plates of an off cell, which was most of
# its off capacitance. The poly contact is moved 0.18 um further from the gate
# than the PCell's default, which leaves Metal1, Via1 and Metal2 too close to
# the S/D contacts of a channel 0.3 um wide or less. The switch's strips are
# cut back to the contact width, which widens the Metal1 gap between the two
# plates' strips from 0.25 um to 0.35 um.
proc device {name kind type contact width fingers {strip_vias 100} {narrow 0}} {
    fresh $name
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [dict create w $width l $::gate_length \
        nf $fingers guard 0 conn_gates 1 topc 1 botc 0 gate_to_polycont 0.40 viasrc $strip_vias viadrn $strip_vias]]
    lassign [bbox_of $type] - - - top
    lassign [bbox_of $contact] left contact_bottom right contact_top
    lassign [bbox_of polycont] gate_left gate_bottom gate_right gate_top
    set strips [list [expr {$left + 0.08}] [expr {$right - 0.08}]]
    if {$fingers == 2} {set strips [linsert $strips 1 [expr {($left + $right) / 2.0}]]}
    if {$narrow} {
        foreach strip $strips {
            foreach {inner outer} {0.08 0.2 -0.2 -0.08} {
                box values {*}[lmap value [list [expr {$strip + $inner}] $contact_bottom [expr {$strip + $outer}] $contact_top] {format %.3fum $value}]
                erase metal1
            }
        }
    }
    save $name
    set gate_x [expr {$fingers == 2 ? $gate_left + 0.08 : ($gate_left + $gate_right) / 2.0}]
    return [dict create top $top strips $strips gate_x $gate_x gate_y [expr {($gate_bottom + $gate_top) / 2.0}]]
}

proc place {name x y_top geometry} {
    set origin_y [expr {$y_top - [dict get $geometry top]}]
    getcell $name child 0 0 parent [format %.3fum $x] [format %.3fum $origin_y]
    set strips [lmap strip [dict get $geometry strips] {expr {$x + $strip}}]
    return [dict create strips $strips gate_x [expr {$x + [dict get $geometry gate_x]}] \
        gate_y [expr {$origin_y + [dict get $geometry gate_y]}]]
}

# Strip extensions for devices shorter than the riser tracks
proc tap_strip {x y_top y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y_top - 0.15}]
    stack $x $y 2 4
}

fresh coarse_unit
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $unit_side l $unit_side]]
lassign [bbox_of metal5] - unit_bottom - unit_top
save coarse_unit
set plate_half [expr {($unit_top - $unit_bottom) / 2.0}]

set geometry {}
foreach {line units} $cells {
    dict set geometry $line switch [device coarse_switch$units sg13_lv_nmos nmos ndiffc [expr {$switch_finger * $units}] 2 0 1]
    dict set geometry $line pulldown [device coarse_pulldown$units sg13_lv_nmos nmos ndiffc [expr {$pulldown_width * $units}] 1]
    dict set geometry $line keeper [device coarse_keeper$units sg13_lv_pmos pmos pdiffc [expr {$keeper_width * $units}] 1]
}

fresh dco_coarse_bank

# UNITS AND DEVICES
set bottom 0.0
foreach {line units} $cells {
    set top [expr {$bottom + 2 * $plate_half + $unit_pitch * ($units - 1)}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set y [expr {$bottom + $plate_half + $unit_pitch * $unit}]
        getcell coarse_unit child 0 0 parent [format %.3fum $x_unit] [format %.3fum $y]
        getcell coarse_unit child 0 0 parent [format %.3fum [mirror $x_unit]] [format %.3fum $y]
    }
    set y_top [expr {$top - 0.6}]
    set shape [dict get $geometry $line]
    set keeper_p [place coarse_keeper$units $x_keeper $y_top [dict get $shape keeper]]
    set keeper_n [place coarse_keeper$units [mirror $x_keeper] $y_top [dict get $shape keeper]]
    set pulldown [place coarse_pulldown$units $x_pulldown $y_top [dict get $shape pulldown]]
    set switch [place coarse_switch$units $x_mid $y_top [dict get $shape switch]]
    lassign [dict get $keeper_p strips] keeper_cp keeper_ap
    lassign [dict get $keeper_n strips] keeper_an keeper_cn
    lassign [dict get $pulldown strips] pulldown_ap pulldown_vss
    lassign [dict get $switch strips] switch_ap_left switch_an switch_ap_right

    # GATE LINE
    set devices [list $keeper_p $pulldown $switch $keeper_n]
    set y_gate 0.0
    foreach device $devices {set y_gate [expr {$y_gate + [dict get $device gate_y] / 4.0}]}
    rect metal3 [expr {$x_keeper - 0.2}] [expr {$y_gate - 0.2}] [expr {[mirror $x_keeper] + 0.2}] [expr {$y_gate + 0.2}]
    foreach device $devices {
        lappend cuts [list via2 [dict get $device gate_x] [dict get $device gate_y] 0.2]
    }

    # PAD AREAS
    # A one-finger PCell's gate pad and short strips are below the minimum
    # Metal2 and Metal1 areas, so both are lengthened away from each other.
    foreach device [list $keeper_p $pulldown $keeper_n] {
        set x [dict get $device gate_x]
        set y [dict get $device gate_y]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.65}]
        foreach strip [dict get $device strips] {
            rect metal1 [expr {$strip - 0.15}] [expr {$y_top - 0.5}] [expr {$strip + 0.15}] $y_top
        }
    }
    box values {*}[lmap value [list $x_mid $y_gate $x_mid $y_gate] {format %.3fum $value}]
    label $line c metal3
    port make

    # PLATE RISERS
    for {set unit 0} {$unit < $units} {incr unit} {
        set y_ap [expr {$y_top + $track_ap - $riser_pitch * $unit}]
        set y_an [expr {$y_top + $track_an - $riser_pitch * $unit}]
        rect metal5 [expr {$x_unit + $plate_half}] [expr {$y_ap - 0.3}] [expr {$x_tab + 0.35}] [expr {$y_ap + 0.3}]
        rect metal5 [mirror [expr {$x_tab + 0.35}]] [expr {$y_an - 0.3}] [mirror [expr {$x_unit + $plate_half}]] [expr {$y_an + 0.3}]
        rect metal4 [expr {$x_tab - 0.15}] [expr {$y_ap - 0.15}] [expr {$switch_ap_right + 0.15}] [expr {$y_ap + 0.15}]
        rect metal4 [expr {$switch_an - 0.15}] [expr {$y_an - 0.15}] [expr {[mirror $x_tab] + 0.15}] [expr {$y_an + 0.15}]
        lappend cuts [list via4 $x_tab $y_ap 0.2] [list via4 [mirror $x_tab] $y_an 0.2]
        foreach strip [list $switch_ap_left $switch_ap_right] {stack $strip $y_ap 1 4 1}
        stack $switch_an $y_an 1 4 1
    }
    tap_strip $keeper_ap $y_top [expr {$y_top + $track_ap}]
    tap_strip $pulldown_ap $y_top [expr {$y_top + $track_ap}]
    tap_strip $keeper_an $y_top [expr {$y_top + $track_an}]

    # COLLECTOR SHEETS
    # Each cell's Topmetal1 sheet spans exactly its unit pitches, so that its
    # overlap with the plates grows with the units and not with the cells.
    set sheet_low [expr {$bottom + $plate_half - $unit_pitch / 2.0 + $sheet_trim}]
    set sheet_high [expr {$top - $plate_half + $unit_pitch / 2.0 - $sheet_trim}]
    rect metal6 $x_strap $sheet_low [expr {$x_unit + 1.55}] $sheet_high
    rect metal6 [mirror [expr {$x_unit + 1.55}]] $sheet_low [mirror $x_strap] $sheet_high

    # KEEPER SOURCES AND GROUND
    set y_supply [expr {$y_top + $track_supply}]
    foreach side {1 -1} keeper_strip [list $keeper_cp $keeper_cn] {
        set ntap [expr {$side > 0 ? $x_ntap : [mirror $x_ntap]}]
        stack $ntap $y_supply 1 4
        tap_strip $keeper_strip $y_top $y_supply
        rect metal4 [expr {min($ntap, $keeper_strip) - 0.15}] [expr {$y_supply - 0.15}] [expr {max($ntap, $keeper_strip) + 0.15}] [expr {$y_supply + 0.15}]
    }
    tap_strip $pulldown_vss $y_top $y_supply
    stack $x_ptap $y_supply 1 4
    rect metal4 [expr {$pulldown_vss - 0.15}] [expr {$y_supply - 0.15}] [expr {$x_ptap + 0.15}] [expr {$y_supply + 0.15}]

    set bottom [expr {$top + $cell_gap}]
}
set bank_top [expr {$bottom - $cell_gap}]

# PLATE SHIELDS
# A grounded Metal5 line runs across the bank beside every cell's plates. The
# plates of neighbouring cells coupled by 0.25 fF, which loaded an off cell only
# while its neighbour was on and so made the steps depend on the code.
set y 0.0
foreach {line units} $cells {
    set y_shield [expr {$y - $cell_gap / 2.0}]
    rect metal5 [expr {$x_unit - $plate_half}] [expr {$y_shield - $shield_width / 2.0}] \
        [mirror [expr {$x_unit - $plate_half}]] [expr {$y_shield + $shield_width / 2.0}]
    stack $x_ptap $y_shield 1 4
    lappend cuts [list via4 $x_ptap $y_shield 0.2]
    set y [expr {$y + 2 * $plate_half + $unit_pitch * ($units - 1) + $cell_gap}]
}
set y_shield [expr {$bank_top + $cell_gap / 2.0}]
rect metal5 [expr {$x_unit - $plate_half}] [expr {$y_shield - $shield_width / 2.0}] \
    [mirror [expr {$x_unit - $plate_half}]] [expr {$y_shield + $shield_width / 2.0}]
stack $x_ptap $y_shield 1 4
lappend cuts [list via4 $x_ptap $y_shield 0.2]

# STRAPS, WELLS AND TAPS
# The keepers reach each collector through the well tap, which is tied to its
# strap only beyond both ends of the bank. A tie inside every cell put a fixed
# collector-to-plate capacitance on each cell and broke the binary weights.
set tie_clearance 3.5
set y_low [expr {-$tie_clearance}]
set y_high [expr {$bank_top + $tie_clearance}]
set x_strap_end [expr {$x_strap + $strap_width}]
rect metal6 $x_strap $y_low $x_strap_end $y_high
rect metal6 [mirror $x_strap_end] $y_low [mirror $x_strap] $y_high
foreach y [list [expr {$y_low + 1.0}] [expr {$y_high - 1.0}]] {
    foreach side {1 -1} {
        set via [expr {$side > 0 ? $x_collector_via : [mirror $x_collector_via]}]
        set ntap [expr {$side > 0 ? $x_ntap : [mirror $x_ntap]}]
        set strap [expr {$side > 0 ? $x_strap : [mirror $x_strap]}]
        rect metal6 [expr {min($strap, $via - 0.82)}] [expr {$y - 0.82}] [expr {max($strap, $via + 0.82)}] [expr {$y + 0.82}]
        stack $via $y 4 6
        stack $ntap $y 1 4
        rect metal4 [expr {min($via, $ntap) - 0.15}] [expr {$y - 0.15}] [expr {max($via, $ntap) + 0.15}] [expr {$y + 0.15}]
    }
}
foreach side {1 -1} {
    lassign [lmap x $x_well {expr {$side > 0 ? $x : [mirror $x]}}] a b
    rect nwell [expr {min($a, $b)}] $y_low [expr {max($a, $b)}] $y_high
    set x [expr {$side > 0 ? $x_ntap : [mirror $x_ntap]}]
    rect nsubdiff [expr {$x - 0.3}] [expr {$y_low + 0.3}] [expr {$x + 0.3}] [expr {$y_high - 0.3}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_low + 0.4}] [expr {$x + 0.15}] [expr {$y_high - 0.4}]
    rect nsubdiffcont [expr {$x - 0.08}] [expr {$y_low + 0.45}] [expr {$x + 0.08}] [expr {$y_high - 0.45}]
}
rect psubdiff [expr {$x_ptap - 0.3}] [expr {$y_low + 0.3}] [expr {$x_ptap + 0.3}] [expr {$y_high - 0.3}]
rect metal1 [expr {$x_ptap - 0.15}] [expr {$y_low + 0.4}] [expr {$x_ptap + 0.15}] [expr {$y_high - 0.4}]
rect psubdiffcont [expr {$x_ptap - 0.08}] [expr {$y_low + 0.45}] [expr {$x_ptap + 0.08}] [expr {$y_high - 0.45}]

foreach cut $cuts {square {*}$cut}

# PORTS
set y_label [expr {$bank_top / 2.0}]
# The ground label sits at the end of its tap, off the contacts, to stay on Metal1.
foreach {name layer x y} [list CP metal6 [expr {$x_strap + $strap_width / 2.0}] $y_label CN metal6 [mirror [expr {$x_strap + $strap_width / 2.0}]] $y_label \
        VSS metal1 $x_ptap [expr {$y_low + 0.42}]] {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    label $name c $layer
    port make
}

save dco_coarse_bank
quit -noprompt
