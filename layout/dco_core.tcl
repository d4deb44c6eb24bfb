# SIZES, AS IN THE SCHEMATIC
set nx_core 8
set c1_side 31.6
set c2_half 23.75
set rdq_w 3
set rdq_l 0.7
set rb_w 2
set rb_l 2
set cb_side 26

# PLACEMENT
# Left half is the P side, the right half its mirror image about x = 0.
set column_inner 5.0    ;# centre gap edge of the C1 and C2 plates
set column_gap 1.0      ;# C1 bottom plate to base capacitor plate
set c2_drop 0.2         ;# C1 to C2 plate gap, bridged in Metal5

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    set left [format %.3f [expr {min($x1, $x2)}]]
    set right [format %.3f [expr {max($x1, $x2)}]]
    box values ${left}um [format %.3f $y1]um ${right}um [format %.3f $y2]um
    paint $layer
}

proc mirror_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc centre_at {name x y} {
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move to [format %.3f [expr {[lindex $b 0] + $x - $cx}]]um [format %.3f [expr {[lindex $b 1] + $y - $cy}]]um
    select clear
}

proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    centre_at $name $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make
}

# HBT AND RESISTORS FROM THE KIT PCELLS
# The kit's library HBT is Nx = 1 only, and Magic's rppd leaves out EXTBlock, so
# these devices are written by the kit's KLayout PCells and read in with their
# layers kept.
set generator "
import os, sys
lib = os.environ\['PDK_ROOT'\] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path\[:0\] = \[lib, lib + '/pycell4klayout-api/source/python'\]
import pya
import sg13g2_pycell_lib
device = pya.Library.library_by_name('SG13_dev').layout().pcell_declaration('npn13G2')
params = {p.name: p.default for p in device.get_parameters()}
params\['Nx'\] = $nx_core
resistor = pya.Library.library_by_name('SG13_dev').layout().pcell_declaration('rppd')
resistor_params = {p.name: p.default for p in resistor.get_parameters()}
layout = pya.Layout()
layout.dbu = 0.001
def place(name, declaration, values):
    variant = layout.create_cell(declaration, 'SG13_dev', values)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
place('core_npn13G2', 'npn13G2', params)
place('core_rppd_deq', 'rppd', dict(resistor_params, w='${rdq_w}u', l='${rdq_l}u'))
place('core_rppd_base', 'rppd', dict(resistor_params, w='${rb_w}u', l='${rb_l}u'))
layout.write('dco_core_devices.gds')
"
set script [open dco_core_devices.py w]
puts $script $generator
close $script
exec klayout -b -r dco_core_devices.py 2>@1
gds readonly true
gds read [file normalize dco_core_devices.gds]

# Start from an empty cell, because load would read the last run's file.
file delete -force dco_core.mag
load dco_core

# GEOMETRY
set c1_plate [expr {$c1_side + 1.2}]
set c2_plate [expr {$c2_half + 1.2}]
set cb_plate [expr {$cb_side + 1.2}]
set column_outer [expr {$column_inner + $c1_plate}]
set column_centre [expr {($column_inner + $column_outer) / 2.0}]
set c1_bottom 0.0
set c1_top $c1_plate
set c2_top [expr {-$c2_drop}]
set c2_bottom [expr {$c2_top - $c2_plate}]

# Emitter strip of the PCell spans x = -0.925 to 13.875 about its origin for
# Nx = 8, with the collector strip above it and the base strip below.
set strip_left -0.925
set strip_right [expr {-0.925 + 1.85 * $nx_core - 0.05}]
set strip_half [expr {($strip_right - $strip_left) / 2.0}]
set q_y [expr {$c1_top + 3.9}]
set q_x [expr {-$column_centre - ($strip_left + $strip_right) / 2.0}]
set e_left [expr {-$column_centre - $strip_half}]
set e_right [expr {-$column_centre + $strip_half}]

