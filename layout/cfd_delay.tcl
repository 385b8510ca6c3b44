# SIZES (xschem/cfd_delay.sch)
set res_w 1           ;# R1
set res_l 40
set div_w 0.35        ;# RA and RB, of the kit's 0.35 um cell
set ra_l 50
set rb_l 33.5
set cap_w 18          ;# C1
set cap_l 18
set ref_w 14.6        ;# CR, its L along x
set ref_l 11.6
set fold_w 5          ;# widest finger; MB is drawn as two of 5 um

# PLAN
set out_file build/layout/cfd_delay.gds
set plate_gap 1.9      ;# metal3 beside a MIM's bottom plate
set res_y -2.0         ;# R1, then RA and RB under it
set ra_y -5.0
set rb_y -8.0
set head_gap 2.5       ;# a resistor's heads are its L and this apart

# HELPERS
source layout/device_procs.tcl
source layout/logic_procs.tcl

cellname rename (UNNAMED) cfd_delay
load cfd_delay
units microns
drc off
snap internal

# ROWS
# The first inverter and the bypass, the two inverters to Y, the mirror and the
# comparator's pair and tail, left to right. The lvt devices end the upper row,
# and NO's four devices stand side by side, since every femtofarad on NO slows
# the comparator and lets the supply time the edge.
fet mn1 n 2 0.15 VSS A N1
fet mn4 n 1 0.15 VSS N4 Y
fet mnb n 1 0.5 VSS ND ND
fet mna n 1 0.5 VSS ND NO
fet mn3 n 0.5 0.15 VSS NO N4
fet mp1 p 4 0.15 VDD A N1
fet mba p $fold_w 0.15 VDD A N2
fet mbb p $fold_w 0.15 N2 A VDD
fet mp4 p 2 0.15 VDD N4 Y
fet mp3 p 1 0.15 VDD NO N4
fet mpa p 4 0.35 NT N2 NO lvt
fet mpb p 4 0.35 NT NR ND lvt
fet mt p 3 1 VDD NR NT lvt
set rows_right [expr {max($row_cursor(n), $row_cursor(p)) + 1.2}]

# R1 runs from its N1 head left of the rows to its N2 head right of them, under
# the VSS rail, and RA and RB run under it from NR's column beside the N1
# column. CR stands between those columns and the rows, with its bottom plate
# up to the VDD rail, and C1 right of the N2 head, with its bottom plate on the
# VDD rail's end.
set n2_x [expr {$rows_right + 1.8}]
set n1_x [expr {$n2_x - $res_l - $head_gap}]
set nr_x [expr {$n1_x + 1.0}]
set ref_x0 [expr {$nr_x + 1.5}]
set cap_x0 [expr {$n2_x + $plate_gap}]
if {$ref_x0 + $ref_l + 0.4 > -1.0} {
    error "CR at $ref_x0 meets the rows"
}
reserve N1 $n1_x
reserve NR $nr_x
reserve N2 $n2_x

plan_rows 0.0
draw_rows

# R-C
lassign [res_along_x r1 [expr {$n1_x + $res_l / 2.0 + 1.25}] $res_y $res_w $res_l] left_head right_head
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
draw m4 [expr {$right_head - 0.4}] [expr {$plate_y - 0.4}] [expr {$cap_x0 + 2.0}] [expr {$plate_y + 0.4}]

# bottom plate from its contact strip over to the VDD rail's end
set strip_y [expr {$cap_y1 - 0.25}]
set plate_x [expr {$rows_right - 0.8}]
draw m4 [expr {$plate_x - 0.4}] [expr {$strip_y - 0.24}] [expr {$cap_x0 + 3.0}] [expr {$strip_y + 0.24}]
draw m4 [expr {$plate_x - 0.4}] [expr {min($vdd_y0, $strip_y - 0.24)}] [expr {$plate_x + 0.4}] [expr {max($vdd_y1, $strip_y + 0.24)}]
contacts $plate_x [expr {($vdd_y0 + $vdd_y1) / 2}] 0.4 0.4 1 4

