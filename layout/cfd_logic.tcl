set logic_gds build/flow/results/sky130hd/cfd_trim/base/6_final.gds
set logic_def build/flow/results/sky130hd/cfd_trim/base/6_final.def
set out_file build/layout/cfd_logic.gds

set inputs {CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}
set outputs {CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO}

drc off
units microns
snap internal

source layout/device_procs.tcl
source layout/flow_def.tcl

set logic [read_def $logic_def]

# The kit's cells keep their own GDS, as in the channel
gds readonly true
gds read $logic_gds
gds readonly false
load cfd_logic -silent

box 0 0 0 0
getcell cfd_trim child 0 0 parent 0 0
identify xlogic

# PINS
# The flow draws its pins on the pin layer alone, where the channel's wires meet
# them on met3, so each pin gets its met3 here
foreach name [concat $inputs $outputs] {
    lassign [lindex [dict get $logic $name] 0] layer x0 y0 x1 y1
    if {$layer ne "met3"} { error "pin $name is on $layer, not on met3" }
    port_pin $name m3 $x0 $y0 $x1 $y1 [expr {$name in $outputs ? "output" : "input"}]
}

# the supplies on the flow's met5 stripes
foreach {name use} {VDD power VSS ground} {
    foreach rect [dict get $logic $name] {
        lassign $rect layer x0 y0 x1 y1
        port_pin $name m5 $x0 $y0 $x1 $y1 inout $use
    }
}

# WRITE
select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
