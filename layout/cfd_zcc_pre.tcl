# SIZES
set pair_w 660         ;# each half of an input device
set pair_l 0.7
set pair_nf 22         ;# fingers of each half
set pair_split 2       ;# drawn segments of each finger (LU.3 allows 15 um to a tie)
set dummy_nf 2         ;# dummy fingers at each end of a pair row
set tail_w 4
set tail_l 1
set tail_units 126
set tail_rows 3
set load_w 34.4
set load_l 31.9
set cap_across 4       ;# C1 side
set cap_ground 3.0     ;# C2 and C3 side

# PLAN
set out_file build/layout/cfd_zcc_pre.gds
set strap_h 1.0        ;# source and drain straps on metal2
set pair_straps 3
# Metal1 covers only the middle of each drain strip, where its strap lands,
# which takes about a third off the outputs' coupling to TAIL. The generator
# counts these odd strips as sources (viasrc).
set drain_metal 40     ;# percent of a drain strip under metal1
set trunk_w 1.0        ;# OUTP and OUTN on metal3 and metal4
set channel 4.0        ;# gate channel between the pair rows
set tap_channel 3.0    ;# TRP and TRN channel between the load rows
set ring_w 0.6
set ring_gap 1.2       ;# device to well tie
set well_gap 3.0       ;# VDD ring to TAIL ring
set sub_gap 2.0        ;# clearance inside the substrate ring
set load_gap 2.0       ;# between load columns

# HELPERS
source layout/device_procs.tcl

cellname rename (UNNAMED) cfd_zcc_pre
load cfd_zcc_pre
units microns
drc off
snap internal

# DERIVED SIZES
set pair_pitch [expr {$pair_l + 0.29}]
set finger_w [expr {$pair_w / $pair_nf / $pair_split}]
set half_nf [expr {$pair_nf * $pair_split}]
set row_nf [expr {2 * ($half_nf + $dummy_nf)}]
set row_w [expr {$row_nf * $pair_pitch + 0.65}]
set row_h [expr {$finger_w + 0.81}]
set axis_strip [expr {$row_nf / 2}]
set half_centre [expr {$half_nf / 2 * $pair_pitch}]
set load_x [expr {$load_gap / 2 + $load_w / 2}]
set trunk_high_x $load_x
set trunk_low_x [expr {2 * $half_centre - $load_x}]

set tail_nf [expr {$tail_units / $tail_rows}]
set tail_pitch [expr {$tail_l + 0.29}]
set tail_cell_w [expr {$tail_nf * $tail_pitch + 0.65}]
set tail_cell_h [expr {$tail_w + 0.81}]
set tail_row_pitch [expr {$tail_cell_h + 1.0}]

set load_h [expr {$load_l + 4.16}]
set cap_ground_w [expr {$cap_ground + 1.86}]
set cap_ground_h [expr {$cap_ground + 0.4}]
set cap_across_w [expr {$cap_across + 1.86}]
set cap_across_h [expr {$cap_across + 0.4}]

# FLOOR PLAN, BOTTOM UP
set load_bottom 0.0
set tap_bottom [expr {$load_bottom + $load_h}]
set tap_top [expr {$tap_bottom + $tap_channel}]
set tap_centre [expr {($tap_bottom + $tap_top) / 2}]
set load_top [expr {$tap_top + $load_h}]
set cap_bottom [expr {$load_top + 3.0}]
set cap_mid [expr {$cap_bottom + $cap_ground_h / 2}]
set cap_top [expr {$cap_bottom + $cap_ground_h}]
set bar_p_y [expr {$cap_top + 3.0}]
set bar_n_y [expr {$bar_p_y + 1.5}]
set tail_ring_bottom [expr {$bar_n_y + 1.5}]
set low_row_y [expr {$tail_ring_bottom + $ring_w + $ring_gap}]
set gate_centre [expr {$low_row_y + $row_h + $channel / 2}]
set high_row_y [expr {$low_row_y + $row_h + $channel}]
set tail_ring_top [expr {$high_row_y + $row_h + $ring_gap + $ring_w}]
set tail_ring_x [expr {$row_w / 2 + $ring_gap + $ring_w}]
set vdd_ring_bottom [expr {$tail_ring_top + $well_gap}]
set tail_y0 [expr {$vdd_ring_bottom + $ring_w + $ring_gap}]
set tail_top [expr {$tail_y0 + ($tail_rows - 1) * $tail_row_pitch + $tail_cell_h}]
set vdd_ring_top [expr {$tail_top + 0.25 + $ring_gap + $ring_w}]
set vdd_ring_x [expr {$tail_cell_w / 2 + $ring_gap + 1.0 + $ring_w}]
set sub_x [expr {max($vdd_ring_x, $tail_ring_x, $load_x + $load_w / 2) + $sub_gap + $ring_w}]
set sub_bottom [expr {$load_bottom - $sub_gap - $ring_w}]
set sub_top [expr {$vdd_ring_top + $sub_gap + $ring_w}]
set sub_mid [expr {$sub_x - $ring_w / 2}]
set edge [expr {$sub_x + 1.0}]