# CORE PAIR
box 0 0 0 0
getcell core_npn13G2 child 0 0 parent [format %.3f $q_x]um [format %.3f $q_y]um
box 0 0 0 0
getcell core_npn13G2 child 0 0 parent [format %.3f [expr {-$q_x - $strip_left - $strip_right}]]um [format %.3f $q_y]um

# FEEDBACK CAPACITORS
set c1_y [expr {($c1_bottom + $c1_top) / 2.0}]
device sg13g2::cap_cmim xc1p [expr {-$column_centre}] $c1_y w $c1_side l $c1_side wmax 40 lmax 40 doports 0
device sg13g2::cap_cmim xc1n $column_centre $c1_y w $c1_side l $c1_side wmax 40 lmax 40 doports 0
set c2_x [expr {$column_inner + $c2_plate / 2.0}]
set c2_y [expr {($c2_bottom + $c2_top) / 2.0}]
device sg13g2::cap_cmim xc2b [expr {-$c2_x}] $c2_y w $c2_half l $c2_half doports 0
device sg13g2::cap_cmim xc2a $c2_x $c2_y w $c2_half l $c2_half doports 0

# DE-Q RESISTORS
# The PCell origin is the lower left corner of the body, with Metal1 terminal
# strips 0.13 to 0.43 um beyond either end.
proc resistor {cell x y w l} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f [expr {$x - $w / 2.0}]]um [format %.3f [expr {$y - $l / 2.0}]]um
}
set rq_x [expr {$c2_x}]
set rq_y [expr {$c2_bottom - 5.0}]
resistor core_rppd_deq [expr {-$rq_x}] $rq_y $rdq_w $rdq_l
resistor core_rppd_deq $rq_x $rq_y $rdq_w $rdq_l

# BASE BIAS
set cb_left [expr {$column_outer + $column_gap}]
set cb_right [expr {$cb_left + $cb_plate}]
set cb_x [expr {($cb_left + $cb_right) / 2.0}]
set cb_y [expr {$c1_top - $cb_plate / 2.0}]
device sg13g2::cap_cmim xcbp [expr {-$cb_x}] $cb_y w $cb_side l $cb_side doports 0
device sg13g2::cap_cmim xcbn $cb_x $cb_y w $cb_side l $cb_side doports 0
set rb_x [expr {$cb_left + 6.0}]
set rb_y [expr {$c1_top + 3.5}]
resistor core_rppd_base [expr {-$rb_x}] $rb_y $rb_w $rb_l
resistor core_rppd_base $rb_x $rb_y $rb_w $rb_l

# COLLECTORS
# Stacked from the collector strip to TopMetal2 over the full strip length.
# TopMetal1 then runs down over the HBT to the C1 top plate.
set c_strip_bottom [expr {$q_y + 1.02}]
set c_strip_top [expr {$q_y + 1.46}]
set c_stack_top [expr {$q_y + 5.5}]
set cp_top [expr {$c_stack_top + 4.0}]
mirror_rect via1 $e_left [expr {$c_strip_bottom + 0.05}] $e_right [expr {$c_strip_top - 0.05}]
mirror_rect m2 $e_left $c_strip_bottom $e_right $c_stack_top
# Metal3 to Metal5 keep 0.6 um from the emitter strip, which M5.f needs on
# Metal5 and which lowers the coupling across C1 on the others.
foreach layer {m3 m4 m5} {
    mirror_rect $layer $e_left [expr {$q_y + 0.77 + 0.6}] $e_right $c_stack_top
}
foreach via {via2 via3 via4 via5} {
    mirror_rect $via [expr {$e_left + 0.2}] [expr {$c_strip_top + 0.3}] [expr {$e_right - 0.2}] [expr {$c_stack_top - 0.2}]
}
set c1_tm1_left [expr {$column_inner + 0.8}]
set c1_tm1_right [expr {$column_outer - 0.8}]
# TopMetal1 comes down to the C1 plate in two legs beside the emitter strap,
# not over it, to keep the coupling across C1 down.
set c_tm1_bottom [expr {$q_y + 0.77 + 0.6}]
mirror_rect m6 [expr {-$c1_tm1_right}] $c_tm1_bottom [expr {-$c1_tm1_left}] $cp_top
mirror_rect m6 [expr {-$c1_tm1_right}] [expr {$c1_bottom + 0.8}] [expr {$e_left - 1.0}] $cp_top
mirror_rect m6 [expr {$e_right + 1.0}] [expr {$c1_bottom + 0.8}] [expr {-$c1_tm1_left}] $cp_top
mirror_rect m7 [expr {-$c1_tm1_right + 1.0}] [expr {$c_strip_top + 0.3}] [expr {-$c1_tm1_left - 1.0}] $cp_top
mirror_rect via6 [expr {-$c1_tm1_right + 1.6}] [expr {$c_strip_top + 0.9}] [expr {-$c1_tm1_left - 1.6}] [expr {$cp_top - 0.6}]

