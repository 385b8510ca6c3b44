set core_gds build/layout/cfd_core.gds
set core_lef build/layout/cfd_core.lef
set logic_gds build/flow/results/sky130hd/cfd_trim/base/6_final.gds
set logic_def build/flow/results/sky130hd/cfd_trim/base/6_final.def
set out_file build/layout/cfd_channel.gds

# SPACING IN THE GAP
set pad 0.4              ;# via2 and via3 landings
set slot_pitch 1.2       ;# jog slots, one net each
set bar_w 3.0            ;# m4 supply bars
set bar_space 3.0
set around 3.0           ;# OUT's route past the logic's north or south edge
set clear 1.5            ;# m3 beside the logic's die edge

set group {WADJ RND CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ZC ARM TEST}
set east_pins {CLK KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SDO}

drc off
units microns
snap internal

source layout/device_procs.tcl
source layout/flow_def.tcl

proc metal {level} { return [lindex {li m1 m2 m3 m4 m5} $level] }

# cuts from metal level "from" up to "to", centred on x y; via4 needs a wider landing
proc via_stack {x y w h from to} {
    set cuts {mcon via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        set margin [expr {$level == 5 ? 0.35 : 0.1}]
        draw [metal $level] [expr {$x - $w / 2 - $margin}] [expr {$y - $h / 2 - $margin}] \
            [expr {$x + $w / 2 + $margin}] [expr {$y + $h / 2 + $margin}]
    }
    for {set level $from} {$level < $to} {incr level} {
        draw [lindex $cuts $level] [expr {$x - $w / 2}] [expr {$y - $h / 2}] \
            [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
}

# Wires run half their width past both ends, so that corners join square
proc hwire {level x0 x1 y {w 0.3}} {
    draw [metal $level] [expr {min($x0, $x1) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x0, $x1) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {level x y0 y1 {w 0.3}} {
    draw [metal $level] [expr {$x - $w / 2}] [expr {min($y0, $y1) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y0, $y1) + $w / 2}]
}

proc level_of {layer} { return [string index $layer end] }

# CORE PINS FROM ITS LEF
proc read_lef {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pins [dict create]
    set pin {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $line -> w h]} { dict set pins @size [list $w $h] }
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} continue
        if {[regexp {^\s*OBS} $line]} { set pin {} }
        if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} continue
        if {$pin ne {} && [regexp {^\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)} $line -> x0 y0 x1 y1]} {
            dict lappend pins $pin [list $layer $x0 $y0 $x1 $y1]
        }
    }
    return $pins
}

proc centre_y {rect} { return [expr {([lindex $rect 2] + [lindex $rect 4]) / 2.0}] }

set core [read_lef $core_lef]
set logic [read_def $logic_def]
lassign [dict get $core @size] core_w core_h
lassign [dict get $logic @die] logic_w logic_h

# the core's group must run in the logic's order, or the wires would cross
proc north_first {pins names} {
    set order {}
    foreach name $names { lappend order [list $name [centre_y [lindex [dict get $pins $name] 0]]] }
    return [lmap item [lsort -real -decreasing -index 1 $order] {lindex $item 0}]
}
if {[north_first $core $group] ne [north_first $logic $group]} {
    error "core group [north_first $core $group] against logic [north_first $logic $group]: reorder flow/io.tcl"
}

# READ BOTH BLOCKS
# The logic's cells keep the kit's own GDS, because Magic's rewrite of their
# implants and npc leaves gaps under the spacing rules between shapes that the
# kit draws merged
gds read $core_gds
gds readonly true
gds read $logic_gds
gds readonly false
load cfd_channel -silent

# FLOOR PLAN
# The logic's pins face the core's group centre to centre. The gap holds a
# jog slot for every net that needs one, then the two supply bars.
set core_mean 0.0
set logic_mean 0.0
foreach name $group {
    set core_mean [expr {$core_mean + [centre_y [lindex [dict get $core $name] 0]] / [llength $group]}]
    set logic_mean [expr {$logic_mean + [centre_y [lindex [dict get $logic $name] 0]] / [llength $group]}]
}
set logic_y [expr {round(($core_mean - $logic_mean) * 100.0) / 100.0}]
set logic_top [expr {$logic_y + $logic_h}]
if {$logic_y < 10.0 || $logic_top > $core_h - 10.0} {
    error "the logic at $logic_y to $logic_top does not fit inside the core's height $core_h"
}