# LOADS
# Cross-quad: R1A and R2B on the left, R2A and R1B on the right, so that each
# load has a half on either side of the axis. OUTP and OUTN enter at the top.
set load_left [expr {-$load_x - $load_w / 2}]
set load_right [expr {$load_x - $load_w / 2}]
# The kit's high_po generator stops at 5.73 um. Its wmax is raised to draw the
# schematic's width, which Magic extracts as the plain res_high_po.
set load_args [list w $load_w l $load_l wmax $load_w guard 0]
put r2b $load_left $load_bottom sky130::sky130_fd_pr__res_high_po_5p73 {*}$load_args
put r1b $load_right $load_bottom sky130::sky130_fd_pr__res_high_po_5p73 {*}$load_args
put r1a $load_left $tap_top sky130::sky130_fd_pr__res_high_po_5p73 {*}$load_args
put r2a $load_right $tap_top sky130::sky130_fd_pr__res_high_po_5p73 {*}$load_args

# TRN (upper line) and TRP (lower line) cross between the load rows
set trn_y0 [expr {$tap_centre + 0.2}]
set trn_y1 [expr {$tap_centre + 0.7}]
set trp_y0 [expr {$tap_centre - 0.7}]
set trp_y1 [expr {$tap_centre - 0.2}]
set pad_low [expr {$tap_bottom - 0.5}]
set pad_high [expr {$tap_top + 0.5}]
set load_offsets [list [expr {-0.375 * $load_w}] [expr {-0.125 * $load_w}] [expr {0.125 * $load_w}] [expr {0.375 * $load_w}]]
foreach offset $load_offsets {
    set left_x [expr {-$load_x + $offset}]
    set right_x [expr {$load_x + $offset}]
    stub $left_x $trn_y0 $pad_high $trn_y0 $trn_y1
    stub $left_x $pad_low $trp_y1 $trp_y0 $trp_y1
    stub $right_x $trp_y0 $pad_high $trp_y0 $trp_y1
    stub [expr {$right_x + 1.0}] $pad_low $trn_y1 $trn_y0 $trn_y1
}
draw m2 [expr {-$edge}] $trn_y0 [expr {$load_x + 0.375 * $load_w + 1.4}] $trn_y1
draw m2 [expr {-$load_x - 0.375 * $load_w - 0.4}] $trp_y0 $edge $trp_y1

# VSS ends of R2B and R1B
foreach x [list $load_left $load_right] {
    draw m1 [expr {$x + 0.02}] [expr {$sub_bottom + $ring_w / 2}] [expr {$x + $load_w - 0.02}] [expr {$load_bottom + 1.0}]
}

# CAPACITORS
# C3 and C2 lie under the output trunks with their bottom-plate contacts
# outside, C1 on the axis with its bottom plate (OUTN) to the left.
set c3_x [expr {-$load_x - ($cap_ground / 2 + 1.66)}]
set c2_x [expr {$load_x - ($cap_ground / 2 + 0.2)}]
set c1_x [expr {-$cap_across_w / 2}]
put c3 $c3_x $cap_bottom sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_ground l $cap_ground
sideways
put c2 $c2_x $cap_bottom sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_ground l $cap_ground
put c1 $c1_x [expr {$cap_mid - $cap_across_h / 2}] sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_across l $cap_across
sideways

draw m4 [expr {-$load_x}] [expr {$cap_mid - 0.5}] [expr {$c1_x + 0.5}] [expr {$cap_mid + 0.5}]
draw m4 [expr {$c1_x + 1.9}] [expr {$cap_mid - 0.5}] $load_x [expr {$cap_mid + 0.5}]
draw m4 [expr {-$sub_mid}] [expr {$cap_mid - 0.5}] [expr {$c3_x + 0.5}] [expr {$cap_mid + 0.5}]
draw m4 [expr {$c2_x + $cap_ground_w - 0.5}] [expr {$cap_mid - 0.5}] $sub_mid [expr {$cap_mid + 0.5}]
foreach x [list [expr {-$sub_mid}] $sub_mid] {
    contacts $x $cap_mid 0.4 0.6 1 4
}

# PAIR
# Cross-quad: M1A M2A in the upper row, M2B M1B in the lower one. INP is
# the upper gate line and INN the lower one.
lassign [input_pair] inp_y0 inp_y1 inn_y0 inn_y1

