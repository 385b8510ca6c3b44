# Rows of single-finger kit FETs with a metal2 track channel between them, for
# the static CMOS cells. Sourced after layout/device_procs.tcl.
#
# nfets sit in the lower row with their gate pad on top and pfets in the upper
# row with theirs below, so every gate faces the channel. A source or drain on
# its row's rail runs straight to it on metal1. Every other terminal gets a
# landing up to metal3 beside its device, and a metal3 column joins the
# landing to its net's metal2 track. Columns of the two rows may share an x,
# so a net whose column comes up from below at the x of another's coming down
# from above takes the lower track. Tracks are packed left edge first within
# that order, so short local nets share a level.

set column_room 0.95   ;# metal3 column to column of another net
set track_pitch 1.0
set track_h 0.6
set rail_w 0.8
set fets {}
set columns {}         ;# net x row, for every column of both rows
set drops {}           ;# net x y, every landing to join to its track
foreach row {n p} {
    set row_cursor($row) {}    ;# right edge of the row's last diffusion
    set row_last($row) {}      ;# net of its right landing, none on the rail
}

# COLUMN PLANNING
# Two columns of one net either line up or keep the same room as two nets,
# in a row or across the rows, because their track pads would leave a gap
# under the metal3 spacing. Columns of two nets across the rows are ordered
# by the tracks instead.
proc column_clear {net x row} {
    global columns column_room
    foreach {other_net other_x other_row} $columns {
        set distance [expr {abs($x - $other_x)}]
        if {$distance >= $column_room || ($other_row ne $row && $other_net ne $net)} {
            continue
        }
        if {$other_net ne $net || $distance > 0.005} {
            return 0
        }
    }
    return 1
}

# a column up from below the lower row, such as a resistor head's
proc reserve {net x} {
    global columns
    if {![column_clear $net $x n]} {
        error "column of $net at $x meets another"
    }
    lappend columns $net $x n
}

# the columns of one device at diffusion left edge "left": net and x of each
proc fet_columns {row left l source gate drain} {
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set first [expr {$left + 0.145}]
    set last [expr {$first + $l + 0.29}]
    set result [list $gate [expr {($first + $last) / 2}]]
    if {$source ne $rail} {
        lappend result $source [expr {$first - 1.0}]
    }
    if {$drain ne $rail} {
        lappend result $drain [expr {$last + 1.0}]
    }
    return $result
}

# Place one device after the last of its row, moved on until none of its
# columns meets another in the row. The room between diffusions is 1.71 um
# where the two share a landing, 2.7 um for two landings, 1.45 um for a
# landing beside a rail strip and 1.0 um for two rail strips. Drawn later by
# draw_rows, as the kit's nfet_01v8 or pfet_01v8 unless a flavour is given
# (lvt).
proc fet {name row w l source gate drain {flavour {}}} {
    global row_cursor row_last fets columns
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set left_net [expr {$source eq $rail ? "" : $source}]
    set previous $row_last($row)
    if {$row_cursor($row) eq ""} {
        set left 0.0
    } elseif {$previous ne "" && $left_net eq $previous} {
        set left [expr {$row_cursor($row) + 1.71}]
    } elseif {$previous ne "" && $left_net ne ""} {
        set left [expr {$row_cursor($row) + 2.7}]
    } elseif {$previous ne "" || $left_net ne ""} {
        set left [expr {$row_cursor($row) + 1.45}]
    } else {
        set left [expr {$row_cursor($row) + 1.0}]
    }
    while 1 {
        set clear 1
        set device_columns [fet_columns $row $left $l $source $gate $drain]
        foreach {net x} $device_columns {
            if {![column_clear $net $x $row]} {
                set clear 0
                break
            }
        }
        if {$clear && $row eq "p" && ![acyclic [concat [track_order] [track_order $device_columns]]]} {
            set clear 0
        }
        if {$clear} {
            break
        }
        set left [expr {$left + 0.05}]
    }
    return [fet_at $name $row [on_grid $left] $w $l $source $gate $drain $flavour]
}

