# The kit's FET generator with guard 0 puts source and drain strip k at
# 0.21 um + k (L + 0.29 um) from the cell's left edge, gate pad f at 0.49 um
# + f (L + 0.29 um), and a row of gate pads takes 0.5 um of the cell's height
# against 0.31 um without one.
set strip_x0 0.21
set strip_wd 0.23
set pad_x0 0.49

# DRAWING
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw {layer x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

# contacts from metal level "from" up to level "to" (0 is li), centred on x y
proc contacts {x y w h from to} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        draw [lindex $metals $level] [expr {$x - $w / 2 - 0.1}] [expr {$y - $h / 2 - 0.1}] \
            [expr {$x + $w / 2 + 0.1}] [expr {$y + $h / 2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        draw [lindex $cuts $level] [expr {$x - $w / 2}] [expr {$y - $h / 2}] \
            [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
}

# one straight tap on li and, unless bare, metal1
proc tap_strip {diffusion contact x0 y0 x1 y1 {bare 0}} {
    set inset [expr {min(abs($x1 - $x0), abs($y1 - $y0)) / 4}]
    draw $diffusion $x0 $y0 $x1 $y1
    draw li $x0 $y0 $x1 $y1
    draw $contact [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $inset}] \
        [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $inset}]
    if {!$bare} {
        draw m1 $x0 $y0 $x1 $y1
        draw mcon [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $inset}] \
            [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $inset}]
    }
}

proc tap_ring {diffusion contact x0 y0 x1 y1 width} {
    tap_strip $diffusion $contact $x0 $y0 $x1 [expr {$y0 + $width}]
    tap_strip $diffusion $contact $x0 [expr {$y1 - $width}] $x1 $y1
    tap_strip $diffusion $contact $x0 $y0 [expr {$x0 + $width}] $y1
    tap_strip $diffusion $contact [expr {$x1 - $width}] $y0 $x1 $y1
}

# class and use only where a class is given
proc port_pin {name layer x0 y0 x1 y1 {class {}} {use signal}} {
    draw $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make
    if {$class ne {}} {
        port class $class
        port use $use
    }
}

# KIT DEVICES
proc put {name x y device args} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell $device $name {*}$args
    select cell $name
}

proc strip_x {origin pitch k} {
    global strip_x0 strip_wd
    return [expr {$origin + $strip_x0 + $strip_wd / 2 + $k * $pitch}]
}

proc pad_left {origin pitch f} {
    global pad_x0
    return [expr {$origin + $pad_x0 + $f * $pitch}]
}

proc pad_right {origin pitch length f} {
    global pad_x0
    return [expr {$origin + $pad_x0 + $length - 0.04 + $f * $pitch}]
}

# via1 from a source or drain strip to the metal2 strap centred on y
proc strap_via {x y} {
    global strap_h
    draw m1 [expr {$x - 0.16}] [expr {$y - $strap_h / 2}] [expr {$x + 0.16}] [expr {$y + $strap_h / 2}]
    draw via1 [expr {$x - 0.13}] [expr {$y - $strap_h / 2 + 0.06}] [expr {$x + 0.13}] [expr {$y + $strap_h / 2 - 0.06}]
}

# metal1 stub from y0 to y1 with a via1 onto the metal2 line from line0 to line1
proc stub {x y0 y1 line0 line1} {
    draw m1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    draw via1 [expr {$x - 0.15}] [expr {$line0 + 0.1}] [expr {$x + 0.15}] [expr {$line1 - 0.1}]
}

