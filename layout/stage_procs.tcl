# KIT FETS
# A FET cell of the kit's generator with its gate pads above (top) or below
# (bottom) the diffusion, and any further generator arguments. Returns the
# diffusion's left, bottom, right and top and the strip pitch. An nfet cell
# has no n-well, so its diffusion starts 0.18 um further in.
proc fet {name model x y w l nf {pads top} args} {
    set contacts {topc 1 botc 0}
    if {$pads ne "top"} {
        set contacts {topc 0 botc 1}
    }
    put $name $x $y sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 {*}$contacts {*}$args
    set inset [expr {[string match pfet* $model] ? 0.18 : 0.0}]
    set left [expr {$x + $inset}]
    set bottom [expr {$y + $inset + ($pads eq "top" ? 0.13 : 0.32)}]
    set pitch [expr {$l + 0.29}]
    return [list $left $bottom [expr {$left + $nf * $pitch + 0.29}] [expr {$bottom + $w}] $pitch]
}

# step from one cell of a row to the next, so that the n-wells abut
proc fet_step {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.65}]
}

proc strip {geometry k} {
    lassign $geometry left bottom right top pitch
    return [expr {$left + 0.145 + $k * $pitch}]
}

# Row of cells, each as {name nets gate}, where nets lists the strips' nets
# from left to right. Returns the geometry of each cell by name.
proc fet_row {cells model x y w l nf {pads top} args} {
    set row {}
    set step [fet_step $l $nf]
    foreach {name nets gate} $cells {
        dict set row $name [list [fet $name $model $x $y $w $l $nf $pads {*}$args] $nets $gate]
        set x [expr {$x + $step}]
    }
    return $row
}

# metal2 line of height h centred on y, with a via1 from every strip of net
# that it crosses
proc strip_line {row net x0 x1 y h} {
    draw m2 $x0 [expr {$y - $h / 2}] $x1 [expr {$y + $h / 2}]
    dict for {name cell} $row {
        lassign $cell geometry nets
        set k 0
        foreach strip_net $nets {
            if {$strip_net eq $net} {
                set x [strip $geometry $k]
                draw m1 [expr {$x - 0.16}] [expr {$y - $h / 2}] [expr {$x + 0.16}] [expr {$y + $h / 2}]
                draw via1 [expr {$x - 0.13}] [expr {$y - $h / 2 + 0.06}] [expr {$x + 0.13}] [expr {$y + $h / 2 - 0.06}]
            }
            incr k
        }
    }
}

# x of every strip of net in a row, left to right
proc strip_xs {row net} {
    set xs {}
    dict for {name cell} $row {
        lassign $cell geometry nets
        set k 0
        foreach strip_net $nets {
            if {$strip_net eq $net} {
                lappend xs [strip $geometry $k]
            }
            incr k
        }
    }
    return [lsort -real $xs]
}

# x of the first and last strip of net in a row
proc strip_span {row net} {
    set low 1e9
    set high -1e9
    dict for {name cell} $row {
        lassign $cell geometry nets
        set k 0
        foreach strip_net $nets {
            if {$strip_net eq $net} {
                set low [expr {min($low, [strip $geometry $k])}]
                set high [expr {max($high, [strip $geometry $k])}]
            }
            incr k
        }
    }
    return [list $low $high]
}

# metal1 bar over one cell's gate pads; returns its y0 y1
proc gate_bar {geometry {pads top}} {
    lassign $geometry left bottom right top
    if {$pads eq "top"} {
        set y0 [expr {$top + 0.16}]
        set y1 [expr {$top + 0.44}]
    } else {
        set y0 [expr {$bottom - 0.44}]
        set y1 [expr {$bottom - 0.16}]
    }
    draw m1 [expr {$left + 0.22}] $y0 [expr {$right - 0.22}] $y1
    return [list $y0 $y1]
}