# one device at a given diffusion left edge, as for a mirrored pair
proc fet_at {name row left w l source gate drain {flavour {}}} {
    global row_cursor row_last fets columns
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set device_columns [fet_columns $row $left $l $source $gate $drain]
    foreach {net x} $device_columns {
        if {![column_clear $net $x $row]} {
            error "column of $net at $x of $name meets another"
        }
    }
    if {$row eq "p" && ![acyclic [concat [track_order] [track_order $device_columns]]]} {
        error "$name leaves no order for the tracks"
    }
    foreach {net x} $device_columns {
        lappend columns $net $x $row
    }
    lappend fets [list $name $row $w $l $left $source $gate $drain $flavour]
    set right [expr {$left + $l + 0.58}]
    if {$row_cursor($row) eq "" || $right > $row_cursor($row)} {
        set row_cursor($row) $right
        set row_last($row) [expr {$drain eq $rail ? "" : $drain}]
    }
    return $left
}

# TRACK ORDER
# Pairs of nets "lower upper" where a lower-row column of the first meets an
# upper-row column of the second: of the planned columns, or of the given
# upper-row columns (net x ...) against the planned lower row.
proc track_order {{upper {}}} {
    global columns column_room
    if {$upper eq ""} {
        foreach {net x row} $columns {
            if {$row eq "p"} {
                lappend upper $net $x
            }
        }
    }
    set pairs {}
    foreach {up_net up_x up_row} $columns {
        if {$up_row ne "n"} {
            continue
        }
        foreach {down_net down_x} $upper {
            if {$down_net ne $up_net && abs($up_x - $down_x) < $column_room} {
                lappend pairs $up_net $down_net
            }
        }
    }
    return $pairs
}

# whether the pairs allow an order, by taking away nets with nothing under them
proc acyclic {pairs} {
    while {[llength $pairs] > 0} {
        set uppers {}
        foreach {lower upper} $pairs {
            lappend uppers $upper
        }
        set kept {}
        foreach {lower upper} $pairs {
            if {[lsearch -exact $uppers $lower] >= 0} {
                lappend kept $lower $upper
            }
        }
        if {[llength $kept] == [llength $pairs]} {
            return 0
        }
        set pairs $kept
    }
    return 1
}