# INPUT PAIR
# Cross-quad pfet pair of the first stages, drawn from the cell's own sizes and
# floor plan. Each row is one generator cell with its dummy fingers at both
# ends. The upper row's left half and the lower row's right half take the
# upper gate line, the other two halves the lower line. Returns the upper
# line's y0 y1 and the lower line's y0 y1.
proc input_pair {} {
    global row_w finger_w pair_l row_nf drain_metal low_row_y high_row_y row_h \
        tail_ring_x tail_ring_bottom tail_ring_top ring_w gate_centre \
        dummy_nf pair_straps strap_h pair_pitch axis_strip strip_wd half_nf half_centre \
        edge trunk_w trunk_high_x trunk_low_x bar_n_y bar_p_y

    set row_x0 [expr {-$row_w / 2}]
    set pair_args [list w $finger_w l $pair_l nf $row_nf guard 0 viasrc $drain_metal]
    put pair_low $row_x0 $low_row_y sky130::sky130_fd_pr__pfet_01v8_lvt {*}$pair_args topc 1 botc 0
    put pair_high $row_x0 $high_row_y sky130::sky130_fd_pr__pfet_01v8_lvt {*}$pair_args topc 0 botc 1

    # well tied to TAIL, with a bare tap in the gate channel for latch-up
    draw nwell [expr {-$tail_ring_x - 0.4}] [expr {$tail_ring_bottom - 0.4}] \
        [expr {$tail_ring_x + 0.4}] [expr {$tail_ring_top + 0.4}]
    tap_ring nsd nsc [expr {-$tail_ring_x}] $tail_ring_bottom $tail_ring_x $tail_ring_top $ring_w
    tap_strip nsd nsc [expr {-$tail_ring_x + 0.1}] [expr {$gate_centre - 0.3}] \
        [expr {$tail_ring_x - 0.1}] [expr {$gate_centre + 0.3}] 1

    # straps: even ones TAIL across the row, odd ones drain on each half
    set first_drain [expr {$dummy_nf + 1}]
    set last_drain [expr {$row_nf - $dummy_nf - 1}]
    foreach {row strip_y0} [list low [expr {$low_row_y + 0.31}] high [expr {$high_row_y + 0.5}]] {
        for {set i 0} {$i < $pair_straps} {incr i} {
            set y [expr {$strip_y0 + ($i + 0.5) * $finger_w / $pair_straps}]
            set ${row}_strap_$i $y
            if {$i % 2 == 0} {
                draw m2 [expr {-$tail_ring_x}] [expr {$y - $strap_h / 2}] $tail_ring_x [expr {$y + $strap_h / 2}]
                for {set k 0} {$k <= $row_nf} {incr k} {
                    if {$k < $first_drain || $k > $last_drain || ($k - $dummy_nf) % 2 == 0} {
                        strap_via [strip_x $row_x0 $pair_pitch $k] $y
                    }
                }
                foreach side {-1 1} {
                    set x [expr {$side * ($tail_ring_x - $ring_w / 2)}]
                    draw via1 [expr {$x - 0.15}] [expr {$y - $strap_h / 2 + 0.06}] [expr {$x + 0.15}] [expr {$y + $strap_h / 2 - 0.06}]
                }
            } else {
                foreach {from to} [list $first_drain [expr {$axis_strip - 1}] [expr {$axis_strip + 1}] $last_drain] {
                    draw m2 [expr {[strip_x $row_x0 $pair_pitch $from] - 0.3}] [expr {$y - $strap_h / 2}] \
                        [expr {[strip_x $row_x0 $pair_pitch $to] + 0.3}] [expr {$y + $strap_h / 2}]
                    for {set k $from} {$k <= $to} {incr k 2} {
                        strap_via [strip_x $row_x0 $pair_pitch $k] $y
                    }
                }
            }
        }
    }

    # dummy gates tied to their own strips, on li because metal1 stops short of
    # the ends of every other strip
    foreach {pad_y0 pad_y1 strip_y} [list \
            [expr {$low_row_y + $row_h - 0.295}] [expr {$low_row_y + $row_h - 0.065}] [expr {$low_row_y + $row_h - 0.6}] \
            [expr {$high_row_y + 0.065}] [expr {$high_row_y + 0.295}] [expr {$high_row_y + 0.6}]] {
        set ends [list \
            [expr {[strip_x $row_x0 $pair_pitch 0] - $strip_wd / 2}] [pad_right $row_x0 $pair_pitch $pair_l [expr {$dummy_nf - 1}]] \
            0 [expr {$dummy_nf - 1}] \
            [pad_left $row_x0 $pair_pitch [expr {$row_nf - $dummy_nf}]] [expr {[strip_x $row_x0 $pair_pitch $row_nf] + $strip_wd / 2}] \
            [expr {$row_nf - $dummy_nf + 1}] $row_nf]
        foreach {x0 x1 from to} $ends {
            foreach layer {li m1} {
                draw $layer $x0 $pad_y0 $x1 $pad_y1
                for {set k $from} {$k <= $to} {incr k} {
                    set x [strip_x $row_x0 $pair_pitch $k]
                    draw $layer [expr {$x - $strip_wd / 2}] $pad_y0 [expr {$x + $strip_wd / 2}] $strip_y
                }
            }
        }
    }

    # gate lines, crossing in the gate channel
    set upper_y0 [expr {$gate_centre + 0.55}]
    set upper_y1 [expr {$gate_centre + 1.05}]
    set lower_y0 [expr {$gate_centre - 1.05}]
    set lower_y1 [expr {$gate_centre - 0.55}]
    set high_bar_y0 [expr {$high_row_y - 0.25}]
    set high_bar_y1 [expr {$high_row_y + 0.295}]
    set low_bar_y0 [expr {$low_row_y + $row_h - 0.295}]
    set low_bar_y1 [expr {$low_row_y + $row_h + 0.25}]
    foreach first [list $dummy_nf [expr {$dummy_nf + $half_nf}]] {
        set x0 [pad_left $row_x0 $pair_pitch $first]
        set x1 [pad_right $row_x0 $pair_pitch $pair_l [expr {$first + $half_nf - 1}]]
        draw m1 $x0 $high_bar_y0 $x1 $high_bar_y1
        draw m1 $x0 $low_bar_y0 $x1 $low_bar_y1
    }
    set gate_offsets {}
    foreach step {-2 -1 0 1 2} {
        lappend gate_offsets [expr {0.38 * $step * $half_centre}]
    }
    foreach offset $gate_offsets {
        set x [expr {$half_centre + $offset}]
        # left halves, each to its own row's line
        stub [expr {-$x}] $upper_y0 $high_bar_y1 $upper_y0 $upper_y1
        stub [expr {-$x}] $low_bar_y0 $lower_y1 $lower_y0 $lower_y1
        # right halves, each crossing the other line
        stub $x $lower_y0 $high_bar_y1 $lower_y0 $lower_y1
        stub [expr {$x + 1.0}] $low_bar_y0 $upper_y1 $upper_y0 $upper_y1
    }
    draw m2 [expr {-$edge}] $upper_y0 [expr {1.76 * $half_centre + 1.4}] $upper_y1
    draw m2 [expr {-1.76 * $half_centre - 0.4}] $lower_y0 $edge $lower_y1

    # The upper row's drains leave on metal3 at +-trunk_high_x, the lower row's
    # at +-trunk_low_x. Metal2 bars join them below the pair, and each straight
    # trunk crosses the other's bar.
    set trunks [list \
        [expr {-$trunk_high_x}] high $bar_n_y \
        $trunk_low_x low $bar_n_y \
        [expr {-$trunk_low_x}] low $bar_p_y \
        $trunk_high_x high $bar_p_y]
    foreach {x row bar_y} $trunks {
        set top [set ${row}_strap_[expr {$pair_straps - 2}]]
        draw m3 [expr {$x - $trunk_w / 2}] [expr {$bar_y - 0.5}] [expr {$x + $trunk_w / 2}] [expr {$top + $strap_h / 2}]
        for {set i 1} {$i < $pair_straps} {incr i 2} {
            set y [set ${row}_strap_$i]
            draw via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        }
        draw via2 [expr {$x - 0.35}] [expr {$bar_y - 0.35}] [expr {$x + 0.35}] [expr {$bar_y + 0.35}]
    }
    draw m2 [expr {-$trunk_high_x - 0.5}] [expr {$bar_n_y - 0.5}] [expr {$trunk_low_x + 0.5}] [expr {$bar_n_y + 0.5}]
    draw m2 [expr {-$trunk_low_x - 0.5}] [expr {$bar_p_y - 0.5}] [expr {$trunk_high_x + 0.5}] [expr {$bar_p_y + 0.5}]
    return [list $upper_y0 $upper_y1 $lower_y0 $lower_y1]
}

