# SIZES (xschem/cfd_testsw.sch)
set switch_w 2
set switch_l 0.5

# PLAN
set out_file build/layout/cfd_testsw.gds
set switch_x 3.2       ;# axis to the inner diffusion edge of each switch pair

# HELPERS
source layout/device_procs.tcl
source layout/logic_procs.tcl

cellname rename (UNNAMED) cfd_testsw
load cfd_testsw
units microns
drc off
snap internal

# ROWS
# The FRAC switches left of the axis and the DEL switches right of it, each
# pair the mirror image of the other, with VBL on the inner landings. The TEST
# inverter's output landing lies on the axis, so TESTB reaches both pairs
# alike.
set switch_left [expr {-$switch_x - $switch_l - 0.58}]
fet_at m3 n $switch_left $switch_w $switch_l FRAC TEST VBL
fet_at m2 n -1.585 0.5 0.15 VSS TEST TESTB
fet_at m5 n $switch_x $switch_w $switch_l VBL TEST DEL
fet_at m4 p $switch_left $switch_w $switch_l FRAC TESTB VBL
fet_at m1 p -1.585 1 0.15 VDD TEST TESTB
fet_at m6 p $switch_x $switch_w $switch_l VBL TESTB DEL
set edge [expr {$switch_x + $switch_l + 0.58 + 2.0}]

plan_rows 0.0
draw_rows

# RAILS AND TRACKS
draw_rails [expr {-$edge}] $edge
draw_tracks

# PORTS
track_pin FRAC left
track_pin DEL right
track_pin VBL left
track_pin TEST left
port_pin VDD m1 -1 $vdd_y0 1 $vdd_y1
port_pin VSS m1 -1 $vss_y0 1 $vss_y1

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
