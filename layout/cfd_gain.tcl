# SIZES
set pair_w 25          ;# one finger of XM1 or XM2
set pair_l 0.35
set tail_w 4
set tail_l 1
set tail_units 25
set load_w 4
set load_l 43.1

# PLAN
set out_file build/layout/cfd_gain.gds
set ring_w 0.6
set ring_gap 1.2       ;# device to well tie
set sub_gap 2.0        ;# clearance inside the substrate ring
set load_gap 2.0       ;# between the two load bodies
set line_h 0.5         ;# gate lines
set strap_h 1.0        ;# source and drain lines
set run_h 0.5          ;# OUTN and OUTP on metal3
set run_gap 5.0        ;# between the OUTN and OUTP lines over the pair
set trunk_gap 3.0      ;# between the OUTN and OUTP trunks down to the loads
# The drain strips carry no metal1 of the generator's, only a pad under
# their own output line, since a full strip of metal1 beside the TAIL strips
# doubles the drain's coupling to TAIL. The generator counts these odd
# strips as sources (viasrc).
set drain_metal 0      ;# percent of a drain strip under metal1

source layout/device_procs.tcl
source layout/stage_procs.tcl

cellname rename (UNNAMED) cfd_gain
load cfd_gain
units microns
drc off
snap internal

# DERIVED SIZES
set pair_step [fet_step $pair_l 2]
set tail_step [fet_step $tail_l 1]
set tail_row_w [expr {$tail_units * $tail_step}]
set pair_row_w [expr {6 * $pair_step}]
set load_len [expr {$load_l + 4.16}]

# FLOOR PLAN, BOTTOM UP
set sub_bottom 0.0
set load_low_y [expr {$sub_bottom + $ring_w + $sub_gap + 0.2 + $load_w / 2}]
set load_high_y [expr {$load_low_y + $load_w + $load_gap}]
set well_ring_bottom [expr {$load_high_y + $load_w / 2 + 3.0}]
# INP and INN 1.0 um apart, since their coupling counts twice on a
# differential input
set inn_y [expr {$well_ring_bottom + $ring_w + 0.45}]
set inp_y [expr {$inn_y + 1.5}]
set pair_bottom [expr {$inp_y + 0.9}]
set pair_top [expr {$pair_bottom + $pair_w}]
set tie_y0 [expr {$pair_top + $ring_gap}]
set tail_bottom [expr {$tie_y0 + $ring_w + $ring_gap}]
set tail_top [expr {$tail_bottom + $tail_w}]
set well_ring_top [expr {$tail_top + 0.44 + $ring_gap + $ring_w}]
set well_x [expr {$tail_row_w / 2 - 0.18 + $ring_gap + $ring_w}]
set sub_top [expr {$well_ring_top + 0.4 + $sub_gap + $ring_w}]
set sub_x [expr {$well_x + 0.4 + $sub_gap + $ring_w}]
set edge [expr {$sub_x + 1.0}]

# output trunks outside the well, apart, with the substrate ring widened on
# the left to make room
set outn_x [expr {-$well_x - 1.2}]
set outp_x [expr {$outn_x - $trunk_gap}]
set sub_left [expr {$outp_x - 0.3 - $sub_gap - $ring_w}]

# PAIR
# XM1 and XM2 as two cells of two fingers each, M1 M2 M2 M1 about the axis,
# with a dummy cell at either end. Gates below, on INP and INN.
set pair [fet_row {
    dummy_l {VDD VDD VDD} tie
    m1a {TAIL OUTN TAIL} INP
    m2a {TAIL OUTP TAIL} INN
    m2b {TAIL OUTP TAIL} INN
    m1b {TAIL OUTN TAIL} INP
    dummy_r {VDD VDD VDD} tie
} pfet_01v8_lvt [expr {-$pair_row_w / 2}] [expr {$pair_bottom - 0.5}] $pair_w $pair_l 2 bottom viasrc $drain_metal]