# TRACK PACKING
# Each net's track spans its outermost columns. Returns the number of levels.
proc plan_tracks {} {
    global columns track_level track_span column_room
    array unset track_span
    array unset track_level
    array unset lower
    foreach {net x row} $columns {
        if {[info exists track_span($net)]} {
            lassign $track_span($net) low high
            set track_span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set track_span($net) [list $x $x]
        }
        set lower($net) {}
    }
    foreach {under over} [track_order] {
        lappend lower($over) $under
    }

    # leftmost ready net first, each at the lowest free level above all that must lie under it
    set remaining [array names track_span]
    set levels 0
    while {[llength $remaining] > 0} {
        set best ""
        foreach net $remaining {
            set ready 1
            foreach under $lower($net) {
                if {![info exists track_level($under)]} {
                    set ready 0
                }
            }
            if {$ready && ($best eq "" || [lindex $track_span($net) 0] < [lindex $track_span($best) 0])} {
                set best $net
            }
        }
        if {$best eq ""} {
            error "the tracks of $remaining must each lie under another"
        }
        set level 0
        foreach under $lower($best) {
            set level [expr {max($level, $track_level($under) + 1)}]
        }
        lassign $track_span($best) low high
        while 1 {
            set free 1
            foreach other [array names track_level] {
                lassign $track_span($other) other_low other_high
                if {$track_level($other) == $level && $low < $other_high + 0.9 && $high > $other_low - 0.9} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr level
        }
        set track_level($best) $level
        set levels [expr {max($levels, $level + 1)}]
        set remaining [lsearch -all -inline -not -exact $remaining $best]
    }
    return $levels
}

proc track_y {net} {
    global track_level channel_y0 track_pitch
    if {![info exists track_level($net)]} {
        error "no track for $net"
    }
    return [expr {$channel_y0 + $track_level($net) * $track_pitch}]
}

proc tallest {row} {
    global fets
    set height 0
    foreach device $fets {
        if {[lindex $device 1] eq $row} {
            set height [expr {max($height, [lindex $device 2])}]
        }
    }
    return $height
}

# Row heights from the devices and the channel from plan_tracks: sets the
# rails, rows and channel bottom to top from the VSS rail's bottom at y0.
proc plan_rows {y0} {
    global rail_w vss_y0 vss_y1 n_row_y channel_y0 p_row_y vdd_y0 vdd_y1 track_pitch
    set levels [plan_tracks]
    set vss_y0 $y0
    set vss_y1 [expr {$y0 + $rail_w}]
    set n_row_y [expr {$vss_y1 + 1.6}]
    set channel_y0 [expr {$n_row_y + [tallest n] + 1.8}]
    set p_row_y [expr {$channel_y0 + ($levels - 1) * $track_pitch + 1.8}]
    set vdd_y0 [expr {$p_row_y + [tallest p] + 1.6}]
    set vdd_y1 [expr {$vdd_y0 + $rail_w}]
}

# DRAWING
# metal1 from a strip out to a landing on the outer side, and the landing
proc strip_landing {net strip_x side y_strip y_jog0 y_jog1} {
    global drops
    set landing_x [expr {$strip_x + $side * 1.0}]
    draw m1 [expr {$strip_x - 0.115}] [expr {min($y_strip, $y_jog0)}] [expr {$strip_x + 0.115}] [expr {max($y_strip, $y_jog1)}]
    draw m1 [expr {$strip_x - $side * 0.115}] $y_jog0 [expr {$landing_x + $side * 0.3}] $y_jog1
    set y [expr {($y_jog0 + $y_jog1) / 2}]
    contacts $landing_x $y 0.4 0.4 1 3
    lappend drops $net $landing_x $y
}

proc draw_rows {} {
    global fets drops n_row_y p_row_y vss_y1 vdd_y0
    foreach device $fets {
        lassign $device name row w l left source gate drain flavour
        set suffix [expr {$flavour eq "" ? "" : "_$flavour"}]
        set first [expr {$left + 0.145}]
        set last [expr {$first + $l + 0.29}]
        set gate_x [expr {($first + $last) / 2}]
        if {$row eq "n"} {
            set rail VSS
            set bottom $n_row_y
            set top [expr {$bottom + $w}]
            put $name $left [expr {$bottom - 0.13}] sky130::sky130_fd_pr__nfet_01v8$suffix \
                w $w l $l nf 1 guard 0 topc 1 botc 0
            foreach {net x side} [list $source $first -1 $drain $last 1] {
                if {$net eq $rail} {
                    draw m1 [expr {$x - 0.115}] [expr {$vss_y1 - 0.1}] [expr {$x + 0.115}] $bottom
                } else {
                    strip_landing $net $x $side $bottom [expr {$bottom - 1.3}] [expr {$bottom - 0.7}]
                }
            }
            draw m1 [expr {$gate_x - 0.3}] [expr {$top + 0.16}] [expr {$gate_x + 0.3}] [expr {$top + 1.2}]
            set gate_y [expr {$top + 0.9}]
        } else {
            set rail VDD
            set bottom $p_row_y
            set top [expr {$bottom + $w}]
            put $name [expr {$left - 0.18}] [expr {$bottom - 0.5}] sky130::sky130_fd_pr__pfet_01v8$suffix \
                w $w l $l nf 1 guard 0 topc 0 botc 1
            foreach {net x side} [list $source $first -1 $drain $last 1] {
                if {$net eq $rail} {
                    draw m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$vdd_y0 + 0.1}]
                } else {
                    strip_landing $net $x $side $top [expr {$top + 0.7}] [expr {$top + 1.3}]
                }
            }
            draw m1 [expr {$gate_x - 0.3}] [expr {$bottom - 1.2}] [expr {$gate_x + 0.3}] [expr {$bottom - 0.205}]
            set gate_y [expr {$bottom - 0.9}]
        }
        contacts $gate_x $gate_y 0.4 0.4 1 3
        lappend drops $gate $gate_x $gate_y
    }
}

