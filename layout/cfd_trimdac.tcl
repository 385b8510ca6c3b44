# SIZES
set unit_w 1.585       ;# unit source, as the schematic
set unit_l 4.0
set walk_l 8.0          ;# MUW
set switch_w 1.0        ;# steering switches and the inverters' pfets
set switch_l 0.15
set inverter_nw 0.5

# UNIT ARRAY
# Five rows of thirteen units, top row first. Digits are the code bits, F the fixed
# unit and R the rounding unit. Every group but bit 0 is made of pairs that mirror
# through the centre unit (row 2, column 6), which is bit 0, and F and R mirror each
# other. Column 13 and the rows and cells round the array are dummies.
set unit_map {
    5435555425435
    425345554F545
    5513450543155
    545R455543524
    5345245555345
}
set unit_nets {5 D5 4 D4 3 D3 2 D2 1 D1 0 D0 F TRN R DR}

# Each net's track order in a channel and its bus order beside the array
set bus_nets {D5 D4 D3 D2 D1 D0 DR TRN DW}

# PLAN
set out_file build/layout/cfd_trimdac.gds
set lef_file build/layout/cfd_trimdac.lef
# Two fingers share a source strip as wide as two drain ends and the break between
# cells, which puts every finger on one pitch. Each unit then has its own drain strip
# and sees the same diffusion on both sides.
set drain_ext 0.29
set cell_gap 0.28
set source_ext [expr {2 * $drain_ext + $cell_gap}]
set track_h 0.32
set track_pitch 0.48
set ring_w 0.6
set bus_w 0.5
set bus_pitch 1.0
set slice_pitch 3.6

# HELPERS
source layout/device_procs.tcl