set jogs {}
foreach name $group {
    set core_y [centre_y [lindex [dict get $core $name] 0]]
    set pin_y [expr {[centre_y [lindex [dict get $logic $name] 0]] + $logic_y}]
    if {abs($core_y - $pin_y) > 0.001} { lappend jogs [list $name $core_y [expr {$pin_y - $core_y}]] }
}

# Jogs that go south take their slots from the lowest net up and jogs that go
# north from the highest down, so that no two m3 runs overlap.
set south [lmap jog $jogs {expr {[lindex $jog 2] < 0 ? $jog : [continue]}}]
set north [lmap jog $jogs {expr {[lindex $jog 2] > 0 ? $jog : [continue]}}]
set slot_nets [concat [lmap jog [lsort -real -increasing -index 1 $south] {lindex $jog 0}] \
    [lmap jog [lsort -real -decreasing -index 1 $north] {lindex $jog 0}]]

set out_y [centre_y [lindex [dict get $core OUT] 0]]
set out_jog [expr {$out_y > $logic_y - $clear && $out_y < $logic_top + $clear}]
if {$out_jog} { lappend slot_nets OUT }
lappend slot_nets TEST_EAST

set x $core_w
foreach net $slot_nets {
    set x [expr {$x + $slot_pitch}]
    set slot($net) $x
}
set bar_x(VSSD) [expr {$x + $bar_space + $bar_w / 2}]
set bar_x(VDDD) [expr {$bar_x(VSSD) + $bar_w + $bar_space}]
set logic_x [on_grid [expr {$bar_x(VDDD) + $bar_w / 2 + $bar_space}]]
set channel_w [expr {$logic_x + $logic_w}]

box 0 0 0 0
getcell cfd_core child 0 0 parent 0 0
identify xcore
box 0 0 0 0
getcell cfd_trim child 0 0 parent $logic_x $logic_y
identify xlogic

# SUBSTRATE ISLAND
# The logic's taps are on VSSD, so the logic sits on an island of its own as
# the core's switching cells do, and the extraction keeps VSSD apart from VSSA
draw isosub $logic_x $logic_y [expr {$logic_x + $logic_w}] $logic_top

# NETS BETWEEN THE BLOCKS
# Each net leaves its core pin on m3 and either runs straight into the logic's
# pin or jogs in its own slot, on m2 where the landings of two vias fit and on
# m3 where they would not.
proc logic_rect {name} {
    lassign [lindex [dict get $::logic $name] 0] layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $::logic_x}] [expr {$y0 + $::logic_y}] \
        [expr {$x1 + $::logic_x}] [expr {$y1 + $::logic_y}]]
}

proc leave_core {name} {
    lassign [lindex [dict get $::core $name] 0] layer x0 y0 x1 y1
    set y [centre_y [list $layer $x0 $y0 $x1 $y1]]
    set start [expr {max($x0 + 0.15, $x1 - 0.85)}]
    if {[level_of $layer] == 4} {
        hwire 4 $start [expr {$x1 + 0.8}] $y
        via_stack [expr {$x1 + 0.5}] $y $::pad $::pad 3 4
    } elseif {[level_of $layer] != 3} {
        error "core pin $name is on $layer, not on met3 or met4"
    }
    return [list $start $y]
}

foreach name $group {
    lassign [leave_core $name] start core_y
    lassign [logic_rect $name] - pin_x0 pin_y0 pin_x1 pin_y1
    set pin_y [expr {($pin_y0 + $pin_y1) / 2.0}]
    set end [expr {$pin_x0 + 0.8}]
    if {[info exists slot($name)] && abs($pin_y - $core_y) < $pad + 0.6} {
        set x $slot($name)
        hwire 3 $start $x $core_y
        vwire 3 $x $core_y $pin_y
        hwire 3 $x $end $pin_y
    } elseif {[info exists slot($name)]} {
        set x $slot($name)
        hwire 3 $start $x $core_y
        via_stack $x $core_y $pad $pad 2 3
        vwire 2 $x $core_y $pin_y
        via_stack $x $pin_y $pad $pad 2 3
        hwire 3 $x $end $pin_y
    } else {
        hwire 3 $start $end $pin_y
    }
    set logic_side_y($name) $pin_y
}

