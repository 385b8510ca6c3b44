# SIZES (xschem/cfd_latch.sch)
set hold_res_l 45      ;# RH, 1 um wide like RD
set hold_cap 11        ;# CH
set arm_res_l 0.52     ;# RD; the kit's cell at L=0.5 fails Magic's DRC read back from GDS
set arm_cap 2          ;# CD

# PLAN
set out_file build/layout/cfd_latch.gds
set hold_head_x -2.0   ;# RH's H1 head, left of the rows

# HELPERS
source layout/device_procs.tcl
source layout/logic_procs.tcl

cellname rename (UNNAMED) cfd_latch
load cfd_latch
units microns
drc off
snap internal

# ROWS
# Left to right: the arming hold, the reset gate and RSTB, the ARM_D delay,
# the test inverter, the set gate, the NAND latch and the output buffer. RH's
# head columns come up through the lower row at both ends of the hold, and
# RD's heads lie on the columns of MND1's drain and MND2's gate, so AD1 and
# AD2 take no track of their own beyond their devices.
set hold_tail_x [expr {$hold_head_x + $hold_res_l + 2.5}]
reserve H1 $hold_head_x
reserve H2 $hold_tail_x

fet mnh1 n 0.5 0.15 VSS ARM HB
fet mnh2 n 2 0.15 VSS HB H1
fet mnh3 n 0.5 0.15 VSS H2 H3
fet mnh4 n 1 0.15 ARMS HB HN
fet mnh5 n 1 0.15 HN H3 VSS
fet mnr0 n 1 0.15 RST ARMS R1
fet mnr1 n 1 0.15 R1 TESTB VSS
fet mnr n 0.5 0.15 VSS RST RSTB
set arm_head_x [expr {[fet mnd1 n 0.5 0.15 VSS ARMS AD1] + 1.585}]
set arm_tail_x [expr {$arm_head_x + $arm_res_l + 2.5}]
reserve AD2 $arm_tail_x
fet_at mnd2 n [expr {$arm_tail_x - 0.365}] 0.5 0.15 VSS AD2 AD3
fet mnd3 n 0.5 0.15 VSS AD3 AD4
fet mnd4 n 0.5 0.15 VSS AD4 ARMD
fet mnt n 0.5 0.15 VSS TEST TESTB
fet mns0 n 2 0.15 SETB ARMD S1
fet mns1 n 2 0.15 S1 ZC S2
fet mns2 n 2 0.15 S2 ZCD S3
fet mns3 n 2 0.15 S3 ARMS S4
fet mns4 n 2 0.15 S4 TESTB VSS
fet mnq0 n 1 0.15 Q SETB Q1
fet mnq1 n 1 0.15 Q1 QB VSS
fet mnb0 n 1 0.15 QB RSTB B1
fet mnb1 n 1 0.15 B1 Q VSS
fet mno1 n 1 0.15 VSS Q QN
fet mno2a n 3 0.15 VSS QN OUT
fet mno2b n 3 0.15 OUT QN VSS

fet mph1 p 1 0.15 VDD ARM HB
fet mph2 p 4 0.15 VDD HB H1
fet mbha p 5 0.15 VDD HB H2
fet mbhb p 5 0.15 H2 HB VDD
fet mph3 p 1 0.15 VDD H2 H3
fet mph4 p 1 0.15 VDD HB ARMS
fet mph5 p 1 0.15 ARMS H3 VDD
fet mpr0 p 1 0.15 VDD ARMS RST
fet mpr1 p 1 0.15 RST TESTB VDD
fet mpr p 1 0.15 VDD RST RSTB
fet mpd1 p 1 0.15 VDD ARMS AD1
fet mpd2 p 1 0.15 VDD AD2 AD3
fet mpd3 p 1 0.15 VDD AD3 AD4
fet mpd4 p 1 0.15 VDD AD4 ARMD
fet mpt p 1 0.15 VDD TEST TESTB
fet mps0 p 1 0.15 VDD ARMD SETB
fet mps1 p 1 0.15 SETB ZC VDD
fet mps2 p 1 0.15 VDD ZCD SETB
fet mps3 p 1 0.15 SETB ARMS VDD
fet mps4 p 1 0.15 VDD TESTB SETB
fet mpq0 p 1 0.15 VDD SETB Q
fet mpq1 p 1 0.15 Q QB VDD
fet mpb0 p 1 0.15 VDD RSTB QB
fet mpb1 p 1 0.15 QB Q VDD
fet mpo1 p 2 0.15 VDD Q QN
fet mpo2a p 4 0.15 VDD QN OUT
fet mpo2b p 4 0.15 OUT QN VDD
fet mpo2c p 4 0.15 VDD QN OUT
set rows_right [expr {max($row_cursor(n), $row_cursor(p)) + 1.2}]

plan_rows 0.0
draw_rows

# R-C UNDER THE VSS RAIL
# RD and CD on a second line under RH, clear of CH
set res_y [expr {$vss_y0 - 2.0}]
set hold_strap [rc_under rh ch $hold_head_x $res_y 1 $hold_res_l $hold_cap -2.0 H1 H2]
set arm_strap [rc_under rd cd $arm_head_x [expr {$res_y - 2.5}] 1 $arm_res_l $arm_cap 0.0 AD1 AD2]

# RAILS AND TRACKS
draw_rails [expr {$hold_head_x - 1.0}] [expr {max($rows_right, $arm_strap + 1.0)}]
draw_tracks

# PORTS
foreach net {ARM ZC ZCD TEST} {
    track_pin $net left
}
track_pin OUT right
port_pin VDD m1 0 $vdd_y0 2 $vdd_y1
port_pin VSS m1 0 $vss_y0 2 $vss_y1

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
