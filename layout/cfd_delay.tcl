# SIZES (xschem/cfd_delay.sch)
set res_w 1
set res_l 50
set cap_w 19          ;# C1
set cap_l 19
set fold_w 5           ;# widest finger; MB is drawn as two of 5 um

# PLAN
set out_file build/layout/cfd_delay.gds
set head_x -2.0        ;# R1's N1 head, left of the rows
set plate_gap 1.9      ;# metal3 beside the MIM's bottom plate

# HELPERS
source layout/device_procs.tcl
source layout/logic_procs.tcl

cellname rename (UNNAMED) cfd_delay
load cfd_delay
units microns
drc off
snap internal

# ROWS
# The first inverter, the bypass and the three stages after the R-C, left to
# right. R1's head column comes up left of the rows.
reserve N1 $head_x
fet mn1 n 2 0.15 VSS A N1
fet mn2 n 0.5 0.15 VSS N2 N3
fet mn3 n 0.5 0.15 VSS N3 N4
fet mn4 n 1 0.15 VSS N4 Y
fet mp1 p 4 0.15 VDD A N1
fet mba p $fold_w 0.15 VDD A N2
fet mbb p $fold_w 0.15 N2 A VDD
fet mp2 p 1 0.15 VDD N2 N3
fet mp3 p 1 0.15 VDD N3 N4
fet mp4 p 2 0.15 VDD N4 Y
set rows_right [expr {max($row_cursor(n), $row_cursor(p)) + 1.2}]

# R1 spans the cell under the VSS rail. Its N2 head rises on a column to the
# track and on metal4 into C1's top plate, and C1 sits between the rows and
# that column with its bottom plate's contact strip along the top, strapped
# on metal4 to the VDD rail.
set res_y -2.0
set right_head_x [expr {$head_x + $res_l + 2.5}]
reserve N2 $right_head_x
set cap_x1 [expr {$right_head_x - $plate_gap}]
set cap_x0 [expr {$cap_x1 - $cap_l - 0.4}]
set strap_x [expr {$cap_x0 - $plate_gap}]
if {$strap_x < $rows_right + 1.0} {
    error "C1 at $strap_x meets the rows"
}

plan_rows 0.0
draw_rows

# R-C
lassign [res_along_x r1 [expr {$head_x + $res_l / 2.0 + 1.25}] $res_y $res_w $res_l] left_head right_head
contacts $left_head $res_y 0.4 0.4 1 3
lappend drops N1 $left_head $res_y
contacts $right_head $res_y 0.4 0.4 1 4
lappend drops N2 $right_head $res_y

put c1 0 0 sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l
clockwise 270
select cell c1
move to [on_grid $cap_x0] [on_grid [expr {$vss_y1 + 1.5}]]
select cell c1
lassign [box values] cap_x0 cap_y0 cap_x1 cap_y1

# top plate from the head, entering near its lower edge
set plate_y [expr {$cap_y0 + 1.2}]
draw m4 [expr {$right_head - 0.4}] [expr {$res_y - 0.4}] [expr {$right_head + 0.4}] [expr {$plate_y + 0.4}]
draw m4 [expr {$cap_x1 - 2.0}] [expr {$plate_y - 0.4}] [expr {$right_head + 0.4}] [expr {$plate_y + 0.4}]

# bottom plate from its contact strip over to the VDD rail's end
set strip_y [expr {$cap_y1 - 0.25}]
set plate_x [expr {$rows_right - 0.8}]
draw m4 [expr {$plate_x - 0.4}] [expr {$strip_y - 0.24}] [expr {$cap_x0 + 3.0}] [expr {$strip_y + 0.24}]
draw m4 [expr {$plate_x - 0.4}] [expr {min($vdd_y0, $strip_y - 0.24)}] [expr {$plate_x + 0.4}] [expr {max($vdd_y1, $strip_y + 0.24)}]
contacts $plate_x [expr {($vdd_y0 + $vdd_y1) / 2}] 0.4 0.4 1 4
set edge_x [expr {$right_head + 1.5}]

# RAILS AND TRACKS
draw_rails [expr {$head_x - 1.0}] $rows_right
tap_strip psd psc $rows_right $vss_y0 $edge_x $vss_y1
draw_tracks

# PORTS
track_pin A left
track_pin Y right
port_pin VDD m1 0 $vdd_y0 2 $vdd_y1
port_pin VSS m1 0 $vss_y0 2 $vss_y1

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