# OUT AND TEST TO THE EAST EDGE
# OUT leaves the core apart from the group and passes the logic to its north or
# south. TEST also reaches the east edge, tapped off its wire in the gap and
# run past the logic's nearer edge, 3 um or more from OUT.
lassign [leave_core OUT] start out_y
set out_route $out_y
if {$out_jog} {
    set out_route [expr {$out_y < $logic_y + $logic_h / 2 ? $logic_y - $around : $logic_top + $around}]
    hwire 3 $start $slot(OUT) $out_y
    via_stack $slot(OUT) $out_y $pad $pad 2 3
    vwire 2 $slot(OUT) $out_y $out_route
    via_stack $slot(OUT) $out_route $pad $pad 2 3
    set start $slot(OUT)
}
hwire 3 $start [expr {$channel_w - 0.15}] $out_route

if {$logic_side_y(TEST) < $logic_y + $logic_h / 2} {
    set test_route [expr {$logic_y - $clear}]
    set step -1.0
} else {
    set test_route [expr {$logic_top + $clear}]
    set step 1.0
}
while {abs($test_route - $out_route) < 3.0} { set test_route [expr {$test_route + $step}] }
set x $slot(TEST_EAST)
via_stack $x $logic_side_y(TEST) $pad $pad 2 3
vwire 2 $x $logic_side_y(TEST) $test_route
via_stack $x $test_route $pad $pad 2 3
hwire 3 $x [expr {$channel_w - 0.15}] $test_route

# SWITCHING SUPPLY
# The core's VDDD and VSSD straps reach its east edge only, and the chip's
# buses join their pieces from the channel's east edge. A strap that passes
# north or south of the logic continues on m5 to that edge. The straps in the
# logic's band end on an m4 bar of their net in the gap, which also takes one
# strap that reaches the east edge. Each net's m5 crosses the other's bar, so
# the straps and the order of the bars are chosen, shortest bars first, where
# no m5 of one net comes within 1.6 um of the other's.
proc passes_logic {rect} {
    lassign $rect - x0 y0 x1 y1
    return [expr {$y1 < $::logic_y - 1.6 || $y0 > $::logic_top + 1.6}]
}

proc straps_of {net} {
    set straps {}
    foreach rect [dict get $::core $net] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer in {met4 met5} && $x1 > $::core_w - 1.0} { lappend straps $rect }
    }
    return $straps
}

proc strap_start {rect} {
    lassign $rect layer x0 y0 x1 y1
    return [expr {$layer eq "met5" ? $x1 - 1.0 : $::core_w + 0.3}]
}

proc supply_plan {net joined bx} {
    set half [expr {$::bar_w / 2}]
    set pieces {}
    set vias {}
    set ys {}
    foreach rect [straps_of $net] {
        lassign $rect layer x0 y0 x1 y1
        if {[passes_logic $rect]} {
            lappend pieces [list [strap_start $rect] $y0 $::channel_w $y1]
        } elseif {$rect in $joined} {
            lappend pieces [list [strap_start $rect] $y0 [expr {$bx + $half}] $y1]
        }
        if {$rect in $joined} {
            lappend vias [list [expr {($y0 + $y1) / 2.0}] [expr {$y1 - $y0}]]
            lappend ys [expr {($y0 + $y1) / 2.0}]
        }
    }
    set ys [lsort -real $ys]
    return [dict create net $net bx $bx pieces $pieces vias $vias low [lindex $ys 0] high [lindex $ys end]]
}

proc apart {pieces_a pieces_b} {
    foreach a $pieces_a {
        foreach b $pieces_b {
            lassign $a ax0 ay0 ax1 ay1
            lassign $b bx0 by0 bx1 by1
            if {max(max($bx0 - $ax1, $ax0 - $bx1), max($by0 - $ay1, $ay0 - $by1)) < 1.6} { return 0 }
        }
    }
    return 1
}

# LOGIC SUPPLY
# The logic's grid takes straps of its own from the east edge, apart from the
# core's: each m5 stripe of the flow's grid (VDD and VSS) runs on past the
# logic's core area to the channel's east edge, where the chip's buses for the
# switching pair meet it, so the clock tree's current never flows in the
# delay's or the latch's straps.
foreach {net flow_net} {VSSD VSS VDDD VDD} {
    set own($net) {}
    foreach rect [dict get $logic $flow_net] {
        lassign $rect layer sx0 sy0 sx1 sy1
        if {$layer ne "met5"} { error "the logic's $flow_net stripe is on $layer, not on met5" }
        lappend own($net) [list [expr {$sx1 + $logic_x - 1.0}] [expr {$sy0 + $logic_y}] $channel_w [expr {$sy1 + $logic_y}]]
    }
    if {$own($net) eq {}} { error "the logic has no $flow_net stripe" }
}

