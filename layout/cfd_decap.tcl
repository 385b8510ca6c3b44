# SIZES (xschem/cfd_decap.sch)
set units 8
set cap_w 10             ;# one finger of a unit's nfet
set cap_l 4
set cap_nf 16
set res_w 10
set res_l 1

# PLAN
set out_file build/layout/cfd_decap.gds
set ring_w 0.6
set sub_gap 1.5          ;# clearance inside the substrate ring
set res_gap 2.5          ;# gate pads to the resistor
set row_gap 1.2          ;# gate bar to the tap of the row above
set bar_h 0.6            ;# substrate tap under each row
set tap_gap 0.4          ;# tap to the nfet's diffusion
set trunk_w 1.0          ;# VDD trunk on metal2

source layout/device_procs.tcl
source layout/stage_procs.tcl

cellname rename (UNNAMED) cfd_decap
load cfd_decap
units microns
drc off
snap internal

# DERIVED SIZES
set fet_w [expr {$cap_nf * ($cap_l + 0.29) + 0.29}]
set row_h [expr {$cap_w + 0.44 + $bar_h + $tap_gap + $row_gap}]
set res_len [expr {$res_l + 4.16}]
set x0 [expr {$ring_w + $sub_gap}]
set res_x [expr {$x0 + $fet_w + $res_gap + $res_len / 2}]
set y0 [expr {$ring_w + $sub_gap}]

# UNITS
# Each row is one unit: the nfet's gate pads above, its strips down to the
# substrate tap below, and its resistor on the right from the gate bar to VDD.
# A tap under every row keeps each point of the wide diffusion within the
# 15 um of LU.2.
set vdd_heads {}
set gate_heads {}
for {set k 0} {$k < $units} {incr k} {
    set bar_y0 [expr {$y0 + $k * $row_h}]
    set bar_y1 [expr {$bar_y0 + $bar_h}]
    set fet_y [expr {$bar_y1 + $tap_gap - 0.13}]
    set geometry [fet mc$k nfet_01v8 $x0 $fet_y $cap_w $cap_l $cap_nf top]
    lassign $geometry left bottom right top

    # tap and strips
    tap_strip psd psc [expr {$ring_w / 2}] $bar_y0 $right $bar_y1
    for {set s 0} {$s <= $cap_nf} {incr s} {
        set x [strip $geometry $s]
        draw m1 [expr {$x - 0.115}] $bar_y0 [expr {$x + 0.115}] [expr {$top - 0.2}]
    }

    # gate bar to the resistor
    lassign [gate_bar $geometry top] gate_y0 gate_y1
    set mid_y [expr {($bottom + $top) / 2}]
    lassign [lying_resistor r$k $res_x $mid_y $res_w $res_l] head_gate head_vdd
    draw m1 [expr {$right - 0.22}] $gate_y0 [expr {$head_gate + 0.3}] $gate_y1
    draw m1 [expr {$head_gate - 0.3}] $mid_y [expr {$head_gate + 0.3}] $gate_y1

    lappend vdd_heads [list $head_vdd $mid_y]
    lappend gate_heads [list $head_gate $mid_y]
}

# GATE STRAP
# The units' gates are joined, so the extraction's parallel units merge into one device
set strap_x [lindex $gate_heads 0 0]
draw m2 [expr {$strap_x - 0.3}] [expr {[lindex $gate_heads 0 1] - $res_w / 2 + 0.5}] \
    [expr {$strap_x + 0.3}] [expr {[lindex $gate_heads end 1] + $res_w / 2 - 0.5}]
foreach head $gate_heads {
    lassign $head x y
    contacts $x $y 0.3 [expr {$res_w - 1.0}] 1 2
}

# VDD TRUNK
set trunk_x [lindex $vdd_heads 0 0]
set trunk_y0 [expr {[lindex $vdd_heads 0 1] - $res_w / 2}]
set trunk_y1 [expr {$y0 + $units * $row_h}]
draw m2 [expr {$trunk_x - $trunk_w / 2}] $trunk_y0 [expr {$trunk_x + $trunk_w / 2}] $trunk_y1
foreach head $vdd_heads {
    lassign $head x y
    contacts $x $y 0.3 [expr {$res_w - 1.0}] 1 2
}

# SUBSTRATE RING
set ring_x1 [expr {$res_x + $res_len / 2 + $sub_gap + $ring_w}]
set ring_y1 [expr {$trunk_y1 + $sub_gap + $ring_w}]
tap_ring psd psc 0 0 $ring_x1 $ring_y1 $ring_w

# PORTS
port_pin VDD m2 [expr {$trunk_x - $trunk_w / 2}] [expr {$trunk_y1 - 1.0}] [expr {$trunk_x + $trunk_w / 2}] $trunk_y1
port_pin VSS m1 2 0 6 $ring_w

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