set gates [dict create \
    INP [list [expr {$inp_y - $line_h / 2}] [expr {$inp_y + $line_h / 2}]] \
    INN [list [expr {$inn_y - $line_h / 2}] [expr {$inn_y + $line_h / 2}]]]
gate_lines $pair $gates bottom
set pair_left [expr {-$pair_row_w / 2}]
draw m2 $pair_left [expr {$inp_y - $line_h / 2}] $edge [expr {$inp_y + $line_h / 2}]
# INN drops below the well ring beside the pair, away from INP
set inn_out_y [expr {$well_ring_bottom - 1.4}]
set inn_drop_x [expr {-$pair_left + 1.0}]
draw m2 $pair_left [expr {$inn_y - $line_h / 2}] [expr {$inn_drop_x + $line_h / 2}] [expr {$inn_y + $line_h / 2}]
draw m2 [expr {$inn_drop_x - $line_h / 2}] [expr {$inn_out_y - $line_h / 2}] [expr {$inn_drop_x + $line_h / 2}] [expr {$inn_y + $line_h / 2}]
draw m2 [expr {$inn_drop_x - $line_h / 2}] [expr {$inn_out_y - $line_h / 2}] $edge [expr {$inn_out_y + $line_h / 2}]

# OUTN and OUTP on metal3 about the middle of the strips, each drain strip
# joined to its line by one stack. OUTP lies above OUTN, so that neither
# line crosses the other net's trunk.
set outn_y [expr {$pair_bottom + ($pair_w - $run_gap) / 2}]
set outp_y [expr {$pair_bottom + ($pair_w + $run_gap) / 2}]
set vdd_pair_y [expr {$pair_bottom + $pair_w / 2}]
set tail_pair_y [expr {$pair_top - 1.5}]
foreach {net y trunk_x} [list OUTN $outn_y $outn_x OUTP $outp_y $outp_x] {
    set xs [strip_xs $pair $net]
    foreach x $xs {
        draw mcon [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
        contacts $x $y 0.3 0.3 1 3
    }
    draw m3 [expr {$trunk_x - 0.3}] [expr {$y - $run_h / 2}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $run_h / 2}]
}
lassign [strip_span $pair TAIL] low high
strip_line $pair TAIL [expr {$low - 0.3}] [expr {$high + 0.3}] $tail_pair_y $strap_h

# the dummies' VDD line stops short of the active cells, with a contact on
# the middle strip, which has no metal1 of its own
foreach {name side} {dummy_l -1 dummy_r 1} {
    lassign [lindex [dict get $pair $name] 0] left bottom right
    set inner [expr {$side < 0 ? $right - 0.2 : $left + 0.2}]
    strip_line [dict create $name [dict get $pair $name]] VDD [expr {$side * $well_x}] $inner $vdd_pair_y $strap_h
    set x [strip [lindex [dict get $pair $name] 0] 1]
    draw mcon [expr {$x - 0.085}] [expr {$vdd_pair_y - 0.17}] [expr {$x + 0.085}] [expr {$vdd_pair_y + 0.17}]
}

# TIE
# n-tap strip across the well between the pair and the tail, so that the
# middle of every pair finger is within 15 um of a tie (LU.3)
tap_strip nsd nsc [expr {-$well_x + $ring_w}] $tie_y0 [expr {$well_x - $ring_w}] [expr {$tie_y0 + $ring_w}]

# TAIL
set tail_cells {}
for {set i 1} {$i <= $tail_units} {incr i} {
    lappend tail_cells m0_$i {VDD TAIL} VBG
}
set tail [fet_row $tail_cells pfet_01v8 [expr {-$tail_row_w / 2}] [expr {$tail_bottom - 0.31}] $tail_w $tail_l 1 top]
set vdd_tail_y [expr {$tail_bottom + 1.0}]
set tail_tail_y [expr {$tail_top - 1.0}]
strip_line $tail VDD [expr {-$well_x}] $well_x $vdd_tail_y $strap_h
lassign [strip_span $tail TAIL] low high
strip_line $tail TAIL [expr {$low - 0.3}] [expr {$high + 0.3}] $tail_tail_y $strap_h
set tail_left [expr {-$tail_row_w / 2 + 0.18}]
draw m1 [expr {$tail_left + 0.22}] [expr {$tail_top + 0.16}] [expr {-$tail_left - 0.22}] [expr {$tail_top + 0.44}]