# EMITTERS
# Metal5 runs straight down from the emitter strip into the C1 bottom plate.
set e_strip_bottom [expr {$q_y - 0.785}]
set e_strip_top [expr {$q_y + 0.77}]
mirror_rect m3 $e_left $e_strip_bottom $e_right $e_strip_top
mirror_rect m4 $e_left $e_strip_bottom $e_right $e_strip_top
mirror_rect m5 $e_left [expr {$c1_top - 0.8}] $e_right $e_strip_top
foreach via {via2 via3 via4} {
    mirror_rect $via [expr {$e_left + 0.2}] [expr {$e_strip_bottom + 0.1}] [expr {$e_right - 0.2}] [expr {$e_strip_top - 0.1}]
}
mirror_rect m5 [expr {-$column_inner - $c2_plate}] $c2_top [expr {-$column_inner}] $c1_bottom

# C2 CROSS STRAPS
# Each half has its top plate on one emitter and its bottom plate on the other,
# so each top plate crosses the centre gap in TopMetal1 to a Metal5 pad that
# joins the far bottom plate. The two straps are at different heights.
set c2_tm1_inner [expr {$column_inner + 0.8}]
set strap_height 9.0
set ep_strap_top [expr {$c2_top - 0.8}]
set ep_strap_bottom [expr {$ep_strap_top - $strap_height}]
set en_strap_bottom [expr {$c2_bottom + 0.8}]
set en_strap_top [expr {$en_strap_bottom + $strap_height}]
set pad_inner 1.0
rect m5 [expr {-$column_inner - 0.5}] $ep_strap_bottom [expr {-$pad_inner}] $ep_strap_top
rect via5 [expr {-$column_inner + 1.2}] [expr {$ep_strap_bottom + 0.3}] [expr {-$pad_inner - 0.3}] [expr {$ep_strap_top - 0.3}]
rect m6 [expr {-$column_inner + 0.9}] $ep_strap_bottom [expr {$c2_tm1_inner + 0.5}] $ep_strap_top
rect m5 $pad_inner $en_strap_bottom [expr {$column_inner + 0.5}] $en_strap_top
rect via5 [expr {$pad_inner + 0.3}] [expr {$en_strap_bottom + 0.3}] [expr {$column_inner - 1.2}] [expr {$en_strap_top - 0.3}]
rect m6 [expr {-$c2_tm1_inner - 0.5}] $en_strap_bottom [expr {$column_inner - 0.9}] $en_strap_top

