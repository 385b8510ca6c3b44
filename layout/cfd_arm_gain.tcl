# SIZES
set pair_w 25          ;# one finger of XMA or XMB
set pair_l 0.5
set pair_groups 6      ;# groups of A B B A, two fingers a cell
set tail_w 4
set tail_l 1
set tail_units 25
set load_w 4
set load_l 30
set cap_side 7.4

# PLAN
set out_file build/layout/cfd_arm_gain.gds
set ring_w 0.6
set ring_gap 1.2       ;# device to well tie
set sub_gap 2.0        ;# clearance inside the substrate ring
set line_h 0.5         ;# gate lines
set strap_h 1.0        ;# source and tail lines
set out_h 0.8          ;# OUTN and OUTP lines
# Metal1 covers only the middle of each drain strip, where the OUT lines land,
# which takes part of the outputs' coupling to TAIL and to the gates away.
# The generator counts these odd strips as sources (viasrc).
set drain_metal 20     ;# percent of a drain strip under metal1

source layout/device_procs.tcl
source layout/stage_procs.tcl

cellname rename (UNNAMED) cfd_arm_gain
load cfd_arm_gain
units microns
drc off
snap internal

# DERIVED SIZES
set pair_step [fet_step $pair_l 2]
set pair_cells [expr {4 * $pair_groups + 2}]
set pair_row_w [expr {$pair_cells * $pair_step}]
set tail_step [fet_step $tail_l 1]
set tail_row_w [expr {$tail_units * $tail_step}]
set load_len [expr {$load_l + 4.16}]
set cap_cell_w [expr {$cap_side + 1.86}]

# FLOOR PLAN, BOTTOM UP
set sub_bottom 0.0
set load_y [expr {$sub_bottom + $ring_w + $sub_gap + 0.2 + $load_w / 2}]
set cap_bottom [expr {$load_y + $load_w / 2 + 2.2}]
set cap_top [expr {$cap_bottom + $cap_side + 0.4}]
set drop_y [expr {$cap_top + 2.0}]
set pair_ring_bottom [expr {$drop_y + 1.0}]
set inn_y [expr {$pair_ring_bottom + $ring_w + 0.6}]
set inp_y [expr {$inn_y + 0.9}]
set pair_bottom [expr {$inp_y + 1.3}]
set pair_top [expr {$pair_bottom + $pair_w}]
set pair_ring_top [expr {$pair_top + $ring_gap + $ring_w}]
set pair_ring_x [expr {$pair_row_w / 2 - 0.18 + $ring_gap + $ring_w}]
set tail_ring_bottom [expr {$pair_ring_top + 2.2}]
set tail_bottom [expr {$tail_ring_bottom + $ring_w + $ring_gap}]
set tail_top [expr {$tail_bottom + $tail_w}]
set tail_ring_top [expr {$tail_top + 0.44 + $ring_gap + $ring_w}]
set tail_ring_x [expr {$tail_row_w / 2 - 0.18 + $ring_gap + $ring_w}]
set out_x [expr {$pair_ring_x + 1.5}]
set load_inner 1.0
set load_outer [expr {$load_inner + $load_len}]
set sub_x [expr {max($load_outer + 0.2, $out_x + 1.0) + $sub_gap + $ring_w}]
set sub_top [expr {$tail_ring_top + 0.4 + $sub_gap + $ring_w}]
set edge [expr {$sub_x + 1.0}]

# PAIR
# Six groups of XMA XMB XMB XMA in one row, two fingers a cell, with a dummy
# at either end; the row is in its own well on TAIL. Gates below.
set cells [list dummy_l {TAIL TAIL TAIL} tie]
for {set g 0} {$g < $pair_groups} {incr g} {
    set first [expr {2 * $g + 1}]
    set second [expr {2 * $g + 2}]
    lappend cells ma_$first {TAIL OUTN TAIL} INP mb_$first {TAIL OUTP TAIL} INN \
        mb_$second {TAIL OUTP TAIL} INN ma_$second {TAIL OUTN TAIL} INP
}
lappend cells dummy_r {TAIL TAIL TAIL} tie
set pair [fet_row $cells pfet_01v8_lvt [expr {-$pair_row_w / 2}] [expr {$pair_bottom - 0.5}] $pair_w $pair_l 2 bottom viasrc $drain_metal]

