# Placement and wiring helpers for the core macro. Every coordinate is in um on
# the macro's own grid; leaf coordinates go through the placed transform.

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# LEAVES
# Magic's getcell orientations as maps of a leaf point to the parent
array set turn {
    0    { 1  0  0  1}
    h    {-1  0  0  1}
    v    { 1  0  0 -1}
    180  {-1  0  0 -1}
    90   { 0  1 -1  0}
    270  { 0 -1  1  0}
    90v  { 0  1  1  0}
    270v { 0 -1 -1  0}
}

proc leaf {id cell orient x y} {
    global placed outline
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
    set outline($id) [box values]
    identify $id
    select clear
    set placed($id) [list $orient [snap $x] [snap $y]]
}

# a leaf point in macro coordinates
proc at {id fx fy} {
    global placed turn
    lassign $placed($id) orient x y
    lassign $turn($orient) a b c d
    return [list [expr {$x + $a * $fx + $b * $fy}] [expr {$y + $c * $fx + $d * $fy}]]
}

proc at_x {id fx fy} {
    return [lindex [at $id $fx $fy] 0]
}

proc at_y {id fx fy} {
    return [lindex [at $id $fx $fy] 1]
}

# A substrate island (81/53) over the leaves named, margin um beyond their boxes
proc island {ids margin} {
    global outline
    foreach id $ids {
        lassign $outline($id) x0 y0 x1 y1
        rect isosub [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
}

# WIRES
# A straight segment of width w between two points on one axis
proc seg {layer w x0 y0 x1 y1} {
    set half [expr {$w / 2.0}]
    if {abs($y1 - $y0) < 1e-6} {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    } elseif {abs($x1 - $x0) < 1e-6} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        error "segment not on an axis: $x0 $y0 $x1 $y1"
    }
}

# VIAS
# One cut of each kind with its landings, centred on x y; level is the lower metal
# (1 for via1 up to 4 for via4). Supply drops ask for longer cuts along the rail.
array set cut_size {1 0.26 2 0.28 3 0.32 4 1.2}
array set land_size {1 0.32 2 0.5 3 0.5 4 1.7}
set metals {li m1 m2 m3 m4 m5}

proc via {level x y {long 0} {axis x}} {
    global cut_size land_size metals
    set cut $cut_size($level)
    set lower [lindex $metals $level]
    set upper [lindex $metals [expr {$level + 1}]]
    set along [expr {max($cut, $long)}]
    if {$axis eq "x"} {
        set cw [expr {$along / 2.0}]; set ch [expr {$cut / 2.0}]
    } else {
        set cw [expr {$cut / 2.0}]; set ch [expr {$along / 2.0}]
    }
    set low_pad [expr {$level == 1 ? 0.06 : ($level == 4 ? 0.0 : 0.09)}]
    set up_pad [expr {($land_size($level) - $cut) / 2.0}]
    rect $lower [expr {$x - $cw - $low_pad}] [expr {$y - $ch - $low_pad}] [expr {$x + $cw + $low_pad}] [expr {$y + $ch + $low_pad}]
    rect $upper [expr {$x - $cw - $up_pad}] [expr {$y - $ch - $up_pad}] [expr {$x + $cw + $up_pad}] [expr {$y + $ch + $up_pad}]
    rect via$level [expr {$x - $cw}] [expr {$y - $ch}] [expr {$x + $cw}] [expr {$y + $ch}]
}

# vias from metal level "from" up to level "to" at one place
proc stack {x y from to {long 0} {axis x}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level == 4 ? 0 : $long}] $axis
    }
}

# LABELS AND PINS
proc name_wire {net layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

proc pin {net layer x0 y0 x1 y1 {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    box [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    label $net c $layer
    port make
    if {$use ne "signal"} {
        port class bidirectional
        port use $use
    }
}

# SUPPLY DROPS
# A stack from metal level "from" at x y up to metal4, a metal4 jog to the strap's
# centre line and a via4 there
proc drop {x y from strap_y {long 0} {axis x}} {
    if {$from < 4} {
        stack $x $y $from 4 $long $axis
    }
    if {abs($strap_y - $y) > 1e-6} {
        seg m4 1.2 $x $y $x $strap_y
    }
    via 4 $x $strap_y
}

# the centre line of a named strap
proc strap_y {name} {
    global straps
    lassign $straps($name) net y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}