# DE-Q RESISTOR TERMINALS
set rq_half [expr {$rdq_w / 2.0 - 0.1}]
set rq_top_strip [expr {$rq_y + $rdq_l / 2.0 + 0.28}]
set rq_bottom_strip [expr {$rq_y - $rdq_l / 2.0 - 0.28}]
set rq_stack_top [expr {$c2_bottom + 0.3}]
set rq_stack_bottom [expr {$c2_bottom - 3.0}]
foreach strip [list $rq_top_strip $rq_bottom_strip] {
    mirror_rect via1 [expr {-$rq_x - $rq_half}] [expr {$strip - 0.1}] [expr {-$rq_x + $rq_half}] [expr {$strip + 0.1}]
}
mirror_rect m2 [expr {-$rq_x - $rq_half}] [expr {$rq_top_strip - 0.15}] [expr {-$rq_x + $rq_half}] $rq_stack_top
mirror_rect m3 [expr {-$rq_x - $rq_half}] $rq_stack_bottom [expr {-$rq_x + $rq_half}] $rq_stack_top
mirror_rect m4 [expr {-$rq_x - $rq_half}] $rq_stack_bottom [expr {-$rq_x + $rq_half}] $rq_stack_top
mirror_rect m5 [expr {-$rq_x - $rq_half}] $rq_stack_bottom [expr {-$rq_x + $rq_half}] $rq_stack_top
foreach via {via2 via3 via4} {
    mirror_rect $via [expr {-$rq_x - $rq_half + 0.2}] [expr {$rq_stack_bottom + 0.2}] [expr {-$rq_x + $rq_half - 0.2}] [expr {$c2_bottom - 0.2}]
}
set l_port_bottom [expr {$rq_y - 4.0}]
mirror_rect m2 [expr {-$rq_x - $rq_half}] $l_port_bottom [expr {-$rq_x + $rq_half}] [expr {$rq_bottom_strip + 0.15}]

# BASE WIRING
# The base strip leaves the HBT on Metal1 toward the outer side, climbs to
# TopMetal1 beside the base capacitor and lands on its top plate.
set b_strip_bottom [expr {$q_y - 1.26}]
set b_strip_top [expr {$q_y - 1.02}]
set b_stack_left [expr {$cb_left + 0.5}]
set b_stack_right [expr {$cb_left + 3.0}]
set b_stack_bottom [expr {$c1_top + 1.2}]
set b_stack_top [expr {$q_y - 0.6}]
mirror_rect m1 [expr {-$b_stack_right}] $b_strip_bottom [expr {$e_left + 1.0}] $b_strip_top
mirror_rect m1 [expr {-$b_stack_right}] $b_stack_bottom [expr {-$b_stack_left}] $b_stack_top
mirror_rect m2 [expr {-$b_stack_right}] $b_stack_bottom [expr {-$b_stack_left}] $b_stack_top
mirror_rect m3 [expr {-$b_stack_right}] $b_stack_bottom [expr {-$b_stack_left}] $b_stack_top
mirror_rect m4 [expr {-$b_stack_right}] $b_stack_bottom [expr {-$b_stack_left}] $b_stack_top
mirror_rect m5 [expr {-$b_stack_right}] $b_stack_bottom [expr {-$b_stack_left}] $b_stack_top
foreach via {via1 via2 via3 via4 via5} {
    mirror_rect $via [expr {-$b_stack_right + 0.3}] [expr {$b_stack_bottom + 0.3}] [expr {-$b_stack_left - 0.3}] [expr {$b_stack_top - 0.3}]
}
mirror_rect m6 [expr {-$b_stack_right - 1.0}] [expr {$c1_top - 2.0}] [expr {-$b_stack_left}] $b_stack_top
set rb_bottom_strip [expr {$rb_y - $rb_l / 2.0 - 0.28}]
set rb_top_strip [expr {$rb_y + $rb_l / 2.0 + 0.28}]
set rb_half [expr {$rb_w / 2.0 - 0.1}]
foreach strip [list $rb_top_strip $rb_bottom_strip] {
    mirror_rect via1 [expr {-$rb_x - $rb_half}] [expr {$strip - 0.1}] [expr {-$rb_x + $rb_half}] [expr {$strip + 0.1}]
}
mirror_rect m2 [expr {-$b_stack_left}] [expr {$rb_bottom_strip - 0.15}] [expr {-$rb_x}] [expr {$rb_bottom_strip + 0.15}]