gate_lines $pair [dict create \
    INP [list [expr {$inp_y - $line_h / 2}] [expr {$inp_y + $line_h / 2}]] \
    INN [list [expr {$inn_y - $line_h / 2}] [expr {$inn_y + $line_h / 2}]]] bottom
set pair_left [expr {-$pair_row_w / 2}]
draw m2 [expr {-$edge}] [expr {$inp_y - $line_h / 2}] [expr {-$pair_left}] [expr {$inp_y + $line_h / 2}]
draw m2 $pair_left [expr {$inn_y - $line_h / 2}] $edge [expr {$inn_y + $line_h / 2}]

# OUTN and OUTP at the edges of the metal1 window, the dummies' middle
# strips tied to TAIL between them
set window [expr {$pair_w * $drain_metal / 100.0}]
set outn_y [expr {$pair_bottom + ($pair_w - $window) / 2 + $out_h / 2 + 0.2}]
set outp_y [expr {$pair_bottom + ($pair_w + $window) / 2 - $out_h / 2 - 0.2}]
set tail_pair_y [expr {$pair_top - 1.5}]
lassign [strip_span $pair OUTN] low high
strip_line $pair OUTN [expr {$low - 0.3}] $edge $outn_y $out_h
lassign [strip_span $pair OUTP] low high
strip_line $pair OUTP [expr {-$edge}] [expr {$high + 0.3}] $outp_y $out_h
strip_line $pair TAIL [expr {-$pair_ring_x}] $pair_ring_x $tail_pair_y $strap_h
foreach name {dummy_l dummy_r} {
    set dummy [dict create $name [dict get $pair $name]]
    lassign [strip_span $dummy TAIL] low high
    strip_line $dummy TAIL [expr {$low - 0.3}] [expr {$high + 0.3}] [expr {$pair_bottom + $pair_w / 2}] $out_h
}
foreach side {-1 1} {
    set x [expr {$side * ($pair_ring_x - $ring_w / 2)}]
    draw via1 [expr {$x - 0.15}] [expr {$tail_pair_y - 0.38}] [expr {$x + 0.15}] [expr {$tail_pair_y + 0.38}]
}
draw nwell [expr {-$pair_ring_x - 0.4}] [expr {$pair_ring_bottom - 0.4}] [expr {$pair_ring_x + 0.4}] [expr {$pair_ring_top + 0.4}]
tap_ring nsd nsc [expr {-$pair_ring_x}] $pair_ring_bottom $pair_ring_x $pair_ring_top $ring_w

# TAIL
set tail_cells {}
for {set i 1} {$i <= $tail_units} {incr i} {
    lappend tail_cells mt_$i {VDD TAIL} VBP
}
set tail [fet_row $tail_cells pfet_01v8 [expr {-$tail_row_w / 2}] [expr {$tail_bottom - 0.31}] $tail_w $tail_l 1 top]
set vdd_tail_y [expr {$tail_bottom + 1.0}]
set tail_tail_y [expr {$tail_top - 1.0}]
strip_line $tail VDD [expr {-$tail_ring_x}] $tail_ring_x $vdd_tail_y $strap_h
lassign [strip_span $tail TAIL] low high
strip_line $tail TAIL [expr {$low - 0.3}] [expr {$high + 0.3}] $tail_tail_y $strap_h
foreach side {-1 1} {
    set x [expr {$side * ($tail_ring_x - $ring_w / 2)}]
    draw via1 [expr {$x - 0.15}] [expr {$vdd_tail_y - 0.38}] [expr {$x + 0.15}] [expr {$vdd_tail_y + 0.38}]
}
set tail_left [expr {-$tail_row_w / 2 + 0.18}]
draw m1 [expr {$tail_left + 0.22}] [expr {$tail_top + 0.16}] [expr {-$tail_left - 0.22}] [expr {$tail_top + 0.44}]
draw nwell [expr {-$tail_ring_x - 0.4}] [expr {$tail_ring_bottom - 0.4}] [expr {$tail_ring_x + 0.4}] [expr {$tail_ring_top + 0.4}]
tap_ring nsd nsc [expr {-$tail_ring_x}] $tail_ring_bottom $tail_ring_x $tail_ring_top $ring_w