# TAIL ROW
# One row of the tail source with its VDD strap below, from strap_x0 across
# the VDD ring, its TAIL strap above with via2 at each of tail_lines, and its
# gate bar out to gate_x0. Returns the y of the VDD and TAIL straps and the
# bottom of the gate bar.
proc tail_row {name x0 y0 strap_x0 gate_x0} {
    global tail_w tail_l tail_nf tail_pitch tail_lines strap_h vdd_ring_x ring_w

    put $name $x0 $y0 sky130::sky130_fd_pr__pfet_01v8 \
        w $tail_w l $tail_l nf $tail_nf guard 0 topc 1 botc 0
    set vdd_y [expr {$y0 + 0.31 + 1.0}]
    set tail_y [expr {$y0 + 0.31 + $tail_w - 1.0}]
    draw m2 $strap_x0 [expr {$vdd_y - $strap_h / 2}] $vdd_ring_x [expr {$vdd_y + $strap_h / 2}]
    foreach side {-1 1} {
        set x [expr {$side * ($vdd_ring_x - $ring_w / 2)}]
        draw via1 [expr {$x - 0.15}] [expr {$vdd_y - $strap_h / 2 + 0.06}] [expr {$x + 0.15}] [expr {$vdd_y + $strap_h / 2 - 0.06}]
    }
    draw m2 [expr {[strip_x $x0 $tail_pitch 1] - 0.3}] [expr {$tail_y - $strap_h / 2}] \
        [expr {[strip_x $x0 $tail_pitch [expr {$tail_nf - 1}]] + 0.3}] [expr {$tail_y + $strap_h / 2}]
    for {set k 0} {$k <= $tail_nf} {incr k} {
        strap_via [strip_x $x0 $tail_pitch $k] [expr {$k % 2 ? $tail_y : $vdd_y}]
    }
    foreach x $tail_lines {
        draw via2 [expr {$x - 0.35}] [expr {$tail_y - 0.35}] [expr {$x + 0.35}] [expr {$tail_y + 0.35}]
    }

    set pad_y0 [expr {$y0 + 0.31 + $tail_w + 0.205}]
    draw m1 $gate_x0 $pad_y0 [pad_right $x0 $tail_pitch $tail_l [expr {$tail_nf - 1}]] [expr {$pad_y0 + 0.48}]
    return [list $vdd_y $tail_y $pad_y0]
}
