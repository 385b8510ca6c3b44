# SIZES (xschem/cfd_arm_pre.sch)
set pair_w 2400        ;# each half of an input device
set pair_l 1.5
set pair_nf 96         ;# fingers of each half, 25 um as in the schematic
set dummy_nf 2         ;# dummy fingers at each end of a pair row
set tail_w 4
set tail_l 1
set tail_units 48
set cascode_w 400
set cascode_l 0.35
set cascode_nf 16      ;# 25 um fingers, so every point lies within 15 um of the well tie (LU.3)
set load_w 8.5         ;# each load in two parallel halves of half its width
set load_l 96
set bias_res_w 1
set bias_res_l 124

# PLAN
set out_file build/layout/cfd_arm_pre.gds
set strap_h 1.0        ;# source and drain straps on metal2
set pair_straps 3
# Metal1 covers only the middle of each drain strip, where its strap lands.
# DP and DN against TAIL and their load on the cascodes' sources cost arming
# lead at ff_hot, and 10 % takes most of the strips' side coupling off.
set drain_metal 10     ;# percent of a drain strip under metal1
set trunk_w 1.0
set channel 4.0        ;# gate channel between the pair rows
set ring_w 0.6
set ring_gap 1.2       ;# device to well tie
set well_gap 3.0       ;# VDD ring to TAIL ring
set sub_gap 2.0
set cascode_x 116      ;# cascodes under the straight DP and DN trunks
set load_gap 2.0
set track_pitch 1.4
set track_h 0.6
set first_track 16.5
# bottom to top; each net of the small devices, the loads and the cascodes meets its track.
# OUTP and OUTN lie apart with VSS between them and VDD under OUTN, away from VC.
set tracks {HYSB HD HYS VBP VBQ SB VC VDD OUTN VSS OUTP}

# HELPERS
source layout/device_procs.tcl

# ROUTING TO THE TRACKS
# Every metal3 column is kept in a list, so that columns of two nets that
# come closer than the metal3 rules allow stop the script.
set columns {}

proc track_y {net} {
    global tracks first_track track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$first_track + $index * $track_pitch}]
}

# metal3 column from a landing at x y to the net's track, with its via2
proc drop {net x y} {
    global columns
    set ty [track_y $net]
    draw m3 [expr {$x - 0.25}] [expr {min($y, $ty) - 0.3}] [expr {$x + 0.25}] [expr {max($y, $ty) + 0.3}]
    contacts $x $ty 0.4 0.4 2 3
    foreach {other_net other_x low high} $columns {
        if {$other_net ne $net && abs($other_x - $x) < 0.95 \
                && min($y, $ty) < $high + 0.6 && max($y, $ty) > $low - 0.6} {
            error "column of $net at $x meets $other_net at $other_x"
        }
    }
    lappend columns $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]
}

# a device of the small row: returns diffusion left, bottom, right, top and the strip pitch
# (an nfet cell has no n-well, so it starts 0.18 um further in)
proc device {name model x y w l nf} {
    put $name $x $y sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 1 botc 0
    set inset [expr {[string match pfet* $model] ? 0.18 : 0.0}]
    set left [expr {$x + $inset}]
    set bottom [expr {$y + $inset + 0.13}]
    set pitch [expr {$l + 0.29}]
    return [list $left $bottom [expr {$left + $nf * $pitch + 0.29}] [expr {$bottom + $w}] $pitch]
}

