# LOGIC PINS FROM THE FLOW'S DEF, IN UM, BUS BRACKETS DROPPED
proc read_def {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> unit
    regexp {DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $text -> dx0 dy0 dx1 dy1
    set pins [dict create @die [list [expr {double($dx1) / $unit}] [expr {double($dy1) / $unit}]]]
    regexp {\nPINS \d+ ;(.*?)\nEND PINS} $text -> section
    set entries {}
    foreach line [split $section \n] {
        if {[regexp {^\s*- (\S+)} $line]} { lappend entries $line } elseif {$entries ne {}} { lset entries end "[lindex $entries end] $line" }
    }
    foreach entry $entries {
        regexp {^\s*- (\S+)} $entry -> name
        set name [string map {[ {} ] {}} $name]
        regexp {(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)} $entry -> ox oy
        foreach {- layer x0 y0 x1 y1} [regexp -all -inline {LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $entry] {
            dict lappend pins $name [list $layer [expr {double($ox + $x0) / $unit}] [expr {double($oy + $y0) / $unit}] \
                [expr {double($ox + $x1) / $unit}] [expr {double($oy + $y1) / $unit}]]
        }
    }
    return $pins
}