# Gate bars of a row, each with a stub to its gate's metal2 line, given as
# net y0 y1 in lines. A gate of net tie joins the cell's outer strip instead.
proc gate_lines {row lines {pads top}} {
    dict for {name cell} $row {
        lassign $cell geometry nets gate
        lassign $geometry left bottom right top
        lassign [gate_bar $geometry $pads] bar_y0 bar_y1
        set x [expr {($left + $right) / 2}]
        if {[dict exists $lines $gate]} {
            lassign [dict get $lines $gate] line_y0 line_y1
            if {$pads eq "top"} {
                stub $x $bar_y0 $line_y1 $line_y0 $line_y1
            } else {
                stub $x $line_y0 $bar_y1 $line_y0 $line_y1
            }
        } elseif {$gate eq "tie"} {
            # on li as well, since metal1 may cover only the middle of a strip
            set sign [expr {$pads eq "top" ? 1 : -1}]
            set edge_y [expr {$pads eq "top" ? $top : $bottom}]
            set end_y [expr {$pads eq "top" ? $bar_y1 : $bar_y0}]
            draw m1 [expr {$left + 0.03}] $edge_y [expr {$left + 0.3}] $end_y
            draw li [expr {$left + 0.06}] $edge_y [expr {$left + 0.3}] [expr {$edge_y + $sign * 0.405}]
            draw li [expr {$left + 0.06}] [expr {$edge_y + $sign * 0.235}] [expr {$left + 0.45}] [expr {$edge_y + $sign * 0.405}]
        }
    }
}

# RESISTORS
# A res_high_po of the kit lying along x with its body centred on x y. The
# generator's smallest cell wider than w is given wmax w, which Magic
# extracts as the plain res_high_po. Returns the x of the two head contacts.
proc lying_resistor {name x y w l} {
    set variant [expr {$w >= 5.73 ? "5p73" : $w >= 2.85 ? "2p85" : $w >= 1.41 ? "1p41" : "0p69"}]
    set half [expr {($l + 4.16) / 2}]
    put $name 0 0 sky130::sky130_fd_pr__res_high_po_$variant w $w l $l wmax $w guard 0
    clockwise 90
    select cell $name
    move to [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $w / 2}]]
    return [list [expr {$x - $half + 1.08}] [expr {$x + $half - 1.08}]]
}

# MATCHED ROWS
# Cells of two devices a and b in the order a b b a, with a dummy at either
# end. Each cell has nf fingers, and a one-finger cell of the second half has
# its drain on the outside, so that each device has one drain on either side.
proc abba {a b source a_drain b_drain a_gate b_gate nf} {
    if {$nf == 1} {
        set first_a [list $source $a_drain]
        set first_b [list $source $b_drain]
        set second_a [list $a_drain $source]
        set second_b [list $b_drain $source]
    } else {
        set first_a [list $source $a_drain $source]
        set first_b [list $source $b_drain $source]
        set second_a $first_a
        set second_b $first_b
    }
    set dummy [lrepeat [expr {$nf + 1}] $source]
    return [list \
        dummy_${a}_l $dummy tie \
        ${a}a $first_a $a_gate \
        ${b}a $first_b $b_gate \
        ${b}b $second_b $b_gate \
        ${a}b $second_a $a_gate \
        dummy_${b}_r $dummy tie]
}

proc abba_width {l nf} {
    return [expr {6 * [fet_step $l $nf]}]
}