proc centred {layer x y w h} {
    draw $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via1_at {x y} {
    centred m1 $x $y 0.32 0.32
    centred m2 $x $y 0.32 0.32
    centred via1 $x $y 0.26 0.26
}

# via2 inside a 0.32 um track, its metal2 overlap taken along the track
proc via2_at {x y} {
    centred m2 $x $y 0.46 0.32
    centred m3 $x $y 0.5 0.5
    centred via2 $x $y 0.28 0.28
}

proc via3_at {x y} {
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
}

proc mcon_at {x y} {
    centred li $x $y 0.17 0.33
    centred m1 $x $y 0.32 0.32
    centred mcon $x $y 0.17 0.17
}

# contact column of a source or drain strip, diffusion from y0 to y1
proc strip {contact x y0 y1} {
    draw $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    draw li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    draw mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    draw m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# poly contact pad on li and metal1 centred on x y, poly drawn by the caller
proc gate_pad {x y} {
    centred poly $x $y 0.33 0.33
    centred pc $x $y 0.17 0.17
    centred li $x $y 0.33 0.25
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.32 0.32
}

# single-finger switch, diffusion lower left at x y, gate pad above or below
proc switch_fet {kind x y w l pad_y} {
    set gate_x0 [expr {$x + 0.29}]
    set gate_x1 [expr {$gate_x0 + $l}]
    draw ${kind}diff $x $y [expr {$gate_x1 + 0.29}] [expr {$y + $w}]
    draw poly $gate_x0 [expr {min($y - 0.13, $pad_y)}] $gate_x1 [expr {max($y + $w + 0.13, $pad_y)}]
    draw ${kind}fet $gate_x0 $y $gate_x1 [expr {$y + $w}]
    strip ${kind}dc [expr {$x + 0.145}] $y [expr {$y + $w}]
    strip ${kind}dc [expr {$gate_x1 + 0.145}] $y [expr {$y + $w}]
    gate_pad [expr {($gate_x0 + $gate_x1) / 2}] $pad_y
}

cellname rename (UNNAMED) cfd_trimdac
load cfd_trimdac
units microns
drc off
snap internal

# DERIVED SIZES
set pitch [expr {$unit_l + $source_ext}]
set bar_low 0.15       ;# poly bar above the diffusion
set bar_high 0.5
set vdd_low 0.7        ;# VDD track and well tap above the bar
set vdd_high 1.1
set first_track [expr {$vdd_high + 0.16}]

# gate of finger c starts at x_c; c runs from -2 to 15
proc finger_x {c} {
    global pitch
    return [expr {($c + 2) * $pitch}]
}

# ROWS
# Each row is a list of 18 finger labels from column -2 to 15, d for a dummy
set rows {}
set dummy_row [string repeat d 18]
lappend rows $dummy_row
foreach line [lreverse $unit_map] {
    lappend rows "dd${line}dddd"
}
lappend rows $dummy_row

proc label_net {label} {
    global unit_nets
    if {$label eq "d"} {
        return VDD
    }
    return [dict get $unit_nets $label]
}

# the nets that leave a row downwards, in track order
proc row_nets {labels} {
    global bus_nets
    set used {}
    foreach label [split $labels ""] {
        set net [label_net $label]
        if {$net ne "VDD" && [lsearch $used $net] < 0} {
            lappend used $net
        }
    }
    set ordered {}
    foreach net $bus_nets {
        if {[lsearch $used $net] >= 0} {
            lappend ordered $net
        }
    }
    return $ordered
}

# FLOOR PLAN, BOTTOM UP
set row_y {}
set row_tracks {}
set y 0.0
set index 0
foreach labels [concat $rows [list walk]] {
    if {$labels eq "walk"} {
        set nets {DW}
    } else {
        set nets [row_nets $labels]
    }
    if {$index > 0} {
        # room below the row for the dummies' gate contacts as well as the tracks
        set channel [expr {max($first_track + $track_pitch * [llength $nets] + 0.2, $vdd_high + 0.9)}]
        set y [expr {$y + $unit_w + $channel}]
    }
    lappend row_y $y
    lappend row_tracks $nets
    incr index
}
set row_count [llength $row_y]
set top_row_y [lindex $row_y end]

set array_x0 [expr {[finger_x -2] - $drain_ext}]
set array_x1 [expr {[finger_x 15] + $unit_l + $drain_ext}]
set vbp_x [expr {$array_x0 - 0.9}]
set ring_x0 [expr {$vbp_x - 0.16 - 0.6 - $ring_w}]
set ring_x1 [expr {$array_x1 + 0.8 + $ring_w}]
set ring_y0 [expr {-0.53 - 0.6 - $ring_w}]
set ring_y1 [expr {$top_row_y + $unit_w + $vdd_high + 1.2 + $ring_w}]

# y of the track for net on the channel below row
proc track_y {row net} {
    global row_y row_tracks unit_w first_track track_pitch track_h
    set below [lindex $row_y [expr {$row - 1}]]
    set k [lsearch [lindex $row_tracks $row] $net]
    return [expr {$below + $unit_w + $first_track + $k * $track_pitch + $track_h / 2}]
}

proc vdd_y {row} {
    global row_y unit_w vdd_low vdd_high
    return [expr {[lindex $row_y $row] + $unit_w + ($vdd_low + $vdd_high) / 2}]
}

# UNIT ROWS
# Sources and dummy strips rise to the VDD track above their row, drains fall to their
# net's track below it. The units' gates hang from a poly bar that meets VBP on li at the
# left. Each dummy's gate is contacted below the row onto its own left strip, so that it
# is wholly tied to VDD.
proc strip_net {row x net} {
    global track_spans unit_w row_y
    set y0 [lindex $row_y $row]
    if {$net eq "VDD"} {
        set top [vdd_y $row]
        draw m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $top
        mcon_at $x $top
        via1_at $x $top
    } else {
        set track [track_y $row $net]
        draw m1 [expr {$x - 0.115}] $track [expr {$x + 0.115}] [expr {$y0 + $unit_w}]
        via1_at $x $track
        dict lappend track_spans "$row $net" $x
    }
}

proc unit_gate {gate y0 length active left_strip} {
    global unit_w bar_low
    set y1 [expr {$y0 + $unit_w}]
    if {$active} {
        draw poly $gate [expr {$y0 - 0.13}] [expr {$gate + $length}] [expr {$y1 + $bar_low}]
    } else {
        set pad_y [expr {$y0 - 0.32}]
        draw poly $gate [expr {$y0 - 0.53}] [expr {$gate + $length}] [expr {$y1 + 0.13}]
        centred pc [expr {$gate + 0.2}] $pad_y 0.17 0.17
        centred li [expr {$gate + 0.2}] $pad_y 0.33 0.25
        draw li [expr {$left_strip - 0.085}] [expr {$pad_y - 0.125}] [expr {$gate + 0.2}] [expr {$pad_y + 0.125}]
        draw li [expr {$left_strip - 0.085}] [expr {$pad_y - 0.125}] [expr {$left_strip + 0.085}] [expr {$y0 + 0.1}]
    }
    draw pfet $gate $y0 [expr {$gate + $length}] $y1
}

# poly bar over a row's units from x0 to x1, tied to the VBP line by li
proc unit_bar {row x0 x1} {
    global row_y unit_w bar_low bar_high vbp_x
    set y [expr {[lindex $row_y $row] + $unit_w}]
    draw poly $x0 [expr {$y + $bar_low}] $x1 [expr {$y + $bar_high}]
    set pad_y [expr {$y + ($bar_low + $bar_high) / 2}]
    centred pc [expr {$x0 + 0.2}] $pad_y 0.17 0.17
    draw li [expr {$vbp_x - 0.165}] [expr {$pad_y - 0.125}] [expr {$x0 + 0.365}] [expr {$pad_y + 0.125}]
    centred li $vbp_x $pad_y 0.17 0.33
    centred mcon $vbp_x $pad_y 0.17 0.17
}

set track_spans [dict create]
for {set row 0} {$row < $row_count - 1} {incr row} {
    set y0 [lindex $row_y $row]
    set y1 [expr {$y0 + $unit_w}]
    set labels [split [lindex $rows $row] ""]
    set actives {}
    for {set c -2} {$c < 16} {incr c 2} {
        set gate_left [finger_x $c]
        set gate_mid [expr {$gate_left + $unit_l + $source_ext}]
        set gate_right [expr {$gate_mid + $unit_l}]
        set left_label [lindex $labels [expr {$c + 2}]]
        set right_label [lindex $labels [expr {$c + 3}]]
        set left_x [expr {$gate_left - $drain_ext / 2}]
        set source_x [expr {$gate_left + $unit_l + $source_ext / 2}]
        set right_x [expr {$gate_right + $drain_ext / 2}]
        draw pdiff [expr {$gate_left - $drain_ext}] $y0 [expr {$gate_right + $drain_ext}] $y1
        unit_gate $gate_left $y0 $unit_l [expr {$left_label ne "d"}] $left_x
        unit_gate $gate_mid $y0 $unit_l [expr {$right_label ne "d"}] $source_x
        foreach {label c_finger} [list $left_label $c $right_label [expr {$c + 1}]] {
            if {$label ne "d"} {
                lappend actives $c_finger
            }
        }
        foreach {x net} [list $left_x [label_net $left_label] $source_x VDD $right_x [label_net $right_label]] {
            strip pdc $x $y0 $y1
            strip_net $row $x $net
        }
    }
    if {[llength $actives]} {
        unit_bar $row [finger_x [tcl::mathfunc::min {*}$actives]] \
            [expr {[finger_x [tcl::mathfunc::max {*}$actives]] + $unit_l}]
    }
}

# MUW, alone on the top row, with its drain on the left
set row [expr {$row_count - 1}]
set y0 [lindex $row_y $row]
set y1 [expr {$y0 + $unit_w}]
set walk_x [finger_x 4]
draw pdiff [expr {$walk_x - $drain_ext}] $y0 [expr {$walk_x + $walk_l + $drain_ext}] $y1
unit_gate $walk_x $y0 $walk_l 1 0
foreach {x net} [list [expr {$walk_x - $drain_ext / 2}] DW [expr {$walk_x + $walk_l + $drain_ext / 2}] VDD] {
    strip pdc $x $y0 $y1
    strip_net $row $x $net
}
unit_bar $row $walk_x [expr {$walk_x + $walk_l}]

# VBP line from the lowest bar to the top, where it leaves on metal2
set vbp_via [expr {$top_row_y + $unit_w + $vdd_high + 0.4}]
draw m1 [expr {$vbp_x - 0.16}] [expr {[lindex $row_y 1] + $unit_w}] [expr {$vbp_x + 0.16}] [expr {$vbp_via + 0.16}]
via1_at $vbp_x $vbp_via

# VDD tracks and well taps over every channel
for {set row 0} {$row < $row_count} {incr row} {
    set y [vdd_y $row]
    draw m2 [expr {$ring_x0 + 0.1}] [expr {$y - 0.2}] [expr {$ring_x1 - 0.1}] [expr {$y + 0.2}]
    tap_strip nsd nsc $ring_x0 [expr {$y - 0.2}] $ring_x1 [expr {$y + 0.2}] 1
    foreach x [list [expr {$ring_x0 + $ring_w / 2}] [expr {$ring_x1 - $ring_w / 2}]] {
        centred via1 $x $y 0.26 0.26
    }
}

# WELL
draw nwell [expr {$ring_x0 - 0.2}] [expr {$ring_y0 - 0.2}] [expr {$ring_x1 + 0.2}] [expr {$ring_y1 + 0.2}]
tap_ring nsd nsc $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_w

# DRAIN TRACKS AND BUSES
set bus_x0 [expr {$ring_x1 + 1.5}]
proc bus_x {net} {
    global bus_nets bus_x0 bus_pitch
    return [expr {$bus_x0 + [lsearch $bus_nets $net] * $bus_pitch}]
}
set bus_low [dict create]
set bus_high [dict create]
proc bus_reach {net y} {
    global bus_low bus_high
    if {![dict exists $bus_low $net] || $y < [dict get $bus_low $net]} {
        dict set bus_low $net $y
    }
    if {![dict exists $bus_high $net] || $y > [dict get $bus_high $net]} {
        dict set bus_high $net $y
    }
}
dict for {key xs} $track_spans {
    lassign $key row net
    set y [track_y $row $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x1 [bus_x $net]
    draw m2 $x0 [expr {$y - $track_h / 2}] $x1 [expr {$y + $track_h / 2}]
    via2_at $x1 $y
    bus_reach $net $y
}

# SWITCHES
# One slice a row: the steering pair, then the inverter, whose pfet sits in a well of
# its own on the right. Trunks for TRP, TRN and VSS run down beside the slices.
set trunk_x0 [expr {[bus_x DW] + 2.0}]
set trunk_nets {TRP TRN VSS}
proc trunk_x {net} {
    global trunk_x0 trunk_nets
    return [expr {$trunk_x0 + [lsearch $trunk_nets $net] * 1.0}]
}
set slice_x [expr {[trunk_x VSS] + 1.5}]
set slice_y0 [expr {[lindex $row_y 1] + 1.2}]
# name, its input, its drain net, the nets its pair steers onto
set slices {
    0 CODE0 D0 TRP TRN
    1 CODE1 D1 TRP TRN
    2 CODE2 D2 TRP TRN
    3 CODE3 D3 TRP TRN
    4 CODE4 D4 TRP TRN
    5 CODE5 D5 TRP TRN
    R RND DR TRN VSS
    W WADJ DW TRP VSS
}
set edge_x [expr {$slice_x + 8.6 + $ring_w + 1.0}]
set slice 0
foreach {name input drain on_high on_low} $slices {
    set y [expr {$slice_y0 + $slice * $slice_pitch}]
    set x $slice_x
    set gate_top [expr {$y + $switch_w + 0.32}]
    set gate_bottom [expr {$y - 0.32}]
    set low_line [expr {$y + $switch_w + 0.82}]
    set mid [expr {$y + $switch_w / 2}]

    # steering pair: input high puts the drain on on_high, low on on_low
    switch_fet n $x $y $switch_w $switch_l $gate_top
    switch_fet n [expr {$x + 2.0}] $y $switch_w $switch_l $gate_bottom
    # on_high side down to its trunk
    set strip_a [expr {$x + 0.145}]
    draw m1 [expr {$strip_a - 0.115}] [expr {$gate_bottom - 0.16}] [expr {$strip_a + 0.115}] $y
    via1_at $strip_a $gate_bottom
    draw m2 [trunk_x $on_high] [expr {$gate_bottom - 0.16}] $strip_a [expr {$gate_bottom + 0.16}]
    via2_at [trunk_x $on_high] $gate_bottom
    # drain between the two, from its bus on metal4
    set strip_d0 [expr {$x + 0.585}]
    set strip_d1 [expr {$x + 2.145}]
    foreach strip_x [list $strip_d0 $strip_d1] {
        draw m1 [expr {$strip_x - 0.16}] $y [expr {$strip_x + 0.16}] [expr {$y + $switch_w}]
        centred via1 $strip_x $mid 0.26 0.26
    }
    draw m2 [expr {$strip_d0 - 0.16}] [expr {$mid - 0.16}] [expr {$strip_d1 + 0.16}] [expr {$mid + 0.16}]
    set land_x [expr {$x + 1.365}]
    via2_at $land_x $mid
    via3_at $land_x $mid
    draw m4 [bus_x $drain] [expr {$mid - 0.25}] $land_x [expr {$mid + 0.25}]
    via3_at [bus_x $drain] $mid
    bus_reach $drain $mid
    # on_low side up to its trunk
    set strip_b [expr {$x + 2.585}]
    draw m1 [expr {$strip_b - 0.115}] [expr {$y + $switch_w}] [expr {$strip_b + 0.115}] [expr {$low_line + 0.16}]
    via1_at $strip_b $low_line
    draw m2 [trunk_x $on_low] [expr {$low_line - 0.16}] $strip_b [expr {$low_line + 0.16}]
    via2_at [trunk_x $on_low] $low_line

    # inverter
    switch_fet n [expr {$x + 4.0}] $y $inverter_nw $switch_l $gate_top
    switch_fet p [expr {$x + 6.0}] $y $switch_w $switch_l $gate_top
    foreach strip_x [list [expr {$x + 4.145}] [expr {$x + 6.145}]] {
        draw m1 [expr {$strip_x - 0.115}] [expr {$gate_bottom - 0.16}] [expr {$strip_x + 0.115}] $y
        via1_at $strip_x $gate_bottom
    }
    # inverted input along the bottom to the second gate
    draw m2 [expr {$x + 2.205}] [expr {$gate_bottom - 0.16}] [expr {$x + 6.305}] [expr {$gate_bottom + 0.16}]
    centred via1 [expr {$x + 2.365}] $gate_bottom 0.26 0.26
    # input along the top from the cell's edge
    foreach gate_x [list [expr {$x + 0.365}] [expr {$x + 4.365}] [expr {$x + 6.365}]] {
        centred via1 $gate_x $gate_top 0.26 0.26
    }
    draw m2 [expr {$x + 0.205}] [expr {$gate_top - 0.16}] $edge_x [expr {$gate_top + 0.16}]
    port_pin $input m2 [expr {$edge_x - 0.6}] [expr {$gate_top - 0.16}] $edge_x [expr {$gate_top + 0.16}] input

    # taps below: substrate under the nfets, well under the pfet
    set tap_y0 [expr {$y - 1.2}]
    set tap_y1 [expr {$y - 0.8}]
    tap_strip psd psc [expr {[trunk_x VSS] - 0.2}] $tap_y0 [expr {$x + 4.9}] $tap_y1
    via1_at [trunk_x VSS] [expr {$y - 1.0}]
    via2_at [trunk_x VSS] [expr {$y - 1.0}]
    set strip_x [expr {$x + 4.585}]
    draw m1 [expr {$strip_x - 0.115}] $tap_y1 [expr {$strip_x + 0.115}] $y
    tap_strip nsd nsc [expr {$x + 5.9}] $tap_y0 [expr {$x + 7.6}] $tap_y1
    set strip_x [expr {$x + 6.585}]
    draw m1 [expr {$strip_x - 0.115}] $tap_y1 [expr {$strip_x + 0.115}] $y
    incr slice
}
set slice_top [expr {$slice_y0 + ($slice - 1) * $slice_pitch + $switch_w + 0.82 + 0.16}]
set slice_bottom [expr {$slice_y0 - 1.2}]

# the inverters' well and its VDD line, joined to the array's ring above the slices
set well_x0 [expr {$slice_x + 5.4}]
set well_x1 [expr {$slice_x + 7.9}]
draw nwell $well_x0 [expr {$slice_bottom - 0.4}] $well_x1 [expr {$slice_top + 0.4}]
set vdd_line [expr {$slice_x + 7.4}]
set link_y [expr {$ring_y1 - $ring_w / 2}]
draw m1 [expr {$vdd_line - 0.2}] $slice_bottom [expr {$vdd_line + 0.2}] [expr {$link_y + 0.16}]
via1_at $vdd_line $link_y
draw m2 [expr {$ring_x1 - $ring_w / 2}] [expr {$link_y - 0.16}] $vdd_line [expr {$link_y + 0.16}]
via1_at [expr {$ring_x1 - $ring_w / 2}] $link_y

# the fixed unit's bus into the TRN trunk
set fixed_y [expr {$slice_top + 1.0}]
draw m4 [bus_x TRN] [expr {$fixed_y - 0.25}] [trunk_x TRN] [expr {$fixed_y + 0.25}]
via3_at [bus_x TRN] $fixed_y
via3_at [trunk_x TRN] $fixed_y
bus_reach TRN $fixed_y

foreach net $bus_nets {
    set x [bus_x $net]
    draw m3 [expr {$x - $bus_w / 2}] [expr {[dict get $bus_low $net] - 0.25}] \
        [expr {$x + $bus_w / 2}] [expr {[dict get $bus_high $net] + 0.25}]
}

# SUBSTRATE RING
set sub_x0 [expr {$ring_x0 - 2.0 - $ring_w}]
set sub_y0 [expr {min($ring_y0, $slice_bottom) - 2.0 - $ring_w}]
set sub_y1 [expr {max($ring_y1, $fixed_y + 0.5) + 2.0 + $ring_w}]
set sub_x1 [expr {$edge_x - 0.6 - $ring_w}]
tap_ring psd psc $sub_x0 $sub_y0 $sub_x1 $sub_y1 $ring_w

# trunks, VSS tied to the ring at the bottom
foreach net $trunk_nets {
    set x [trunk_x $net]
    draw m3 [expr {$x - 0.25}] [expr {$sub_y0 - 1.0}] [expr {$x + 0.25}] [expr {max($slice_top, $fixed_y) + 0.25}]
}
set x [trunk_x VSS]
set y [expr {$sub_y0 + $ring_w / 2}]
via1_at $x $y
via2_at $x $y

# PORTS
foreach net {TRP TRN} {
    set x [trunk_x $net]
    port_pin $net m3 [expr {$x - 0.25}] [expr {$sub_y0 - 1.0}] [expr {$x + 0.25}] [expr {$sub_y0 - 0.5}] inout
}
set vbp_top [expr {$sub_y1 + 1.0}]
draw m2 [expr {$vbp_x - 0.16}] $vbp_via [expr {$vbp_x + 0.16}] $vbp_top
port_pin VBP m2 [expr {$vbp_x - 0.16}] [expr {$vbp_top - 0.5}] [expr {$vbp_x + 0.16}] $vbp_top input
port_pin VDD m1 [expr {$ring_x0 + 2}] [expr {$ring_y1 - $ring_w}] [expr {$ring_x0 + 6}] $ring_y1 inout power
port_pin VSS m1 [expr {$sub_x0 + 2}] $sub_y0 [expr {$sub_x0 + 6}] [expr {$sub_y0 + $ring_w}] inout ground

select top cell
gds write $out_file
lef write $lef_file
quit -noprompt