# the nets' choices: straps in the band and one strap that reaches the east edge
foreach net {VSSD VDDD} {
    set inside {}
    set outside {}
    foreach rect [straps_of $net] {
        if {[passes_logic $rect]} { lappend outside $rect } else { lappend inside $rect }
    }
    if {$outside eq {}} { error "no $net strap of the core passes the logic to the east edge" }
    set choices($net) [lmap exit $outside {concat $inside [list $exit]}]
}

set best {}
foreach {ground_x power_x} [list $bar_x(VSSD) $bar_x(VDDD) $bar_x(VDDD) $bar_x(VSSD)] {
    foreach ground $choices(VSSD) {
        set ground_plan [supply_plan VSSD $ground $ground_x]
        foreach power $choices(VDDD) {
            set power_plan [supply_plan VDDD $power $power_x]
            if {![apart [concat [dict get $ground_plan pieces] $own(VSSD)] [concat [dict get $power_plan pieces] $own(VDDD)]]} continue
            set length 0.0
            foreach plan [list $ground_plan $power_plan] {
                set length [expr {$length + [dict get $plan high] - [dict get $plan low]}]
            }
            if {$best eq {} || $length < [lindex $best 0] - 0.01} {
                set best [list $length $ground_plan $power_plan]
            }
        }
    }
}
if {$best eq {}} { error "no choice of straps keeps the m5 of VDDD and VSSD apart" }

foreach plan [lrange $best 1 2] {
    set bx [dict get $plan bx]
    foreach rect [straps_of [dict get $plan net]] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "met4"} {
            set y [expr {($y0 + $y1) / 2.0}]
            draw m4 [expr {$x1 - 1.0}] $y0 [expr {$core_w + 2.0}] $y1
            via_stack [expr {$core_w + 1.0}] $y 1.2 [expr {$y1 - $y0 - 0.8}] 4 5
        }
    }
    foreach piece [dict get $plan pieces] { draw m5 {*}$piece }
    foreach via [dict get $plan vias] {
        lassign $via vy vh
        via_stack $bx $vy [expr {$bar_w - 0.8}] [expr {$vh >= 2.6 ? $vh - 0.8 : $vh}] 4 5
    }
    draw m4 [expr {$bx - $bar_w / 2}] [expr {[dict get $plan low] - 1.5}] [expr {$bx + $bar_w / 2}] [expr {[dict get $plan high] + 1.5}]
    puts "SUPPLY [dict get $plan net] bar at [format %.2f $bx] from [format %.2f [dict get $plan low]] to [format %.2f [dict get $plan high]]"
}
foreach net {VDDD VSSD} {
    puts "SUPPLY $net logic straps at [join [lmap piece $own($net) {format %.2f [expr {([lindex $piece 1] + [lindex $piece 3]) / 2.0}]}] {, }]"
}

# PINS
# West and supply pins are the core's own shapes with the switching straps'
# runs to the east edge and the logic's own straps, east pins the logic's
foreach {name use} {IN signal VBL signal SGND ground VDDA power VSSA ground VDDD power VSSD ground} {
    foreach rect [dict get $core $name] {
        lassign $rect layer x0 y0 x1 y1
        set class [expr {$use eq "signal" ? "input" : "inout"}]
        port_pin $name [string map {met m} $layer] $x0 $y0 $x1 $y1 $class $use
    }
}
foreach {net use} {VDDD power VSSD ground} {
    foreach rect [straps_of $net] {
        lassign $rect layer x0 y0 x1 y1
        if {[passes_logic $rect]} { port_pin $net m5 $x1 $y0 $channel_w $y1 inout $use }
    }
    foreach piece $own($net) { port_pin $net m5 {*}$piece inout $use }
}
foreach name $east_pins {
    lassign [logic_rect $name] layer x0 y0 x1 y1
    port_pin $name [string map {met m} $layer] $x0 $y0 $x1 $y1 [expr {$name eq "SDO" ? "output" : "input"}]
}
port_pin OUT m3 [expr {$channel_w - 1.0}] [expr {$out_route - 0.15}] $channel_w [expr {$out_route + 0.15}] output
port_pin TEST m3 [expr {$channel_w - 1.0}] [expr {$test_route - 0.15}] $channel_w [expr {$test_route + 0.15}] input

# WRITE
puts "CHANNEL size [format %.2f $channel_w] x [format %.2f $core_h] um, logic at [format %.2f $logic_x] [format %.2f $logic_y], jogs [llength $jogs]"
select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