# VSS and VDD rails on tap strips from x0 to x1, and the n-well over the upper row
proc draw_rails {x0 x1} {
    global vss_y0 vss_y1 vdd_y0 vdd_y1 p_row_y
    tap_strip psd psc $x0 $vss_y0 $x1 $vss_y1
    tap_strip nsd nsc $x0 $vdd_y0 $x1 $vdd_y1
    draw nwell [expr {$x0 - 0.4}] [expr {$p_row_y - 0.6}] [expr {$x1 + 0.4}] [expr {$vdd_y1 + 0.4}]
}

# every landing's column to its track, and the tracks
proc draw_tracks {} {
    global drops track_span track_h
    foreach {net x y} $drops {
        set ty [track_y $net]
        draw m3 [expr {$x - 0.25}] [expr {min($y, $ty) - 0.3}] [expr {$x + 0.25}] [expr {max($y, $ty) + 0.3}]
        contacts $x $ty 0.4 0.4 2 3
    }
    foreach net [array names track_span] {
        lassign $track_span($net) low high
        set ty [track_y $net]
        draw m2 [expr {$low - 0.3}] [expr {$ty - $track_h / 2}] [expr {$high + 0.3}] [expr {$ty + $track_h / 2}]
    }
}

# a pin on the left or right end of a net's track
proc track_pin {net side} {
    global track_span track_h
    lassign $track_span($net) low high
    set ty [track_y $net]
    set x [expr {$side eq "left" ? $low - 0.3 : $high - 0.3}]
    port_pin $net m2 $x [expr {$ty - $track_h / 2}] [expr {$x + 0.6}] [expr {$ty + $track_h / 2}]
}

# PASSIVES
# A res_high_po of the ladder's kind lying along x, centred on x y, drawn by
# the kit's 0.69 um cell unless another width's is named (0p35). Returns the
# centres of its left and right heads.
proc res_along_x {name x y w l {variant 0p69}} {
    put $name 0 0 sky130::sky130_fd_pr__res_high_po_$variant w $w l $l wmax $w guard 0
    clockwise 90
    select cell $name
    set half [expr {($l + 4.16) / 2.0}]
    move to [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $w / 2.0}]]
    set head [expr {$l / 2.0 + 1.25}]
    return [list [expr {$x - $head}] [expr {$x + $head}]]
}

# A MIM centred on x with its top edge at y_top, turned so that the bottom
# plate's contact strip runs along its lower edge. Returns its box.
proc mim_under {name x y_top side} {
    set width [expr {$side + 0.4}]
    set height [expr {$side + 1.86}]
    put $name 0 0 sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side
    clockwise 90
    select cell $name
    move to [on_grid [expr {$x - $width / 2}]] [on_grid [expr {$y_top - $height}]]
    select cell $name
    return [box values]
}

# R along x with the left head's net on a column up to its track and the
# right head's both on a column and on metal4 down to the top plate of a MIM
# under it. The MIM's bottom plate goes to the VSS rail on metal4 at its right.
# Returns the x of the VSS strap.
proc rc_under {res_name cap_name left_x y w l cap_side cap_shift left_net right_net} {
    global drops vss_y0 vss_y1
    set centre [expr {$left_x + $l / 2.0 + 1.25}]
    lassign [res_along_x $res_name $centre $y $w $l] left_head right_head
    contacts $left_head $y 0.4 0.4 1 3
    lappend drops $left_net $left_head $y
    contacts $right_head $y 0.4 0.4 1 4
    lappend drops $right_net $right_head $y

    set cap_top [expr {$y - 2.2}]
    lassign [mim_under $cap_name [expr {$right_head + $cap_shift}] $cap_top $cap_side] x0 y0 x1 y1
    draw m4 [expr {$right_head - 0.4}] [expr {$y1 - 1.5}] [expr {$right_head + 0.4}] [expr {$y + 0.4}]

    set strap_x [expr {$x1 + 1.9}]
    set strip_y [expr {$y0 + 0.25}]
    draw m4 [expr {$x1 - 1.0}] [expr {$strip_y - 0.24}] [expr {$strap_x + 0.4}] [expr {$strip_y + 0.24}]
    draw m4 [expr {$strap_x - 0.4}] [expr {$strip_y - 0.24}] [expr {$strap_x + 0.4}] $vss_y1
    contacts $strap_x [expr {($vss_y0 + $vss_y1) / 2}] 0.4 0.4 1 4
    return $strap_x
}