# OUTPUTS
# The upper row's trunks run straight down to the capacitors and loads.
# Metal3 stays 1.34 um clear of the capacitors (capm.11), so they change
# to metal4 above them.
set drop_y [expr {$cap_top + 2.0}]
foreach x [list [expr {-$trunk_high_x}] $trunk_high_x] {
    draw m3 [expr {$x - $trunk_w / 2}] [expr {$drop_y - 0.5}] [expr {$x + $trunk_w / 2}] $bar_n_y
    draw via3 [expr {$x - 0.3}] [expr {$drop_y - 0.4}] [expr {$x + 0.3}] [expr {$drop_y + 0.4}]
    draw m4 [expr {$x - $trunk_w / 2}] [expr {$load_top - 1.0}] [expr {$x + $trunk_w / 2}] [expr {$drop_y + 0.5}]
    contacts $x [expr {$load_top - 1.0}] 0.6 0.6 1 4
}

# TAIL
set tail_x0 [expr {-$tail_cell_w / 2}]
set vbp_x0 [expr {$tail_x0 - 1.0}]
set vbp_x1 [expr {$tail_x0 - 0.6}]
set tail_lines {}
foreach share {-0.38 -0.13 0.13 0.38} {
    lappend tail_lines [expr {$share * $tail_cell_w}]
}

# each row with its VDD and TAIL straps, its gate bar out to the VBP line
for {set row 0} {$row < $tail_rows} {incr row} {
    tail_row tail_$row $tail_x0 [expr {$tail_y0 + $row * $tail_row_pitch}] [expr {-$vdd_ring_x}] $vbp_x0
}
set vbp_top [expr {$tail_top + 0.25}]
draw m1 $vbp_x0 [expr {$tail_y0 + 0.31 + $tail_w + 0.205}] $vbp_x1 $vbp_top
draw nwell [expr {-$vdd_ring_x - 0.4}] [expr {$vdd_ring_bottom - 0.4}] \
    [expr {$vdd_ring_x + 0.4}] [expr {$vdd_ring_top + 0.4}]
tap_ring nsd nsc [expr {-$vdd_ring_x}] $vdd_ring_bottom $vdd_ring_x $vdd_ring_top $ring_w

# TAIL down to the pair's ring
set last_tail_y [expr {$tail_y0 + ($tail_rows - 1) * $tail_row_pitch + 0.31 + $tail_w - 1.0}]
foreach x $tail_lines {
    set y [expr {$tail_ring_top - $ring_w / 2}]
    draw m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$last_tail_y + 0.5}]
    contacts $x $y 0.6 0.3 1 3
}

# SUBSTRATE RING
tap_ring psd psc [expr {-$sub_x}] $sub_bottom $sub_x $sub_top $ring_w

# PORTS
port_pin INP m2 [expr {-$edge}] $inp_y0 [expr {-$edge + 1.0}] $inp_y1
port_pin INN m2 [expr {$edge - 1.0}] $inn_y0 $edge $inn_y1
port_pin TRN m2 [expr {-$edge}] $trn_y0 [expr {-$edge + 1.0}] $trn_y1
port_pin TRP m2 [expr {$edge - 1.0}] $trp_y0 $edge $trp_y1
set out_y [expr {$load_top + 0.5}]
port_pin OUTN m4 [expr {-$load_x - $trunk_w / 2}] $out_y [expr {-$load_x + $trunk_w / 2}] [expr {$out_y + 1.0}]
port_pin OUTP m4 [expr {$load_x - $trunk_w / 2}] $out_y [expr {$load_x + $trunk_w / 2}] [expr {$out_y + 1.0}]
contacts [expr {($vbp_x0 + $vbp_x1) / 2}] [expr {$vbp_top - 0.3}] 0.3 0.3 1 2
draw m2 [expr {$vbp_x0 - 0.1}] [expr {$vbp_top - 0.5}] [expr {$vbp_x1 + 0.1}] [expr {$sub_top + 1.0}]
port_pin VBP m2 [expr {$vbp_x0 - 0.1}] $sub_top [expr {$vbp_x1 + 0.1}] [expr {$sub_top + 1.0}]
port_pin VDD m1 -2 [expr {$vdd_ring_top - $ring_w}] 2 $vdd_ring_top
port_pin VSS m1 -2 $sub_bottom 2 [expr {$sub_bottom + $ring_w}]

select top cell
gds write $out_file

# ABSTRACT
# Everything but the pins is hidden under obstructions, since the cell is
# placed as a block and routed to at its port labels alone.
lef write build/layout/cfd_zcc_pre.lef -hide
quit -noprompt
