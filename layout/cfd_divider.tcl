# SIZES (xschem/cfd_divider.sch)
set upper_units 3        ;# IN to FRAC
set lower_units 1        ;# FRAC to VBL
set res_w 22.92
set res_l 2.24
set cap_size 12.0

# PLACEMENT
set ring_space 2.0       ;# between neighbouring guard rings
set rail_gap 0.9         ;# VSS rail above the resistor bodies
set rail_width 3.0
set riser_width 3.0
set output build/layout/cfd_divider.gds

drc off
units microns
load cfd_divider -silent

source layout/shaper_procs.tcl

# The units lie end to end in one row, in the same orientation, with the
# current along x, and a dummy tied to VSS at each end. The MIM sits above
# the VSS rail, so that no unit has it overhead.
set units [expr {$upper_units + $lower_units}]
set last [expr {$units + 1}]
set half_w [expr {$res_w / 2.0}]
set half_l [expr {$res_l / 2.0}]
set rail_bottom [expr {$half_w + $rail_gap}]
set rail_top [expr {$rail_bottom + $rail_width}]
set half_riser [expr {$riser_width / 2.0}]

# RESISTORS
# The fixed-width generator clamps w to its own width unless wmax is 0, and the
# extracted device is then the generic sky130_fd_pr__res_high_po.
set pitch 0
for {set i 0} {$i <= $last} {incr i} {
    set name [expr {$i == 0 || $i == $last ? "RD$i" : "R$i"}]
    lassign [place $name sky130::sky130_fd_pr__res_high_po_5p73 [expr {$i * $pitch}] 0 90 \
        w $res_w l $res_l wmax 0 nx 1 guard 1] x1 y1 x2 y2
    if {$pitch == 0} {
        set pitch [grid [expr {$x2 - $x1 + $ring_space}]]
    }
    set res_left($i) $x1
    set res_right($i) $x2
}

# STRAPS IN, A1, A2, FRAC, VBL
# Every strap carries the same m2 patch, and the one on FRAC rises to the MIM.
for {set i 0} {$i <= $units} {incr i} {
    set left [expr {$i == 0 ? $res_right(0) : $i * $pitch + $half_l}]
    set right [expr {$i == $units ? $res_left($last) : ($i + 1) * $pitch - $half_l}]
    paint_box $left -$half_w $right $half_w m1
    set centre [expr {($left + $right) / 2.0}]
    paint_box [expr {$centre - $half_riser}] [expr {$half_w - 3.0}] [expr {$centre + $half_riser}] $half_w m2
    paint_box [expr {$centre - $half_riser + 0.2}] [expr {$half_w - 2.8}] \
        [expr {$centre + $half_riser - 0.2}] [expr {$half_w - 0.2}] via1
    set strap_left($i) $left
    set strap_right($i) $right
    set strap_centre($i) $centre
}
set frac $upper_units
set frac_x $strap_centre($frac)

# CAPACITOR
# m3 near a bottom plate keeps 1.2 um, so the plate clears the landing by 1.3 um
set cap_y [expr {$rail_top + 1.3 + ($cap_size + 0.4) / 2.0}]
lassign [place C1 sky130::sky130_fd_pr__cap_mim_m3_1 $frac_x $cap_y 0 \
    w $cap_size l $cap_size] cap_left cap_bottom cap_right cap_top
set stack_left [expr {$cap_right - 1.4}]
set stack_right [expr {$cap_right + 1.6}]

# FRAC TO THE TOP PLATE
paint_box [expr {$frac_x - $half_riser}] [expr {$half_w - 3.0}] [expr {$frac_x + $half_riser}] $rail_top m2
paint_box [expr {$frac_x - $half_riser}] $rail_bottom [expr {$frac_x + $half_riser}] $rail_top m3
paint_box [expr {$frac_x - $half_riser}] $rail_bottom [expr {$frac_x + $half_riser}] [expr {$cap_bottom + 1.0}] m4
foreach via {via2 via3} {
    paint_box [expr {$frac_x - $half_riser + 0.2}] [expr {$rail_bottom + 0.2}] \
        [expr {$frac_x + $half_riser - 0.2}] [expr {$rail_top - 0.2}] $via
}

# VSS RAIL
set rail_left [expr {$res_left(0) - 0.5}]
set rail_right [expr {max($res_right($last), $stack_right) + 0.5}]
paint_box $rail_left $rail_bottom $rail_right $rail_top m1

# BOTTOM PLATE TO THE RAIL
# The plate's own contact runs on m4 along its right edge, clear of the top plate.
paint_box $stack_left $rail_bottom $stack_right [expr {$cap_top - 1.0}] m4
paint_box $stack_left $rail_bottom $stack_right $rail_top m3
paint_box $stack_left $rail_bottom $stack_right $rail_top m2
foreach via {via1 via2 via3} {
    paint_box [expr {$stack_left + 0.2}] [expr {$rail_bottom + 0.2}] \
        [expr {$stack_right - 0.2}] [expr {$rail_top - 0.2}] $via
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
port_label FRAC $strap_left($frac) -$half_w $strap_right($frac) $half_w m1
port_label VBL $strap_left($units) -$half_w $strap_right($units) $half_w m1
port_label VSS $rail_left $rail_bottom $rail_right $rail_top m1

gds write $output

# ABSTRACT
# Everything but the pins is hidden under obstructions, since the cell is
# placed as a block and routed to at its port labels alone.
lef write build/layout/cfd_divider.lef -hide
quit -noprompt
