# SIZES (xschem/cfd_lumped.sch)
set res_w 36.0
set res_l 21.1
set cap_size 27.7
set cap_units 8

# PLACEMENT
set ring_space 2.0       ;# between neighbouring guard rings
set cap_space 1.2        ;# between bottom plates
set rail_gap 0.9         ;# VSS rail above the resistor bodies
set rail_width 3.0
set bus_height 3.0       ;# m2 and m3 OUT bus under the plates
set output build/layout/cfd_lumped.gds
set abstract build/layout/cfd_lumped.lef

drc off
units microns
load cfd_lumped -silent

source layout/shaper_procs.tcl

# The resistor lies between two dummies of its own size, with the current along
# x. The eight plates of the capacitor sit in one row, the first ones over the
# resistors, with a dummy plate tied to VSS at each end. Every top plate drops
# onto one m3 bus that meets the OUT strap.
set half_w [expr {$res_w / 2.0}]
set half_l [expr {$res_l / 2.0}]
set bus_bottom [expr {0.5 - $half_w}]
set bus_top [expr {$bus_bottom + $bus_height}]

# m3 near a bottom plate keeps 1.2 um, so the plate clears other m3 by 1.3 um.
# The generator's cell is 1.86 um longer than the plate, for its contact strip.
set cap_pitch [grid [expr {$cap_size + 0.4 + $cap_space}]]   ;# bottom plate is 0.2 um wider each side
set cap_y [expr {$bus_top + 1.3 + ($cap_size + 1.86) / 2.0}]
set cap_top [expr {$cap_y + ($cap_size + 1.86) / 2.0}]
set rail_bottom [expr {max($half_w + $rail_gap, $cap_top + 1.3)}]
set rail_top [expr {$rail_bottom + $rail_width}]

# RESISTORS
# The fixed-width generator clamps w to its own width unless wmax is 0, and the
# extracted device is then the generic sky130_fd_pr__res_high_po.
set res_pitch 0
foreach i {0 1 2} {
    set name [expr {$i == 1 ? "R1" : "RD$i"}]
    lassign [place $name sky130::sky130_fd_pr__res_high_po_5p73 [expr {$i * $res_pitch}] 0 90 \
        w $res_w l $res_l wmax 0 nx 1 guard 1] x1 y1 x2 y2
    if {$res_pitch == 0} {
        set res_pitch [grid [expr {$x2 - $x1 + $ring_space}]]
    }
    set res_left($i) $x1
    set res_right($i) $x2
}

# STRAPS IN, OUT
foreach i {0 1} {
    set left [expr {$i == 0 ? $res_right(0) : $res_pitch + $half_l}]
    set right [expr {$i == 0 ? $res_pitch - $half_l : $res_left(2)}]
    paint_box $left -$half_w $right $half_w m1
    set strap_left($i) $left
    set strap_right($i) $right
}

# CAPACITORS
set last [expr {$cap_units + 1}]
set cap_left [expr {$res_left(0) + ($cap_size + 0.4) / 2.0}]
for {set i 0} {$i <= $last} {incr i} {
    set name [expr {$i == 0 || $i == $last ? "CD$i" : "C$i"}]
    set cap($i) [place $name sky130::sky130_fd_pr__cap_mim_m3_1 [expr {$cap_left + $i * $cap_pitch}] $cap_y 270 \
        w $cap_size l $cap_size]
}

# OUT BUS
# It starts at the OUT strap, so that no part of it runs over IN, and meets
# the strap through via1 there alone: further right it crosses the heads of
# the dummy resistor.
set bus_left $strap_left(1)
set bus_right [expr {[lindex $cap($cap_units) 2] - 5.0}]
foreach layer {m2 m3} {
    paint_box $bus_left $bus_bottom $bus_right $bus_top $layer
}
paint_box [expr {$bus_left + 0.2}] [expr {$bus_bottom + 0.2}] \
    [expr {$bus_right - 0.2}] [expr {$bus_top - 0.2}] via2
paint_box [expr {$strap_left(1) + 0.2}] [expr {$bus_bottom + 0.2}] \
    [expr {$strap_right(1) - 0.2}] [expr {$bus_top - 0.2}] via1

# TOP PLATES TO THE BUS
for {set i 1} {$i <= $cap_units} {incr i} {
    lassign $cap($i) x1 y1 x2 y2
    set drop_left [expr {max($x1 + 5.0, $bus_left)}]
    set drop_right [expr {min($x2 - 5.0, $bus_right)}]
    paint_box $drop_left $bus_bottom $drop_right [expr {$y1 + 1.0}] m4
    paint_box [expr {$drop_left + 0.2}] [expr {$bus_bottom + 0.2}] \
        [expr {$drop_right - 0.2}] [expr {$bus_top - 0.2}] via3
}

# DUMMY TOP PLATES TO THE BOTTOM-PLATE CONTACT
foreach i [list 0 $last] {
    lassign $cap($i) x1 y1 x2 y2
    paint_box [expr {$x1 + 4.0}] [expr {$y2 - 2.5}] [expr {$x2 - 4.0}] $y2 m4
}

# VSS RAIL
# m1 to m3 over the guard rings, m4 down onto the bottom-plate contacts
set rail_left [expr {min($res_left(0), [lindex $cap(0) 0]) - 0.5}]
set rail_right [expr {max($res_right(2) + 0.5, [lindex $cap($last) 2])}]
foreach layer {m1 m2 m3} {
    paint_box $rail_left $rail_bottom $rail_right $rail_top $layer
}
paint_box $rail_left [expr {$cap_top - 0.3}] $rail_right $rail_top m4
foreach via {via1 via2 via3} {
    paint_box [expr {$rail_left + 0.2}] [expr {$rail_bottom + 0.2}] \
        [expr {$rail_right - 0.2}] [expr {$rail_top - 0.2}] $via
}

# GUARD RINGS TO THE RAIL
foreach i {0 1 2} {
    set centre [expr {$i * $res_pitch}]
    paint_box [expr {$centre - 2.0}] [expr {$half_w + 0.5}] [expr {$centre + 2.0}] [expr {$rail_bottom + 1.0}] li
    paint_box [expr {$centre - 1.8}] [expr {$rail_bottom + 0.1}] [expr {$centre + 1.8}] [expr {$rail_bottom + 0.9}] mcon
}

# DUMMY HEADS TO THE RAIL
foreach i {0 2} {
    set centre [expr {$i * $res_pitch}]
    foreach side {-1 1} {
        set inner [expr {$centre + $side * $half_l}]
        set outer [expr {$centre + $side * ($half_l + 2.0)}]
        paint_box [expr {min($inner, $outer)}] [expr {$half_w - 2.0}] [expr {max($inner, $outer)}] $rail_top m1
    }
}

# PORTS
port_label IN $strap_left(0) -$half_w $strap_right(0) $half_w m1
port_label OUT $strap_left(1) -$half_w $strap_right(1) $half_w m1
port_label VSS $rail_left $rail_bottom $rail_right $rail_top m4

gds write $output

# ABSTRACT
# Everything but the pins is hidden under obstructions, since the cell is
# placed as a block and routed to at its straps and rail alone.
lef write $abstract -hide
quit -noprompt
