proc grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc paint_box {x1 y1 x2 y2 layer} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Place a kit device centred on x y, turned clockwise by turn degrees, and return its box
proc place {name generator x y turn args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    if {$turn != 0} {
        clockwise $turn
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select cell $name
    set placed [box values]
    select clear
    return $placed
}

proc port_label {name x1 y1 x2 y2 layer} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}