# TAIL down to the pair's sources
foreach x {-2.5 0 2.5} {
    contacts $x $tail_tail_y 0.4 0.4 2 3
    contacts $x $tail_pair_y 0.4 0.4 2 3
    draw m3 [expr {$x - 0.3}] $tail_pair_y [expr {$x + 0.3}] $tail_tail_y
}

# VDD vias onto the well ring
foreach y [list $vdd_pair_y $vdd_tail_y] {
    foreach side {-1 1} {
        set x [expr {$side * ($well_x - $ring_w / 2)}]
        draw via1 [expr {$x - 0.15}] [expr {$y - 0.38}] [expr {$x + 0.15}] [expr {$y + 0.38}]
    }
}

draw nwell [expr {-$well_x - 0.4}] [expr {$well_ring_bottom - 0.4}] [expr {$well_x + 0.4}] [expr {$well_ring_top + 0.4}]
tap_ring nsd nsc [expr {-$well_x}] $well_ring_bottom $well_x $well_ring_top $ring_w

# LOADS
# R1 above R2, both with OUT at the left head and VSS at the right one
lassign [lying_resistor r1 0 $load_high_y $load_w $load_l] r1_out r1_vss
lassign [lying_resistor r2 0 $load_low_y $load_w $load_l] r2_out r2_vss
foreach {net head_x y trunk_x top_y} [list \
        OUTN $r1_out $load_high_y $outn_x $outn_y \
        OUTP $r2_out $load_low_y $outp_x $outp_y] {
    contacts $head_x $y 0.4 0.4 1 2
    draw m2 [expr {$trunk_x - 0.3}] [expr {$y - 0.3}] $head_x [expr {$y + 0.3}]
    contacts $trunk_x $y 0.4 0.4 2 3
    contacts $trunk_x $top_y 0.4 0.4 2 3
    draw m3 [expr {$trunk_x - 0.3}] $y [expr {$trunk_x + 0.3}] $top_y
}
foreach {head_x y} [list $r1_vss $load_high_y $r2_vss $load_low_y] {
    draw m1 [expr {$head_x - 0.9}] [expr {$y - $load_w / 2 + 0.06}] $sub_x [expr {$y + $load_w / 2 - 0.06}]
}

# SUBSTRATE RING
tap_ring psd psc $sub_left $sub_bottom $sub_x $sub_top $ring_w

# PORTS
port_pin INP m2 [expr {$edge - 1.0}] [expr {$inp_y - $line_h / 2}] $edge [expr {$inp_y + $line_h / 2}]
port_pin INN m2 [expr {$edge - 1.0}] [expr {$inn_out_y - $line_h / 2}] $edge [expr {$inn_out_y + $line_h / 2}]
port_pin OUTN m3 [expr {$outn_x - 0.3}] [expr {$outn_y - $run_h / 2}] [expr {$outn_x + 0.3}] [expr {$outn_y + $run_h / 2}]
port_pin OUTP m3 [expr {$outp_x - 0.3}] [expr {$outp_y - $run_h / 2}] [expr {$outp_x + 0.3}] [expr {$outp_y + $run_h / 2}]
set vbg_y [expr {$tail_top + 0.6}]
draw m1 -0.3 [expr {$tail_top + 0.16}] 0.3 [expr {$vbg_y + 0.3}]
contacts 0 $vbg_y 0.3 0.3 1 2
draw m2 -0.25 $vbg_y 0.25 [expr {$sub_top + 1.0}]
port_pin VBG m2 -0.25 $sub_top 0.25 [expr {$sub_top + 1.0}]
port_pin VDD m1 -2 [expr {$well_ring_top - $ring_w}] 2 $well_ring_top
port_pin VSS m1 -2 $sub_bottom 2 [expr {$sub_bottom + $ring_w}]

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