# TAIL down to the pair's sources
foreach x {-6 -2 2 6} {
    contacts $x $tail_tail_y 0.4 0.4 2 3
    contacts $x $tail_pair_y 0.4 0.4 2 3
    draw m3 [expr {$x - 0.3}] $tail_pair_y [expr {$x + 0.3}] $tail_tail_y
}

# LOADS AND NEUTRALIZATION CAPACITORS
# Mirrored about the axis: RP and CNP on the left with OUTP, RN and CNN on
# the right with OUTN. Each load has OUT at its outer head and VSS at its
# inner one, and each capacitor its bottom-plate contact on the outside.
lassign [lying_resistor rp [expr {-($load_inner + $load_outer) / 2}] $load_y $load_w $load_l] rp_out rp_vss
lassign [lying_resistor rn [expr {($load_inner + $load_outer) / 2}] $load_y $load_w $load_l] rn_vss rn_out
put cnp [expr {-$out_x - 0.26}] $cap_bottom sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side
sideways
put cnn [expr {$out_x - $cap_cell_w + 0.26}] $cap_bottom sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side

# OUTP and OUTN: metal3 from the pair down to above the capacitors (capm.11),
# then metal4 past the bottom-plate contacts to the outer heads
set cap_mid [expr {$cap_bottom + ($cap_side + 0.4) / 2}]
foreach {side net head_x line_y} [list -1 OUTP $rp_out $outp_y 1 OUTN $rn_out $outn_y] {
    set x [expr {$side * $out_x}]
    contacts $x $line_y 0.4 0.4 2 3
    draw m3 [expr {$x - 0.3}] $drop_y [expr {$x + 0.3}] $line_y
    contacts $x $drop_y 0.4 0.4 3 4
    draw m4 [expr {$x - 0.3}] $load_y [expr {$x + 0.3}] $drop_y
    contacts $head_x $load_y 0.4 0.4 1 4
    draw m4 [expr {min($x, $head_x) - 0.3}] [expr {$load_y - 0.3}] [expr {max($x, $head_x) + 0.3}] [expr {$load_y + 0.3}]
}

# INP and INN down onto the top plates
set plate_x [expr {$out_x - $cap_cell_w + 0.26 + 0.395 + ($cap_side - 0.4) / 2 + 0.2}]
foreach {side y} [list -1 $inp_y 1 $inn_y] {
    set x [expr {$side * $plate_x}]
    contacts $x $y 0.4 0.4 2 4
    draw m4 [expr {$x - 0.3}] $cap_mid [expr {$x + 0.3}] $y
}

# VSS heads down to the ring
foreach head_x [list $rp_vss $rn_vss] {
    draw m1 [expr {$head_x - 0.9}] [expr {$sub_bottom + 0.3}] [expr {$head_x + 0.9}] $load_y
}

# SUBSTRATE RING
tap_ring psd psc [expr {-$sub_x}] $sub_bottom $sub_x $sub_top $ring_w

# PORTS
port_pin INP m2 [expr {-$edge}] [expr {$inp_y - $line_h / 2}] [expr {-$edge + 1.0}] [expr {$inp_y + $line_h / 2}]
port_pin INN m2 [expr {$edge - 1.0}] [expr {$inn_y - $line_h / 2}] $edge [expr {$inn_y + $line_h / 2}]
port_pin OUTP m2 [expr {-$edge}] [expr {$outp_y - $out_h / 2}] [expr {-$edge + 1.0}] [expr {$outp_y + $out_h / 2}]
port_pin OUTN m2 [expr {$edge - 1.0}] [expr {$outn_y - $out_h / 2}] $edge [expr {$outn_y + $out_h / 2}]
set vbp_y [expr {$tail_top + 0.6}]
draw m1 -0.3 [expr {$tail_top + 0.16}] 0.3 [expr {$vbp_y + 0.3}]
contacts 0 $vbp_y 0.3 0.3 1 2
draw m2 -0.25 $vbp_y 0.25 [expr {$sub_top + 1.0}]
port_pin VBP m2 -0.25 $sub_top 0.25 [expr {$sub_top + 1.0}]
port_pin VDD m1 -2 [expr {$tail_ring_top - $ring_w}] 2 $tail_ring_top
port_pin VSS m1 -2 $sub_bottom 2 [expr {$sub_bottom + $ring_w}]

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