# VB ACROSS THE TOP
# Metal1 passes under the collector straps, above their via stacks.
set vb_bottom [expr {$c_stack_top + 0.8}]
set vb_top [expr {$vb_bottom + 1.0}]
mirror_rect m2 [expr {-$rb_x - $rb_half}] [expr {$rb_top_strip - 0.15}] [expr {-$rb_x + $rb_half}] $vb_top
mirror_rect via1 [expr {-$rb_x - $rb_half + 0.1}] [expr {$vb_bottom + 0.1}] [expr {-$rb_x + $rb_half - 0.1}] [expr {$vb_top - 0.1}]
rect m1 [expr {-$rb_x - $rb_half}] $vb_bottom [expr {$rb_x + $rb_half}] $vb_top

# GROUND
# Base capacitor bottom plates join in a Metal5 ring round the lower half, with
# one substrate tie under each corner.
set vss_outer [expr {$cb_right}]
set vss_bottom [expr {$l_port_bottom - 5.0}]
set vss_width 4.0
mirror_rect m5 [expr {-$vss_outer}] $vss_bottom [expr {-$vss_outer + $vss_width}] [expr {$c1_top - $cb_plate + 0.5}]
rect m5 [expr {-$vss_outer}] $vss_bottom $vss_outer [expr {$vss_bottom + $vss_width}]
set tie_left [expr {-$vss_outer + 0.5}]
set tie_right [expr {$tie_left + 3.0}]
set tie_bottom [expr {$vss_bottom + 0.5}]
set tie_top [expr {$tie_bottom + 3.0}]
mirror_rect psd [expr {$tie_left - 0.3}] [expr {$tie_bottom - 0.3}] [expr {$tie_right + 0.3}] [expr {$tie_top + 0.3}]
mirror_rect psc $tie_left $tie_bottom $tie_right $tie_top
mirror_rect m1 [expr {$tie_left - 0.1}] [expr {$tie_bottom - 0.1}] [expr {$tie_right + 0.1}] [expr {$tie_top + 0.1}]
foreach layer {m2 m3 m4} {
    mirror_rect $layer [expr {$tie_left - 0.1}] [expr {$tie_bottom - 0.1}] [expr {$tie_right + 0.1}] [expr {$tie_top + 0.1}]
}
foreach via {via1 via2 via3 via4} {
    mirror_rect $via [expr {$tie_left + 0.2}] [expr {$tie_bottom + 0.2}] [expr {$tie_right - 0.2}] [expr {$tie_top - 0.2}]
}

# PORTS
set cp_x [expr {-$column_centre}]
pin CP m7 [expr {$cp_x - 2.0}] [expr {$cp_top - 3.0}] [expr {$cp_x + 2.0}] [expr {$cp_top - 1.0}]
pin CN m7 [expr {-$cp_x - 2.0}] [expr {$cp_top - 3.0}] [expr {-$cp_x + 2.0}] [expr {$cp_top - 1.0}]
pin EP m5 [expr {-$column_inner + 0.5}] [expr {$ep_strap_bottom + 1.0}] [expr {-$pad_inner - 0.5}] [expr {$ep_strap_bottom + 2.0}]
pin EN m5 [expr {$pad_inner + 0.5}] [expr {$en_strap_top - 2.0}] [expr {$column_inner - 0.5}] [expr {$en_strap_top - 1.0}]
pin LP m2 [expr {-$rq_x - 0.5}] $l_port_bottom [expr {-$rq_x + 0.5}] [expr {$l_port_bottom + 1.0}]
pin LN m2 [expr {$rq_x - 0.5}] $l_port_bottom [expr {$rq_x + 0.5}] [expr {$l_port_bottom + 1.0}]
pin VB m1 -0.5 $vb_bottom 0.5 $vb_top
pin VSS m5 -1.0 $vss_bottom 1.0 [expr {$vss_bottom + $vss_width}]

writeall force
quit -noprompt