# Gate bar over the pads and a landing above it. Sources (even strips) on a
# low strap to a landing on the left, drains (odd strips) on a high strap to
# one on the right. Narrow single fingers take their strips down instead.
proc wire_device {geometry nf source gate drain} {
    lassign $geometry left bottom right top pitch
    set gate_x [expr {($left + $right) / 2}]
    draw m1 [expr {$left + 0.22}] [expr {$top + 0.16}] [expr {$right - 0.22}] [expr {$top + 0.44}]
    draw m1 [expr {$gate_x - 0.3}] [expr {$top + 0.16}] [expr {$gate_x + 0.3}] [expr {$top + 1.2}]
    contacts $gate_x [expr {$top + 0.9}] 0.4 0.4 1 3
    drop $gate $gate_x [expr {$top + 0.9}]
    set first [expr {$left + 0.145}]
    set last [expr {$first + $nf * $pitch}]
    if {$top - $bottom < 3.0} {
        set drain_x [expr {$first + $pitch}]
        set pad_y [expr {$bottom - 1.0}]
        draw m1 [expr {$first - 0.115}] [expr {$bottom - 1.3}] [expr {$first + 0.115}] $bottom
        draw m1 [expr {$first - 1.3}] [expr {$bottom - 1.3}] [expr {$first + 0.115}] [expr {$bottom - 0.7}]
        draw m1 [expr {$drain_x - 0.115}] [expr {$bottom - 1.3}] [expr {$drain_x + 0.115}] $bottom
        draw m1 [expr {$drain_x - 0.115}] [expr {$bottom - 1.3}] [expr {$drain_x + 1.3}] [expr {$bottom - 0.7}]
        contacts [expr {$first - 1.0}] $pad_y 0.4 0.4 1 3
        contacts [expr {$drain_x + 1.0}] $pad_y 0.4 0.4 1 3
        drop $source [expr {$first - 1.0}] $pad_y
        drop $drain [expr {$drain_x + 1.0}] $pad_y
        return
    }
    set low_y [expr {$bottom + 1.0}]
    set high_y [expr {$top - 1.0}]
    draw m2 [expr {$left - 1.3}] [expr {$low_y - 0.5}] [expr {$last + 0.3}] [expr {$low_y + 0.5}]
    draw m2 [expr {$first + $pitch - 0.3}] [expr {$high_y - 0.5}] [expr {$right + 1.3}] [expr {$high_y + 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        strap_via [expr {$first + $k * $pitch}] [expr {$k % 2 ? $high_y : $low_y}]
    }
    contacts [expr {$left - 1.0}] $low_y 0.4 0.4 2 3
    contacts [expr {$right + 1.0}] $high_y 0.4 0.4 2 3
    drop $source [expr {$left - 1.0}] $low_y
    drop $drain [expr {$right + 1.0}] $high_y
}

cellname rename (UNNAMED) cfd_arm_pre
load cfd_arm_pre
units microns
drc off
snap internal

# DERIVED SIZES
set pair_pitch [expr {$pair_l + 0.29}]
set finger_w [expr {$pair_w / $pair_nf}]
set half_nf $pair_nf
set row_nf [expr {2 * ($half_nf + $dummy_nf)}]
set row_w [expr {$row_nf * $pair_pitch + 0.65}]
set row_h [expr {$finger_w + 0.81}]
set axis_strip [expr {$row_nf / 2}]
set half_centre [expr {$half_nf / 2 * $pair_pitch}]
set trunk_high_x $cascode_x
set trunk_low_x [expr {2 * $half_centre - $cascode_x}]

set tail_nf $tail_units
set tail_pitch [expr {$tail_l + 0.29}]
set tail_cell_w [expr {$tail_nf * $tail_pitch + 0.65}]
set tail_cell_h [expr {$tail_w + 0.81}]

set cascode_pitch [expr {$cascode_l + 0.29}]
set cascode_finger [expr {$cascode_w / $cascode_nf}]
set cascode_cell_w [expr {$cascode_nf * $cascode_pitch + 0.65}]
set cascode_cell_h [expr {$cascode_finger + 0.81}]

set tail_ring_x [expr {$row_w / 2 + $ring_gap + $ring_w}]
set vdd_column_x [expr {-$tail_ring_x - 3.0}]
set vbq_column_x [expr {-$tail_ring_x - 4.5}]
set sub_x [expr {$tail_ring_x + 7.0}]
set edge [expr {$sub_x + 1.0}]

# FLOOR PLAN, BOTTOM UP
set sub_bottom -2.6
set last_track [expr {$first_track + ([llength $tracks] - 1) * $track_pitch}]
set bias_res_y [expr {$last_track + 2.7}]
set load_bottom [expr {$bias_res_y + 2.5}]
set load_low_y [expr {$load_bottom + $load_w / 2}]
set load_high_y [expr {$load_low_y + $load_w + $load_gap}]
set load_top [expr {$load_high_y + $load_w / 2}]
set cascode_ring_bottom $load_bottom
set cascode_y [expr {$cascode_ring_bottom + $ring_w + $ring_gap - 0.18}]
set cascode_ring_top [expr {$cascode_y + $cascode_cell_h + 1.4 + $ring_w}]
set bar_p_y [expr {$cascode_ring_top + 3.0}]
set bar_n_y [expr {$bar_p_y + 1.5}]
set tail_ring_bottom [expr {$bar_n_y + 1.5}]
set low_row_y [expr {$tail_ring_bottom + $ring_w + $ring_gap}]
set gate_centre [expr {$low_row_y + $row_h + $channel / 2}]
set high_row_y [expr {$low_row_y + $row_h + $channel}]
set tail_ring_top [expr {$high_row_y + $row_h + $ring_gap + $ring_w}]
set vdd_ring_bottom [expr {$tail_ring_top + $well_gap}]
set tail_y0 [expr {$vdd_ring_bottom + $ring_w + $ring_gap}]
set tail_top [expr {$tail_y0 + $tail_cell_h}]
set vdd_ring_top [expr {$tail_top + 0.25 + $ring_gap + $ring_w}]
set vdd_ring_x [expr {$tail_cell_w / 2 + $ring_gap + 1.0 + $ring_w}]
set sub_top [expr {$vdd_ring_top + $sub_gap + $ring_w}]
set sub_mid [expr {$sub_x - $ring_w / 2}]

# SMALL DEVICES
# One row under the tracks, each device with its gate landing above and its
# source and drain landings beside it, placed left to right and moved on
# where a landing would meet a column that comes down from above.
set row_cursor [expr {-$tail_ring_x + 6.0}]
set taken_x {-120.65 -116 -99.7 -63 -2.5 -1.4 1.4 2.5 63 99.7 116 120.65}  ;# cascode, load and RV columns

proc place_small {name model w l nf source gate drain} {
    global row_cursor taken_x
    set inset [expr {[string match pfet* $model] ? 0.18 : 0.0}]
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    while 1 {
        set left [expr {$row_cursor + $inset}]
        set clear 1
        foreach x [list [expr {$left - 1.0}] [expr {$left + $width / 2}] [expr {$left + $width + 1.0}] \
                [expr {$left - 0.855}] [expr {$left + 0.145 + $l + 1.29}]] {
            foreach taken $taken_x {
                if {abs($x - $taken) < 1.2} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            break
        }
        set row_cursor [expr {$row_cursor + 0.5}]
    }
    set geometry [device $name $model [on_grid $row_cursor] 0 $w $l $nf]
    wire_device $geometry $nf $source $gate $drain
    set row_cursor [expr {[lindex $geometry 2] + 3.5}]
    return $geometry
}

# VDD devices in one n-well with a tie row above them
set pmos_left [expr {$row_cursor - 2.5}]
place_small mv pfet_01v8 4 1 1 VDD VBP VC
place_small mq pfet_01v8 4 1 1 VDD VBQ SB
place_small mo pfet_01v8 12.1 3.7 1 VDD VBP OUTN
place_small mh pfet_01v8 0.42 2.9 1 VDD VBP HD
place_small mip pfet_01v8 1 0.15 1 VDD HYS HYSB
set pmos_right [expr {$row_cursor - 1.0}]
set tie_y0 14.1
tap_strip nsd nsc $pmos_left $tie_y0 $pmos_right [expr {$tie_y0 + $ring_w}]
draw nwell [expr {$pmos_left - 0.4}] -0.2 [expr {$pmos_right + 0.4}] [expr {$tie_y0 + $ring_w + 0.4}]
contacts [expr {$pmos_left + 0.5}] [expr {$tie_y0 + $ring_w / 2}] 0.4 0.4 1 3
drop VDD [expr {$pmos_left + 0.5}] [expr {$tie_y0 + $ring_w / 2}]
set row_cursor [expr {$row_cursor + 3.0}]

# substrate devices; the sinks in the order P N D N P about the mirror
place_small min nfet_01v8 0.5 0.15 1 VSS HYS HYSB
place_small mhp nfet_01v8 1 0.15 1 OUTP HYS HD
place_small mhn nfet_01v8 1 0.15 1 OUTN HYSB HD
place_small mcv nfet_01v8 10 10 1 VSS VC VSS
place_small mspa nfet_01v8 8 6 3 VSS SB OUTP
place_small msna nfet_01v8 8 6 3 VSS SB OUTN
place_small md nfet_01v8 8 6 1 VSS SB SB
place_small msnb nfet_01v8 8 6 3 VSS SB OUTN
place_small mspb nfet_01v8 8 6 3 VSS SB OUTP

# CASCODE GATE RESISTOR
# RV lies along x under the loads: VC at the left end, VSS at the right
set bias_res_half [expr {($bias_res_l + 4.16) / 2}]
put rv 0 0 sky130::sky130_fd_pr__res_high_po_0p69 w $bias_res_w l $bias_res_l wmax $bias_res_w guard 0
clockwise 90
select cell rv
move to [on_grid [expr {-$bias_res_half}]] [on_grid [expr {$bias_res_y - $bias_res_w / 2}]]
foreach {net x} [list VC [expr {-$bias_res_half + 1.08}] VSS [expr {$bias_res_half - 1.08}]] {
    contacts $x $bias_res_y 0.4 0.4 1 3
    drop $net $x $bias_res_y
}

# LOADS
# Cross-quad of half loads: RP in the upper left and lower right, RN in the
# upper right and lower left. Inner ends carry OUTP and OUTN, outer ends VSS.
set load_half [expr {($load_l + 4.16) / 2}]
set load_centre [expr {$load_gap / 2 + $load_half}]
set quad {
    rpa -1 high OUTP -2.5
    rna 1 high OUTN 2.5
    rnb -1 low OUTN -1.4
    rpb 1 low OUTP 1.4
}
foreach {name side level net inner_x} $quad {
    set y [set load_${level}_y]
    set x [expr {$side * $load_centre}]
    put $name 0 0 sky130::sky130_fd_pr__res_high_po_5p73 w $load_w l $load_l wmax $load_w guard 0
    clockwise 90
    select cell $name
    move to [on_grid [expr {$x - $load_half}]] [on_grid [expr {$y - $load_w / 2}]]
    contacts $inner_x $y 0.4 0.4 1 3
    drop $net $inner_x $y
    set outer_x [expr {$side * ($load_gap / 2 + 2 * $load_half - 1.3)}]
    contacts $outer_x $y 0.4 0.4 1 3
}
foreach side {-1 1} {
    set outer_x [expr {$side * ($load_gap / 2 + 2 * $load_half - 1.3)}]
    draw m3 [expr {$outer_x - 0.25}] $load_low_y [expr {$outer_x + 0.25}] $load_high_y
    drop VSS $outer_x $load_low_y
}

# CASCODES
# Each in its own n-well tied to its source. The straight pair trunk lands
# on the high strap (sources), OUTP or OUTN leaves from the low strap.
foreach {name side well out} {mcp -1 DP OUTP mcn 1 DN OUTN} {
    set x0 [expr {$side * $cascode_x - $cascode_cell_w / 2}]
    put $name $x0 $cascode_y sky130::sky130_fd_pr__pfet_01v8_lvt \
        w $cascode_finger l $cascode_l nf $cascode_nf guard 0 topc 1 botc 0
    set left [expr {$x0 + 0.18}]
    set bottom [expr {$cascode_y + 0.31}]
    set top [expr {$bottom + $cascode_finger}]
    set right [expr {$left + $cascode_nf * $cascode_pitch + 0.29}]
    set ring_x0 [expr {$left - $ring_gap - $ring_w}]
    set ring_x1 [expr {$right + $ring_gap + $ring_w}]
    draw nwell [expr {$ring_x0 - 0.4}] [expr {$cascode_ring_bottom - 0.4}] \
        [expr {$ring_x1 + 0.4}] [expr {$cascode_ring_top + 0.4}]
    tap_ring nsd nsc $ring_x0 $cascode_ring_bottom $ring_x1 $cascode_ring_top $ring_w

    set low_y [expr {$bottom + $cascode_finger / 4}]
    set high_y [expr {$top - $cascode_finger / 4}]
    set first [expr {$left + 0.145}]
    draw m2 $ring_x0 [expr {$high_y - 0.5}] $ring_x1 [expr {$high_y + 0.5}]
    draw m2 [expr {$first + $cascode_pitch - 0.3}] [expr {$low_y - 0.5}] \
        [expr {$first + ($cascode_nf - 1) * $cascode_pitch + 0.3}] [expr {$low_y + 0.5}]
    for {set k 0} {$k <= $cascode_nf} {incr k} {
        strap_via [expr {$first + $k * $cascode_pitch}] [expr {$k % 2 ? $low_y : $high_y}]
    }
    foreach x [list [expr {$ring_x0 + $ring_w / 2}] [expr {$ring_x1 - $ring_w / 2}]] {
        draw via1 [expr {$x - 0.15}] [expr {$high_y - 0.44}] [expr {$x + 0.15}] [expr {$high_y + 0.44}]
    }
    set cascode_high_$name $high_y
    set centre_x [expr {$side * $cascode_x}]
    contacts $centre_x $low_y 0.6 0.6 2 3
    drop $out $centre_x $low_y

    # gate bar, landing at its outer end
    draw m1 [expr {$left + 0.22}] [expr {$top + 0.16}] [expr {$right - 0.22}] [expr {$top + 0.44}]
    set gate_x [expr {$side < 0 ? $left + 0.8 : $right - 0.8}]
    draw m1 [expr {$gate_x - 0.3}] [expr {$top + 0.16}] [expr {$gate_x + 0.3}] [expr {$top + 1.2}]
    contacts $gate_x [expr {$top + 0.9}] 0.4 0.4 1 3
    drop VC $gate_x [expr {$top + 0.9}]
}

# PAIR
# Cross-quad: MA MB in the upper row, MB MA in the lower one. IN is the
# upper gate line and VBL the lower one.
lassign [input_pair] in_y0 in_y1 vbl_y0 vbl_y1

# DRAINS
# The upper row's trunks run straight down to the cascodes' sources.
foreach {x name} [list [expr {-$trunk_high_x}] mcp $trunk_high_x mcn] {
    set y [set cascode_high_$name]
    draw m3 [expr {$x - $trunk_w / 2}] [expr {$y - 0.5}] [expr {$x + $trunk_w / 2}] $bar_n_y
    draw via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# TAIL
set tail_x0 [expr {-$tail_cell_w / 2}]
set vbq_x0 [expr {$tail_x0 - 1.0}]
set vbq_x1 [expr {$tail_x0 - 0.6}]
set tail_lines {}
foreach share {-0.38 -0.13 0.13 0.38} {
    lappend tail_lines [expr {$share * $tail_cell_w}]
}

# The VDD strap runs on to the column that joins the small devices' well,
# and the VBQ line leaves over the ring on metal2.
lassign [tail_row tail $tail_x0 $tail_y0 [expr {$vdd_column_x - 0.3}] $vbq_x0] vdd_y tail_y pad_y0
contacts $vdd_column_x $vdd_y 0.4 0.4 2 3
drop VDD $vdd_column_x $vdd_y
set vbq_top [expr {$tail_top + 0.25}]
draw m1 $vbq_x0 $pad_y0 $vbq_x1 $vbq_top
contacts [expr {($vbq_x0 + $vbq_x1) / 2}] [expr {$vbq_top - 0.3}] 0.3 0.3 1 2
draw m2 [expr {$vbq_column_x - 0.3}] [expr {$vbq_top - 0.5}] [expr {$vbq_x1 + 0.1}] [expr {$vbq_top}]
contacts $vbq_column_x [expr {$vbq_top - 0.25}] 0.3 0.3 2 3
drop VBQ $vbq_column_x [expr {$vbq_top - 0.25}]
draw nwell [expr {-$vdd_ring_x - 0.4}] [expr {$vdd_ring_bottom - 0.4}] \
    [expr {$vdd_ring_x + 0.4}] [expr {$vdd_ring_top + 0.4}]
tap_ring nsd nsc [expr {-$vdd_ring_x}] $vdd_ring_bottom $vdd_ring_x $vdd_ring_top $ring_w

# TAIL down to the pair's ring
foreach x $tail_lines {
    set y [expr {$tail_ring_top - $ring_w / 2}]
    draw m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$tail_y + 0.5}]
    contacts $x $y 0.6 0.3 1 3
}

# TRACKS
# Each track runs only between its outermost columns, and VSS on to both
# sides of the substrate ring. A track of HYS or HYSB across the whole cell
# loaded the inverter enough that both hysteresis switches stayed on
# together, which made ARM chatter as it rose.
foreach net $tracks {
    set low 1e9
    set high -1e9
    foreach {column_net x y0 y1} $columns {
        if {$column_net eq $net} {
            set low [expr {min($low, $x - 0.3)}]
            set high [expr {max($high, $x + 0.3)}]
        }
    }
    if {$net eq "VSS"} {
        set low [expr {-$sub_x}]
        set high $sub_x
    }
    set y [track_y $net]
    draw m2 $low [expr {$y - $track_h / 2}] $high [expr {$y + $track_h / 2}]
    set track_left($net) $low
}
foreach x [list [expr {-$sub_mid}] $sub_mid] {
    draw via1 [expr {$x - 0.15}] [expr {[track_y VSS] - 0.15}] [expr {$x + 0.15}] [expr {[track_y VSS] + 0.15}]
}

# SUBSTRATE RING
tap_ring psd psc [expr {-$sub_x}] $sub_bottom $sub_x $sub_top $ring_w

# PORTS
port_pin IN m2 [expr {-$edge}] $in_y0 [expr {-$edge + 1.0}] $in_y1
port_pin VBL m2 [expr {$edge - 1.0}] $vbl_y0 $edge $vbl_y1
foreach net {OUTP OUTN HYS VBP VBQ} {
    set y [track_y $net]
    set x $track_left($net)
    port_pin $net m2 $x [expr {$y - $track_h / 2}] [expr {$x + 1.0}] [expr {$y + $track_h / 2}]
}
port_pin VDD m1 -2 [expr {$vdd_ring_top - $ring_w}] 2 $vdd_ring_top
port_pin VSS m1 -2 $sub_bottom 2 [expr {$sub_bottom + $ring_w}]

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
