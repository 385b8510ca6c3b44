# TRACK BANKS
# banks(NAME) lists a bank's nets from the bottom up, bank_y(NAME) is the
# centre of its first track.
proc track_y {bank net} {
    global banks bank_y track_pitch
    set index [lsearch -exact $banks($bank) $net]
    if {$index < 0} {
        error "no track for $net in bank $bank"
    }
    return [expr {$bank_y($bank) + $index * $track_pitch}]
}

# Every metal3 column is kept with the banks it lands on, so that columns of
# two nets that come closer than the metal3 rules allow stop the script.
set columns {}

proc column {net landings x y0 y1} {
    global columns
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    foreach {other_net other_landings other_x other_low other_high} $columns {
        if {$other_net ne $net && abs($other_x - $x) < 0.95 \
                && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
            error "column of $net at $x meets $other_net at $other_x"
        }
    }
    lappend columns $net $landings $x $low $high
    draw m3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
}

# metal3 column from a landing at x y to the net's track, with its via2
proc drop {bank net x y} {
    set ty [track_y $bank $net]
    contacts $x $ty 0.4 0.4 2 3
    column $net [list $bank] $x $y $ty
}

# metal3 column from a net's track in one bank to its track in the other
proc join_banks {net x low_bank high_bank} {
    set y0 [track_y $low_bank $net]
    set y1 [track_y $high_bank $net]
    contacts $x $y0 0.4 0.4 2 3
    contacts $x $y1 0.4 0.4 2 3
    column $net [list $low_bank $high_bank] $x $y0 $y1
}

# Each track runs between its outermost columns, or from x0 to x1 where given.
# Returns the left end of every track drawn, by net.
proc draw_tracks {bank {wide_nets {}} {x0 0} {x1 0}} {
    global banks columns track_h
    set ends {}
    foreach net $banks($bank) {
        set low 1e9
        set high -1e9
        foreach {column_net landings x y0 y1} $columns {
            if {$column_net eq $net && [lsearch -exact $landings $bank] >= 0} {
                set low [expr {min($low, $x - 0.3)}]
                set high [expr {max($high, $x + 0.3)}]
            }
        }
        if {[lsearch -exact $wide_nets $net] >= 0} {
            set low $x0
            set high $x1
        }
        if {$low > $high} {
            continue
        }
        set y [track_y $bank $net]
        draw m2 $low [expr {$y - $track_h / 2}] $high [expr {$y + $track_h / 2}]
        lappend ends $net $low
    }
    return $ends
}

# nets with columns in both banks
proc shared_nets {bank_a bank_b} {
    global columns banks
    set shared {}
    foreach net $banks($bank_a) {
        set in_a 0
        set in_b 0
        foreach {column_net landings x y0 y1} $columns {
            if {$column_net eq $net} {
                if {[lsearch -exact $landings $bank_a] >= 0} {
                    set in_a 1
                }
                if {[lsearch -exact $landings $bank_b] >= 0} {
                    set in_b 1
                }
            }
        }
        if {$in_a && $in_b} {
            lappend shared $net
        }
    }
    return $shared
}