# DIFFERENTIAL TO SINGLE-ENDED STAGE
# cfd_d2s and cfd_arm_d2s, from the sizes in the array size: the pair XM1 XM2
# and the mirror XM3 XM4 as a b b a rows, the tail XM0, the source XM5 and
# the MOS capacitor XMC1 in one VDD well at the top, XM6 and XM8 beside the
# mirror, XM7 in a well of its own on VDDO right of the pair, XR1 standing at
# the right. The inverter XM7 XM8 has its sources on VDDO and VSSO.
proc d2s_stage {sizes_name} {
    upvar $sizes_name size
    global ring_w
    set sub_gap 2.0
    set ring_gap 1.2
    set line_h 0.5

    # MIRROR AND OUTPUT NFETS, BOTTOM LEFT
    set mirror_b 2.0
    set mirror_step [fet_step $size(mirror_l) $size(mirror_nf)]
    set mirror_x0 [expr {$ring_w + $sub_gap + 1.0}]
    set centre [expr {$mirror_x0 + 3 * $mirror_step - 0.18}]
    set mirror [fet_row [abba m3 m4 VSS X Y X X $size(mirror_nf)] nfet_01v8_lvt \
        $mirror_x0 [expr {$mirror_b - 0.13}] $size(mirror_w) $size(mirror_l) $size(mirror_nf) top]
    set mirror_top [expr {$mirror_b + $size(mirror_w)}]
    set mirror_right [expr {$mirror_x0 + 6 * $mirror_step - 0.36}]
    set x_left [expr {$mirror_x0 - 1.2}]
    set x_y [expr {$mirror_right + 1.2}]

    set m6_x [expr {$x_y + 1.5}]
    set m6 [fet m6 nfet_01v8_lvt $m6_x [expr {$mirror_b - 0.13}] $size(m6_w) 0.15 1 top]
    set m6_row [dict create m6 [list $m6 {VSS Z} Y]]
    set m6_top [expr {$mirror_b + $size(m6_w)}]
    set x_z [expr {[lindex $m6 2] + 1.2}]
    set m8_x [expr {$x_z + 1.2}]
    set m8 [fet m8 nfet_01v8 $m8_x [expr {$mirror_b - 0.13}] 1 0.15 1 top]
    set x_out [expr {[lindex $m8 2] + 1.2}]

    # VSS strips straight down to the ring
    foreach {row} [list $mirror $m6_row] {
        dict for {name cell} $row {
            lassign $cell geometry nets
            set k 0
            foreach net $nets {
                if {$net eq "VSS"} {
                    set x [strip $geometry $k]
                    draw m1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] $mirror_b
                }
                incr k
            }
        }
    }

    # mirror drains and gates; X joins the gate line at the left
    set h [expr {min(1.0, $size(mirror_w) * 0.25)}]
    set x_line_y [expr {$mirror_b + 0.3 * $size(mirror_w)}]
    set y_line_y [expr {$mirror_b + 0.7 * $size(mirror_w)}]
    strip_line $mirror X [expr {$x_left - 0.3}] [expr {[lindex [strip_span $mirror X] 1] + 0.3}] $x_line_y $h
    strip_line $mirror Y [expr {[lindex [strip_span $mirror Y] 0] - 0.3}] [expr {$x_y + 0.3}] $y_line_y $h
    set x_gate_y [expr {$mirror_top + 1.0}]
    gate_lines $mirror [dict create X [list [expr {$x_gate_y - $line_h / 2}] [expr {$x_gate_y + $line_h / 2}]]] top
    draw m2 [expr {$x_left - 0.3}] [expr {$x_gate_y - $line_h / 2}] [expr {$mirror_right - 0.3}] [expr {$x_gate_y + $line_h / 2}]

    # XM6: gate on Y, drain on Z
    set y_gate_y [expr {$m6_top + 1.0}]
    gate_lines $m6_row [dict create Y [list [expr {$y_gate_y - $line_h / 2}] [expr {$y_gate_y + $line_h / 2}]]] top
    draw m2 [expr {$x_y - 0.3}] [expr {$y_gate_y - $line_h / 2}] [expr {([lindex $m6 0] + [lindex $m6 2]) / 2 + 0.3}] [expr {$y_gate_y + $line_h / 2}]
    set z6_y [expr {$mirror_b + 0.5 * $size(m6_w)}]
    strip_line $m6_row Z [expr {[strip $m6 1] - 0.3}] [expr {$x_z + 0.3}] $z6_y 0.6

    # XM8: gate on Z from the left, drain on OUT to the right
    lassign [gate_bar $m8 top] bar_y0 bar_y1
    draw m1 [expr {$x_z - 0.3}] $bar_y0 [expr {[lindex $m8 2] - 0.22}] $bar_y1
    set z8_y [expr {$bar_y1 + 0.3}]
    draw m1 [expr {$x_z - 0.3}] $bar_y0 [expr {$x_z + 0.3}] [expr {$z8_y + 0.3}]
    contacts $x_z $z8_y 0.4 0.4 1 3
    set out8_y [expr {$mirror_b + 0.5}]
    strip_line [dict create m8 [list $m8 {VSSO OUT} Z]] OUT [expr {[strip $m8 1] - 0.3}] [expr {$x_out + 0.3}] $out8_y 0.5
    contacts $x_out $out8_y 0.4 0.4 2 3
    contacts $x_z $z6_y 0.4 0.4 2 3

    # XM8's source stops short of the substrate ring and lands on the VSSO pin
    set vsso_x [strip $m8 0]
    set vsso_y [expr {$mirror_b - 0.75}]
    draw m1 [expr {$vsso_x - 0.115}] $vsso_y [expr {$vsso_x + 0.115}] $mirror_b
    contacts $vsso_x $vsso_y 0.3 0.3 1 2
    set b_top [expr {max($x_gate_y, $y_gate_y) + $line_h / 2 + 0.6}]

    # PAIR, IN ITS OWN WELL ON TAIL
    set pair_ring_bottom [expr {$b_top + 0.8}]
    set inn_y [expr {$pair_ring_bottom + $ring_w + 0.6}]
    set inp_y [expr {$inn_y + 0.9}]
    set pair_b [expr {$inp_y + 1.3}]
    set pair_step [fet_step $size(pair_l) $size(pair_nf)]
    set pair_x0 [expr {$centre - 3 * $pair_step}]
    # Metal1 covers only the middle 40 % of every strip, where the lines land,
    # which takes part of X's and Y's coupling to TAIL and its well away
    set pair [fet_row [abba m1 m2 TAIL X Y INP INN $size(pair_nf)] pfet_01v8_lvt \
        $pair_x0 [expr {$pair_b - 0.5}] $size(pair_w) $size(pair_l) $size(pair_nf) bottom viasrc 40 viadrn 40]
    set pair_top [expr {$pair_b + $size(pair_w)}]
    set pair_ring_top [expr {$pair_top + $ring_gap + $ring_w}]
    set pair_ring_x0 [expr {$pair_x0 + 0.18 - $ring_gap - $ring_w}]
    set pair_ring_x1 [expr {$pair_x0 + 6 * $pair_step - 0.18 + $ring_gap + $ring_w}]
    gate_lines $pair [dict create \
        INP [list [expr {$inp_y - $line_h / 2}] [expr {$inp_y + $line_h / 2}]] \
        INN [list [expr {$inn_y - $line_h / 2}] [expr {$inn_y + $line_h / 2}]]] bottom
    set pair_right [expr {$pair_x0 + 6 * $pair_step}]
    set edge_x0 -1.0
    foreach y [list $inp_y $inn_y] {
        draw m2 $edge_x0 [expr {$y - $line_h / 2}] [expr {$pair_right - 0.3}] [expr {$y + $line_h / 2}]
    }
    set px_y [expr {$pair_b + 0.35 * $size(pair_w)}]
    set py_y [expr {$pair_b + 0.5 * $size(pair_w)}]
    set ptail_y [expr {$pair_b + 0.65 * $size(pair_w)}]
    strip_line $pair X [expr {$x_left - 0.3}] [expr {[lindex [strip_span $pair X] 1] + 0.3}] $px_y 0.8
    strip_line $pair Y [expr {[lindex [strip_span $pair Y] 0] - 0.3}] [expr {$x_y + 0.3}] $py_y 0.8
    strip_line $pair TAIL $pair_ring_x0 $pair_ring_x1 $ptail_y 0.8
    foreach x [list [expr {$pair_ring_x0 + $ring_w / 2}] [expr {$pair_ring_x1 - $ring_w / 2}]] {
        draw via1 [expr {$x - 0.15}] [expr {$ptail_y - 0.38}] [expr {$x + 0.15}] [expr {$ptail_y + 0.38}]
    }
    draw nwell [expr {$pair_ring_x0 - 0.4}] [expr {$pair_ring_bottom - 0.4}] [expr {$pair_ring_x1 + 0.4}] [expr {$pair_ring_top + 0.4}]
    tap_ring nsd nsc $pair_ring_x0 $pair_ring_bottom $pair_ring_x1 $pair_ring_top $ring_w

    # X and Y up from the mirror to the pair
    foreach {x y0 y1 mid} [list $x_left $x_line_y $px_y $x_gate_y $x_y $y_line_y $py_y $y_gate_y] {
        foreach y [list $y0 $y1 $mid] {
            contacts $x $y 0.4 0.4 2 3
        }
        draw m3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    }

    # XM7 IN ITS OWN WELL ON VDDO, between the OUT and Z drops and XR1. OUT
    # stays short and leaves the channel above, since its coupling to Z is the
    # inverter's Miller capacitance.
    set m7_ring_x0 [expr {$x_out + 1.6}]
    set m7_ring_bottom $pair_ring_bottom
    set m7_b [expr {$m7_ring_bottom + $ring_w + $ring_gap + 0.44}]
    set m7 [fet m7 pfet_01v8 [expr {$m7_ring_x0 + $ring_w + $ring_gap - 0.18}] [expr {$m7_b - 0.5}] $size(m7_w) 0.15 1 bottom]
    set m7_row [dict create m7 [list $m7 {OUT VDDO} Z]]
    set m7_ring_x1 [expr {[lindex $m7 2] + $ring_gap + $ring_w}]
    set m7_ring_top [expr {$m7_b + $size(m7_w) + $ring_gap + $ring_w}]
    set vddo_x [strip $m7 1]
    draw m1 [expr {$vddo_x - 0.115}] [lindex $m7 3] [expr {$vddo_x + 0.115}] [expr {$m7_ring_top - 0.3}]
    draw nwell [expr {$m7_ring_x0 - 0.4}] [expr {$m7_ring_bottom - 0.4}] [expr {$m7_ring_x1 + 0.4}] [expr {$m7_ring_top + 0.4}]
    tap_ring nsd nsc $m7_ring_x0 $m7_ring_bottom $m7_ring_x1 $m7_ring_top $ring_w

    # Z from the drop at the left into XM7's gate from below
    set m7_x [expr {([lindex $m7 0] + [lindex $m7 2]) / 2}]
    lassign [gate_bar $m7 bottom] m7_y0 m7_y1
    set z7_y [expr {$m7_y0 - 0.4}]
    draw m1 [expr {$m7_x - 0.3}] [expr {$m7_y0 - 0.7}] [expr {$m7_x + 0.3}] $m7_y1
    contacts $m7_x $z7_y 0.4 0.4 1 2
    draw m2 [expr {$x_z - 0.3}] [expr {$z7_y - 0.25}] [expr {$m7_x + 0.3}] [expr {$z7_y + 0.25}]
    contacts $x_z $z7_y 0.4 0.4 2 3

    # OUT from XM7's drain to the drop down to XM8
    set out7_y [expr {$m7_b + 0.5 * $size(m7_w)}]
    strip_line $m7_row OUT [expr {$x_out - 0.3}] [expr {[strip $m7 0] + 0.3}] $out7_y 0.5
    contacts $x_out $out7_y 0.4 0.4 2 3

    # CHANNEL: Z and VBPL from the top down
    set top_ring_bottom [expr {$pair_ring_top + 5.0}]
    set z_y [expr {$pair_ring_top + 4.2}]
    set vbpl_y [expr {$pair_ring_top + 2.5}]

    # VDD WELL: XM0, XMC1 and XM5, gates below
    set top_b [expr {$top_ring_bottom + $ring_w + $ring_gap + 0.44}]
    set top_x0 [expr {$ring_w + $sub_gap + 0.4 + $ring_w + $ring_gap - 0.18}]
    set cells {}
    for {set i 1} {$i <= 13} {incr i} {
        lappend cells m0_$i {VDD TAIL}
    }
    set tail_row [fet_row [join [lmap {name nets} $cells {list $name $nets VBPL}]] pfet_01v8 $top_x0 [expr {$top_b - 0.5}] 4 1 1 bottom]
    set x [expr {$top_x0 + 13 * [fet_step 1 1]}]
    set mc1 [fet mc1 pfet_01v8 $x [expr {$top_b - 0.5}] 10 10 1 bottom]
    set x [expr {$x + [fet_step 10 1]}]
    set cells {}
    for {set i 1} {$i <= 4} {incr i} {
        lappend cells m5_$i {VDD Z} VBPL
    }
    set source_row [fet_row $cells pfet_01v8 $x [expr {$top_b - 0.5}] 4 1 1 bottom]
    set top_right [expr {$x + 4 * [fet_step 1 1]}]
    set top_ring_top [expr {$top_b + 10 + $ring_gap + $ring_w}]
    set top_ring_x0 [expr {$top_x0 + 0.18 - $ring_gap - $ring_w}]
    set top_ring_x1 [expr {$top_right - 0.18 + $ring_gap + $ring_w}]

    # VDD strips up to the ring
    set top_cells [dict merge $tail_row $source_row [dict create mc1 [list $mc1 {VDD VDD} VBPL]]]
    dict for {name cell} $top_cells {
        lassign $cell geometry nets
        set k 0
        foreach net $nets {
            if {$net eq "VDD"} {
                set x [strip $geometry $k]
                draw m1 [expr {$x - 0.115}] [lindex $geometry 3] [expr {$x + 0.115}] [expr {$top_ring_top - 0.3}]
            }
            incr k
        }
    }

    # VBPL bar over XM0, XMC1 and XM5, down to the channel on metal3 over XMC1
    set bar_y0 [expr {$top_b - 0.44}]
    set bar_y1 [expr {$top_b - 0.16}]
    draw m1 [expr {$top_x0 + 0.4}] $bar_y0 [expr {[lindex [dict get $source_row m5_4] 0 2] - 0.22}] $bar_y1
    set vbpl_x [expr {([lindex $mc1 0] + [lindex $mc1 2]) / 2}]
    draw m1 [expr {$vbpl_x - 0.3}] [expr {$bar_y0 - 0.5}] [expr {$vbpl_x + 0.3}] $bar_y1
    contacts $vbpl_x [expr {$bar_y0 - 0.3}] 0.3 0.3 1 3
    contacts $vbpl_x $vbpl_y 0.4 0.4 2 3
    draw m3 [expr {$vbpl_x - 0.3}] $vbpl_y [expr {$vbpl_x + 0.3}] [expr {$bar_y0 - 0.3}]

    # TAIL line over XM0 and down to the pair
    set tail_y [expr {$top_b + 2.0}]
    lassign [strip_span $tail_row TAIL] low high
    strip_line $tail_row TAIL [expr {$low - 0.3}] [expr {$high + 0.3}] $tail_y 1.0
    foreach x [list [expr {$centre - 1.5}] [expr {$centre + 1.5}]] {
        contacts $x $tail_y 0.4 0.4 2 3
        contacts $x $ptail_y 0.4 0.4 2 3
        draw m3 [expr {$x - 0.3}] $ptail_y [expr {$x + 0.3}] $tail_y
    }

    # Z over XM5 and down past its last strip to the channel
    lassign [strip_span $source_row Z] low high
    set z_drop_x [expr {$high + 0.8}]
    strip_line $source_row Z [expr {$low - 0.3}] [expr {$z_drop_x + 0.3}] $tail_y 1.0
    contacts $z_drop_x $tail_y 0.4 0.4 2 3
    contacts $z_drop_x $z_y 0.4 0.4 2 3
    draw m3 [expr {$z_drop_x - 0.3}] $z_y [expr {$z_drop_x + 0.3}] $tail_y

    draw nwell [expr {$top_ring_x0 - 0.4}] [expr {$top_ring_bottom - 0.4}] [expr {$top_ring_x1 + 0.4}] [expr {$top_ring_top + 0.4}]
    tap_ring nsd nsc $top_ring_x0 $top_ring_bottom $top_ring_x1 $top_ring_top $ring_w

    # channel line and the drops to XM6, XM7 and XM8
    draw m2 [expr {$x_z - 0.3}] [expr {$z_y - 0.25}] [expr {$z_drop_x + 0.3}] [expr {$z_y + 0.25}]
    contacts $x_z $z_y 0.4 0.4 2 3
    draw m3 [expr {$x_z - 0.3}] [expr {min($z6_y, $z8_y)}] [expr {$x_z + 0.3}] $z_y
    draw m3 [expr {$x_out - 0.3}] $out8_y [expr {$x_out + 0.3}] $out7_y

    # XR1 STANDING AT THE RIGHT: VBPL at the top, VBP at the bottom
    set res_x [expr {max($top_ring_x1 + 3.9, $m7_ring_x1 + 3.0)}]
    set res_len [expr {$size(res_l) + 4.16}]
    set res_top [expr {$top_ring_top}]
    set res_bottom [expr {$res_top - $res_len}]
    put r1 [expr {$res_x - 0.5}] $res_bottom sky130::sky130_fd_pr__res_high_po_0p69 w 1 l $size(res_l) wmax 1 guard 0
    set vbpl_head [expr {$res_top - 1.08}]
    set vbp_head [expr {$res_bottom + 1.08}]
    contacts $res_x $vbpl_head 0.3 0.3 1 3
    draw m2 [expr {$vbpl_x - 0.25}] [expr {$vbpl_y - 0.25}] [expr {$res_x + 0.3}] [expr {$vbpl_y + 0.25}]
    contacts $res_x $vbpl_y 0.4 0.4 2 3
    draw m3 [expr {$res_x - 0.3}] $vbpl_y [expr {$res_x + 0.3}] $vbpl_head
    contacts $res_x $vbp_head 0.3 0.3 1 2

    # SUBSTRATE RING
    set sub_x1 [expr {$res_x + 0.5 + 0.2 + $sub_gap + $ring_w}]
    set sub_top [expr {$top_ring_top + 0.4 + $sub_gap + $ring_w}]
    set sub_bottom [expr {min(0.0, $res_bottom - 0.2 - $sub_gap - $ring_w)}]
    tap_ring psd psc 0 $sub_bottom $sub_x1 $sub_top $ring_w

    # PORTS
    set edge_x1 [expr {$sub_x1 + 1.0}]
    port_pin INP m2 $edge_x0 [expr {$inp_y - $line_h / 2}] [expr {$edge_x0 + 1.0}] [expr {$inp_y + $line_h / 2}]
    port_pin INN m2 $edge_x0 [expr {$inn_y - $line_h / 2}] [expr {$edge_x0 + 1.0}] [expr {$inn_y + $line_h / 2}]
    draw m2 [expr {$res_x - 0.3}] [expr {$vbp_head - 0.3}] $edge_x1 [expr {$vbp_head + 0.3}]
    port_pin VBP m2 [expr {$edge_x1 - 1.0}] [expr {$vbp_head - 0.3}] $edge_x1 [expr {$vbp_head + 0.3}]
    port_pin OUT m3 [expr {$x_out - 0.3}] [expr {$out8_y - 0.3}] [expr {$x_out + 0.3}] [expr {$out8_y + 0.3}]
    port_pin VDD m1 [expr {$top_ring_x0 + 2}] [expr {$top_ring_top - $ring_w}] [expr {$top_ring_x0 + 6}] $top_ring_top
    port_pin VSS m1 2 $sub_bottom 6 [expr {$sub_bottom + $ring_w}]
    port_pin VDDO m1 [expr {$m7_ring_x0 + 0.5}] [expr {$m7_ring_top - $ring_w}] [expr {$m7_ring_x1 - 0.5}] $m7_ring_top
    port_pin VSSO m2 [expr {$vsso_x - 0.25}] [expr {$vsso_y - 0.25}] [expr {$vsso_x + 0.25}] [expr {$vsso_y + 0.25}]
}
