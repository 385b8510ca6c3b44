# SIZES (xschem/cfd_ladder.sch)
set sections 8
set res_w 36.0
set res_l 2.6
set cap_size 27.7

# PLACEMENT
set cap_space 1.2        ;# between bottom plates
set rail_gap 0.9         ;# VSS rail above the resistor bodies
set rail_width 3.0
set island_height 3.0    ;# m3 landing of each top plate
set output build/layout/cfd_ladder.gds

drc off
units microns
load cfd_ladder -silent

source layout/shaper_procs.tcl

# The current runs along x through each body, so the straps between heads
# are as wide as the resistors. Cap i sits over the strap after resistor i,
# and resistor 0, resistor sections+1 and caps 0 and sections+1 are dummies
# tied to VSS, so that every section has the same neighbours.
set pitch [grid [expr {max($cap_size + 0.4 + $cap_space, $res_l + 8.0)}]]   ;# bottom plate is 0.2 um wider each side
set last [expr {$sections + 1}]
set half_w [expr {$res_w / 2.0}]
set half_l [expr {$res_l / 2.0}]
set island_bottom [expr {0.5 - $half_w}]
set island_top [expr {$island_bottom + $island_height}]

# m3 near a bottom plate keeps 1.2 um, so the plate clears other m3 by 1.3 um.
# The generator's cell is 1.86 um longer than the plate, for its contact strip.
set cap_y [expr {$island_top + 1.3 + ($cap_size + 1.86) / 2.0}]
set cap_top [expr {$cap_y + ($cap_size + 1.86) / 2.0}]
set rail_bottom [expr {max($half_w + $rail_gap, $cap_top + 1.3)}]
set rail_top [expr {$rail_bottom + $rail_width}]

# RESISTORS
# The fixed-width generator clamps w to its own width unless wmax is 0, and the
# extracted device is then the generic sky130_fd_pr__res_high_po.
for {set i 0} {$i <= $last} {incr i} {
    set name [expr {$i == 0 || $i == $last ? "RD$i" : "R$i"}]
    lassign [place $name sky130::sky130_fd_pr__res_high_po_5p73 [expr {$i * $pitch}] 0 90 \
        w $res_w l $res_l wmax 0 nx 1 guard 1] x1 y1 x2 y2
    set res_left($i) $x1
    set res_right($i) $x2
}

# CAPACITORS
for {set i 0} {$i <= $last} {incr i} {
    set name [expr {$i == 0 || $i == $last ? "CD$i" : "C$i"}]
    set cap($i) [place $name sky130::sky130_fd_pr__cap_mim_m3_1 [expr {($i + 0.5) * $pitch}] $cap_y 270 \
        w $cap_size l $cap_size]
}

# STRAPS IN, N1 .. N7, OUT
for {set i 0} {$i <= $sections} {incr i} {
    set left [expr {$i == 0 ? $res_right(0) : $i * $pitch + $half_l}]
    set right [expr {$i == $sections ? $res_left($last) : ($i + 1) * $pitch - $half_l}]
    paint_box $left -$half_w $right $half_w m1
    set strap_left($i) $left
    set strap_right($i) $right
}

# TOP PLATES TO THEIR STRAPS
for {set i 1} {$i <= $sections} {incr i} {
    lassign $cap($i) x1 y1 x2 y2
    set reach [expr {($x2 - $x1) / 2.0 - 5.0}]
    set centre [expr {($x1 + $x2) / 2.0}]
    foreach layer {m2 m3} {
        paint_box [expr {$centre - $reach}] $island_bottom [expr {$centre + $reach}] $island_top $layer
    }
    paint_box [expr {$centre - $reach}] $island_bottom [expr {$centre + $reach}] [expr {$y1 + 1.0}] m4
    foreach via {via1 via2 via3} {
        paint_box [expr {$centre - $reach + 0.2}] [expr {$island_bottom + 0.2}] \
            [expr {$centre + $reach - 0.2}] [expr {$island_top - 0.2}] $via
    }
}

# DUMMY TOP PLATES TO THE BOTTOM-PLATE CONTACT
foreach i [list 0 $last] {
    lassign $cap($i) x1 y1 x2 y2
    paint_box [expr {$x1 + 4.0}] [expr {$y2 - 2.5}] [expr {$x2 - 4.0}] $y2 m4
}

# VSS RAIL
# m1 to m3 over the guard rings, m4 down onto the bottom-plate contacts
set rail_left [expr {$res_left(0) - 0.5}]
set rail_right [lindex $cap($last) 2]
foreach layer {m1 m2 m3} {
    paint_box $rail_left $rail_bottom $rail_right $rail_top $layer
}
paint_box $rail_left [expr {$cap_top - 0.3}] $rail_right $rail_top m4
foreach via {via1 via2 via3} {
    paint_box [expr {$rail_left + 0.2}] [expr {$rail_bottom + 0.2}] \
        [expr {$rail_right - 0.2}] [expr {$rail_top - 0.2}] $via
}

# GUARD RINGS TO THE RAIL
for {set i 0} {$i <= $last} {incr i} {
    set centre [expr {$i * $pitch}]
    paint_box [expr {$centre - 2.0}] [expr {$half_w + 0.5}] [expr {$centre + 2.0}] [expr {$rail_bottom + 1.0}] li
    paint_box [expr {$centre - 1.8}] [expr {$rail_bottom + 0.1}] [expr {$centre + 1.8}] [expr {$rail_bottom + 0.9}] mcon
}

# DUMMY HEADS TO THE RAIL
foreach i [list 0 $last] {
    set centre [expr {$i * $pitch}]
    foreach side {-1 1} {
        set inner [expr {$centre + $side * $half_l}]
        set outer [expr {$centre + $side * ($half_l + 2.0)}]
        paint_box [expr {min($inner, $outer)}] [expr {$half_w - 2.0}] [expr {max($inner, $outer)}] $rail_top m1
    }
}

# PORTS
port_label IN $strap_left(0) -$half_w $strap_right(0) $half_w m1
port_label OUT $strap_left($sections) -$half_w $strap_right($sections) $half_w m1
port_label VSS $rail_left $rail_bottom $rail_right $rail_top m4

gds write $output

# ABSTRACT
# Everything but the pins is hidden under obstructions, since the cell is
# placed as a block and routed to at its port labels alone.
lef write build/layout/cfd_ladder.lef -hide
quit -noprompt