# DIVIDER
# RA and RB meet at NR's column. RB's VSS head rises to the VSS rail on metal1,
# and RA's VDD head reaches the VDD rail's end on metal2 and a column between
# the rows and the N2 column.
lassign [res_along_x ra [expr {$nr_x + $ra_l / 2.0 + 1.25}] $ra_y $div_w $ra_l 0p35] ra_nr ra_vdd
lassign [res_along_x rb [expr {$nr_x + $rb_l / 2.0 + 1.25}] $rb_y $div_w $rb_l 0p35] rb_nr rb_vss
contacts $ra_nr $ra_y 0.4 0.4 1 4
lappend drops NR $ra_nr $ra_y
contacts $rb_nr $rb_y 0.4 0.4 1 3
lappend drops NR $rb_nr $rb_y
draw m1 [expr {$rb_vss - 0.3}] [expr {$rb_y - 0.3}] [expr {$rb_vss + 0.3}] [expr {$vss_y0 + 0.1}]

set vdd_x [expr {$rows_right + 0.8}]
contacts $ra_vdd $ra_y 0.4 0.4 1 2
draw m2 [expr {$vdd_x - 0.3}] [expr {$ra_y - 0.3}] [expr {$ra_vdd + 0.3}] [expr {$ra_y + 0.3}]
contacts $vdd_x $ra_y 0.4 0.4 2 3
draw m3 [expr {$vdd_x - 0.25}] [expr {$ra_y - 0.3}] [expr {$vdd_x + 0.25}] $vdd_y1
draw m1 [expr {$rows_right - 0.2}] $vdd_y0 [expr {$vdd_x + 0.3}] $vdd_y1
contacts $vdd_x [expr {($vdd_y0 + $vdd_y1) / 2}] 0.4 0.4 1 3
set edge_x [expr {$cap_x1 + 1.5}]

# CR's top plate from NR's column, and its bottom plate's strip up to the VDD rail
put cr 0 0 sky130::sky130_fd_pr__cap_mim_m3_1 w $ref_w l $ref_l
clockwise 270
select cell cr
move to [on_grid $ref_x0] [on_grid [expr {$vss_y1 + 1.5}]]
select cell cr
lassign [box values] ref_x0 ref_y0 ref_x1 ref_y1
set ref_plate_y [expr {$ref_y0 + 1.2}]
draw m4 [expr {$nr_x - 0.4}] [expr {$ra_y - 0.4}] [expr {$nr_x + 0.4}] [expr {$ref_plate_y + 0.4}]
draw m4 [expr {$nr_x - 0.4}] [expr {$ref_plate_y - 0.4}] [expr {$ref_x0 + 2.0}] [expr {$ref_plate_y + 0.4}]
set ref_strip_y [expr {$ref_y1 - 0.25}]
set ref_strap_x [expr {($ref_x0 + $ref_x1) / 2}]
draw m4 [expr {$ref_x0 + 1.0}] [expr {$ref_strip_y - 0.24}] [expr {$ref_x1 - 1.0}] [expr {$ref_strip_y + 0.24}]
draw m4 [expr {$ref_strap_x - 0.4}] [expr {$ref_strip_y - 0.24}] [expr {$ref_strap_x + 0.4}] $vdd_y1
contacts $ref_strap_x [expr {($vdd_y0 + $vdd_y1) / 2}] 0.4 0.4 1 4

# RAILS AND TRACKS
draw_rails [expr {$n1_x - 1.0}] $rows_right
tap_strip psd psc $rows_right $vss_y0 $edge_x $vss_y1
draw_tracks

# PORTS
track_pin A left
track_pin Y right
port_pin VDD m1 [expr {$n1_x - 1.0}] $vdd_y0 [expr {$n1_x + 1.0}] $vdd_y1
port_pin VSS m1 [expr {$n1_x - 1.0}] $vss_y0 [expr {$n1_x + 1.0}] $vss_y1

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