# UNITS
# One kit FET with its gate toward the bank (side 1: bank above, nfet upright;
# side -1: bank below, pfet with its pads underneath). near is the diffusion
# edge toward the bank. The gate bar lands above its centre, sources and
# drains beside the unit, and each terminal drops to its track. Returns the
# diffusion's right edge and how far the unit reaches from near.
proc place_unit {bank side name model left near w l nf source gate drain} {
    set pitch [expr {$l + 0.29}]
    set right [expr {$left + $nf * $pitch + 0.29}]
    if {$side > 0} {
        set bottom [expr {$near - $w}]
        set top $near
        put $name $left [expr {$bottom - 0.13}] sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 1 botc 0
    } else {
        set bottom $near
        set top [expr {$near + $w}]
        put $name [expr {$left - 0.18}] [expr {$near - 0.5}] sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 0 botc 1
    }
    set far [expr {$side > 0 ? $bottom : $top}]

    # gate
    set gate_x [expr {($left + $right) / 2}]
    draw m1 [expr {$left + 0.22}] [expr {$near + $side * 0.16}] [expr {$right - 0.22}] [expr {$near + $side * 0.44}]
    draw m1 [expr {$gate_x - 0.3}] [expr {$near + $side * 0.16}] [expr {$gate_x + 0.3}] [expr {$near + $side * 1.2}]
    contacts $gate_x [expr {$near + $side * 0.9}] 0.4 0.4 1 3
    drop $bank $gate [expr {$gate_x}] [expr {$near + $side * 0.9}]

    set first [expr {$left + 0.145}]
    set last [expr {$first + $nf * $pitch}]
    if {$w < 3.0} {
        # narrow single finger: both strips out past the far edge
        set drain_x [expr {$first + $pitch}]
        set pad_y [expr {$far - $side * 1.0}]
        set jog_y0 [expr {$far - $side * 1.3}]
        set jog_y1 [expr {$far - $side * 0.7}]
        draw m1 [expr {$first - 0.115}] $jog_y0 [expr {$first + 0.115}] $far
        draw m1 [expr {$first - 1.3}] $jog_y0 [expr {$first + 0.115}] $jog_y1
        draw m1 [expr {$drain_x - 0.115}] $jog_y0 [expr {$drain_x + 0.115}] $far
        draw m1 [expr {$drain_x - 0.115}] $jog_y0 [expr {$drain_x + 1.3}] $jog_y1
        contacts [expr {$first - 1.0}] $pad_y 0.4 0.4 1 3
        contacts [expr {$drain_x + 1.0}] $pad_y 0.4 0.4 1 3
        drop $bank $source [expr {$first - 1.0}] $pad_y
        drop $bank $drain [expr {$drain_x + 1.0}] $pad_y
        return [list $right [expr {$w + 1.3}]]
    }

    # sources (even strips) on a low strap to the left, drains (odd strips) on a high one to the right
    set low_y [expr {$bottom + 1.0}]
    set high_y [expr {$top - 1.0}]
    draw m2 [expr {$left - 1.3}] [expr {$low_y - 0.5}] [expr {$last + 0.3}] [expr {$low_y + 0.5}]
    draw m2 [expr {$first + $pitch - 0.3}] [expr {$high_y - 0.5}] [expr {$right + 1.3}] [expr {$high_y + 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        strap_via [expr {$first + $k * $pitch}] [expr {$k % 2 ? $high_y : $low_y}]
    }
    contacts [expr {$left - 1.0}] $low_y 0.4 0.4 2 3
    contacts [expr {$right + 1.0}] $high_y 0.4 0.4 2 3
    drop $bank $source [expr {$left - 1.0}] $low_y
    drop $bank $drain [expr {$right + 1.0}] $high_y
    return [list $right $w]
}

# Units left to right from x, each {name model w l nf source gate drain}, a
# fixed gap between diffusions. Returns the last right edge and the furthest
# reach from near.
proc place_units {bank side near x units} {
    global unit_gap
    set reach 0
    set left $x
    foreach unit $units {
        lassign [place_unit $bank $side {*}[lrange $unit 0 1] $left $near {*}[lrange $unit 2 end]] right unit_reach
        set reach [expr {max($reach, $unit_reach)}]
        set left [expr {$right + $unit_gap}]
    }
    return [list $right $reach]
}

# WELLS
# n-well and tie ring round units from x0 to x1 above near, tied to net. The
# ring's lower left corner drops to the net's track.
proc well_ring {bank net x0 x1 near reach} {
    global ring_w
    set ring_x0 [expr {$x0 - 1.9 - $ring_w}]
    set ring_x1 [expr {$x1 + 1.9 + $ring_w}]
    set ring_y0 [expr {$near - 1.8 - $ring_w}]
    set ring_y1 [expr {$near + $reach + 0.6 + $ring_w}]
    draw nwell [expr {$ring_x0 - 0.4}] [expr {$ring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$ring_y1 + 0.4}]
    tap_ring nsd nsc $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_w
    set x [expr {$ring_x0 + $ring_w / 2}]
    set y [expr {$ring_y0 + $ring_w / 2}]
    contacts $x $y 0.3 0.3 1 3
    drop $bank $net $x $y
    return [list $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

# RESISTORS
# A kit res_high_po along x, its poly from x0 and centred on y. Returns the x of
# its two contacts.
proc put_resistor {name model w l x0 y} {
    put $name 0 0 sky130::sky130_fd_pr__$model w $w l $l wmax $w guard 0
    clockwise 90
    select cell $name
    move to [on_grid [expr {$x0 - 0.2}]] [on_grid [expr {$y - $w / 2 - 0.2}]]
    return [list [expr {$x0 + 1.08}] [expr {$x0 + $l + 4.16 - 1.08}]]
}
