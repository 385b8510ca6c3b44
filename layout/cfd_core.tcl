# FLOOR PLAN (core layout note)
# Rows from south to north: the zero-crossing chain, the arming path, the bias.
# The ladder stands in a column at the west end beside both rows.
set width 710.0
set height 427.5
set row_z 2.5            ;# south edge of the zero-crossing row
set row_a 157.8          ;# south edge of the arming row
set output build/layout/cfd_core.gds

drc off
units microns
gds readonly true
gds rescale false
foreach cell {cfd_bias cfd_ladder cfd_divider cfd_testsw cfd_zcc_pre cfd_trimdac cfd_gain cfd_d2s
              cfd_arm_pre cfd_arm_gain cfd_arm_d2s cfd_delay cfd_latch cfd_decap} {
    gds read build/layout/$cell.gds
}
cellname rename (UNNAMED) cfd_core
load cfd_core
source layout/core_procs.tcl

# PLACEMENT
# Leaves keep their own origins; each offset puts the leaf's box where the plan wants it.
leaf xshaper_xladder cfd_ladder 270v 23.9 [expr {$row_z + 2.0 + 292.4}]
leaf xshaper_xdivider cfd_divider 0 54.53 [expr {$row_z + 55.5}]
leaf xshaper_xtestsw cfd_testsw 0 120.135 130.0
leaf xzcc_xpre cfd_zcc_pre 0 171.265 [expr {$row_z + 2.725}]
leaf xzcc_xdac cfd_trimdac 0 235.3 [expr {$row_z + 5.33}]
set gain_y [expr {$row_z + 83.8 + 0.125}]
for {set i 1} {$i <= 5} {incr i} {
    leaf xzcc_xg$i cfd_gain h [expr {259.87 + ($i - 1) * 64.5}] $gain_y
}
leaf xzcc_xd2s cfd_d2s v 556.0 [expr {$row_z + 141.3 - 0.125}]
leaf xdelay cfd_delay 0 621.4 [expr {$row_z + 66.0 + 2.7}]
leaf xlatch cfd_latch 0 621.4 [expr {$row_z + 141.3 - 30.8}]
leaf xdecap_a1 cfd_decap 90 354.125 [expr {$row_z + 0.125 + 80.79}]
leaf xdecap_a2 cfd_decap 90 461.125 [expr {$row_z + 0.125 + 80.79}]
leaf xarm_xpre cfd_arm_pre h 235.545 [expr {$row_a + 2.725}]
leaf xarm_xg1 cfd_arm_gain 0 469.0 [expr {$row_a + 0.125}]
leaf xarm_xg2 cfd_arm_gain 0 555.0 [expr {$row_a + 0.125}]
leaf xarm_xd2s cfd_arm_d2s 0 601.0 [expr {$row_a + 0.125}]
leaf xdecap_d1 cfd_decap 90 430.125 [expr {$row_a + 66.0 + 80.79}]
leaf xdecap_d2 cfd_decap 90 544.125 [expr {$row_a + 66.0 + 80.79}]
leaf xbias cfd_bias 0 12.125 [expr {$row_a + 147.46 + 8.0 + 28.125}]

# SUBSTRATE ISLANDS
# The shaper's cells tap the substrate on SGND and the switching cells on VSSD, while
# every other cell taps it on VSSA. Each group sits on an island of its own, so the
# extraction keeps the three grounds apart, as the schematic does; on the die they
# meet only through the substrate's own resistance.
island {xshaper_xladder xshaper_xdivider xarm_xpre} 0.5
island {xdelay xlatch xdecap_d1 xdecap_d2} 0.5

# SUPPLY STRAPS
# Metal5, east to west, each its own pin; every strap keeps clear of the north and
# south edges, where the chip's top level joins channels. The quiet and shaper straps
# span the whole macro. The switching pair's straps start at the x given, east of the
# gain stages or the arming preamplifier, so that no VDDD or VSSD strap passes over
# the shaper, the divider's capacitor, FRAC, DEL, the first stage or the two gain
# chains (design review R41). The shaper's straps end east of the first stage and of the
# arming preamplifier, over the cells that return to SGND, which takes about 90 fF of
# coupling to VSSA and 12 fF to VSSD off the shaper's ground (core layout note).
array set straps {
    a_decap   {VDDA   3.5   8.0   0}
    a_floor   {VSSA  10.0  14.5   0}
    s_inputs  {SGND  34.5  45.0   0 228}
    a_dac     {VDDA  47.0  51.5   0}
    d_delay   {VSSD  70.0  76.0 550}
    d_delay_p {VDDD  81.5  88.0 550}
    a_gains   {VSSA  89.6  94.4   0}
    a_gains_p {VDDA  99.0 103.5   0}
    d_latch   {VSSD 112.5 118.0 550}
    a_pre_p   {VDDA 119.6 124.4   0}
    a_testsw  {VSSA 126.0 131.0   0}
    d_out_p   {VDDD 132.6 137.0 550}
    a_top_p   {VDDA 138.6 143.2   0}
    a_chan    {VSSA 144.8 149.3   0}
    d_chan    {VSSD 150.9 155.5 550}
    s_arm     {SGND 157.1 161.5   0 430}
    d_arm_p   {VDDD 168.5 176.0 595}
    a_arm_p   {VDDA 200.0 205.0   0}
    d_decap_p {VDDD 224.5 229.5 425}
    d_decap   {VSSD 294.0 300.0 425}
    a_arm_top {VDDA 301.6 306.0   0}
    a_bias    {VSSA 314.5 319.0   0}
    a_bias_p  {VDDA 400.0 405.5   0}
}
foreach name [lsort [array names straps]] {
    lassign $straps($name) net y0 y1 x0 x1
    if {$x1 eq ""} { set x1 $width }
    set use [expr {[string match VDD* $net] ? "power" : "ground"}]
    pin $net m5 $x0 $y0 $x1 $y1 $use
}

# SUPPLY DROPS
# zero-crossing row
# The decoupling cells lie turned, their VSS ring's lower edge along the west side.
foreach id {xdecap_a1 xdecap_a2} {
    foreach fy {20 50 80} {
        lassign [at $id 77.61 $fy] x y
        drop $x $y 2 [strap_y a_decap]
    }
    lassign [at $id 0 0.3] x y
    drop $x [strap_y a_floor] 1 [strap_y a_floor] 2.0 y
}
foreach fx {-30 0 30} {
    lassign [at xzcc_xpre $fx -2.3] x y
    drop $x $y 1 [strap_y a_floor] 2.0
    lassign [at xzcc_xpre $fx 116.52] x y
    drop $x [strap_y a_pre_p] 1 [strap_y a_pre_p] 2.0
}
foreach fx {20 50 80} {
    lassign [at xzcc_xdac $fx -4.03] x y
    drop $x $y 1 [strap_y a_floor] 2.0
    lassign [at xzcc_xdac $fx 37.62] x y
    drop $x $y 1 [strap_y a_dac] 2.0
}
for {set i 1} {$i <= 5} {incr i} {
    lassign [at xzcc_xg$i 28.57 0] x y
    drop $x [strap_y a_gains] 1 [strap_y a_gains] 1.0 y
    foreach fx {-15 15} {
        lassign [at xzcc_xg$i $fx 16.1] x y
        drop $x $y 1 [strap_y a_gains_p] 2.0
        lassign [at xzcc_xg$i $fx 53.19] x y
        drop $x $y 1 [strap_y a_top_p] 2.0
    }
}
foreach fx {20 40} {
    lassign [at xzcc_xd2s $fx 42.29] x y
    drop $x [strap_y a_gains_p] 1 [strap_y a_gains_p] 2.0
}
foreach fx {0.3 57.06} {
    lassign [at xzcc_xd2s $fx 0] x y
    drop $x [strap_y a_testsw] 1 [strap_y a_testsw] 1.0 y
}
lassign [at xzcc_xd2s 21.3 14.09] x y
drop $x [strap_y d_out_p] 1 [strap_y d_out_p] 2.0
lassign [at xzcc_xd2s 15.755 1.25] x y
drop $x $y 2 [strap_y d_chan]
foreach fx {2 6 10} {
    lassign [at xdelay $fx 0.4] x y
    drop $x $y 1 [strap_y d_delay] 2.0
}
foreach fx {4 14} {
    lassign [at xdelay $fx 20.0] x y
    drop $x $y 1 [strap_y d_delay_p] 2.0
}
foreach fx {15 55 65} {
    lassign [at xlatch $fx 0.4] x y
    drop $x $y 1 [strap_y d_latch] 2.0
}
foreach fx {60 66} {
    lassign [at xlatch $fx 30.0] x y
    drop $x $y 1 [strap_y d_out_p] 2.0
}
lassign [at xshaper_xtestsw -1.17 0.4] x y
drop $x $y 1 [strap_y a_testsw]
lassign [at xshaper_xtestsw 3 14.0] x y
drop $x $y 1 [strap_y a_top_p] 2.0

# arming row
foreach id {xarm_xg1 xarm_xg2} {
    foreach side {-37.66 37.66} {
        lassign [at $id $side 8.0] x y
        drop $x $y 1 [strap_y a_chan] 1.0 y
    }
    foreach fx {-15 15} {
        lassign [at $id $fx 59.94] x y
        drop $x $y 1 [strap_y a_arm_p] 2.0
    }
}
lassign [at xarm_xd2s 57.06 8.0] x y
drop $x $y 1 [strap_y a_chan] 1.0 y
foreach fx {15 40} {
    lassign [at xarm_xd2s $fx 44.59] x y
    drop $x [strap_y a_arm_p] 1 [strap_y a_arm_p] 2.0
}
lassign [at xarm_xd2s 28.15 18.39] x y
drop $x $y 1 [strap_y d_arm_p] 2.0
lassign [at xarm_xd2s 22.595 1.25] x y
drop $x $y 2 [strap_y d_chan]
foreach fx {-150 -75 -20 75 150} {
    lassign [at xarm_xpre $fx -2.3] x y
    drop $x $y 1 [strap_y s_arm] 2.0
}
foreach fx {-20 20} {
    lassign [at xarm_xpre $fx 141.71] x y
    drop $x $y 1 [strap_y a_arm_top] 2.0
}
foreach id {xdecap_d1 xdecap_d2} {
    foreach fy {20 50 80} {
        lassign [at $id 77.61 $fy] x y
        drop $x $y 2 [strap_y d_decap_p]
    }
    lassign [at $id 0 0.3] x y
    drop $x [strap_y d_decap] 1 [strap_y d_decap] 2.0 y
}

# bias
foreach fx {100 300 500} {
    lassign [at xbias $fx -27.7] x y
    drop $x $y 1 [strap_y a_bias] 2.0
}
foreach fx {60 90 120} {
    lassign [at xbias $fx 64.5] x y
    drop $x $y 1 [strap_y a_bias_p] 2.0
}

# shaper ground: the ladder's own bar along the west edge, and the divider's rail
foreach name {s_inputs s_arm} {
    lassign [at xshaper_xladder 100 20.4] x y
    via 4 $x [strap_y $name]
    lassign [at xshaper_xladder 200 20.4] x y
    via 4 $x [strap_y $name]
}
lassign [at xshaper_xdivider 0 13.86] x y
drop $x $y 1 [strap_y s_inputs] 2.0

# SIGNAL WIRES
# Signal tracks are 0.5 um on metal2 and metal3 and 0.8 um on metal4.
set m2w 0.5
set m3w 0.5
set m4w 0.8

# bias taps: a via2 and via3 on the bias cell's own line, then metal4 down to the load
proc bias_tap {net x} {
    array set line_y {VBQ 40.4 VBG 41.6 VBP 42.8 VBT 44.0}
    set y [at_y xbias 0 $line_y($net)]
    stack $x $y 2 4
    return $y
}

# FIRST STAGE INPUTS (design review R41)
# FRAC above DEL in one corridor under the SGND strap, a quiet track on each side
# and between them; the pair turns north in one jog beside the first stage, FRAC on
# metal2 and DEL on metal3, so neither crosses the other.
set del_y 38.1
set frac_y 42.1
set frac_x 115.0
set del_x 117.4
set shield_vbl_x 113.8
set shield_mid_x 116.2
set shield_sgnd_x 118.8

lassign [at xshaper_xladder 258.8 -10.0] ladder_x ladder_y
via 1 $ladder_x $del_y
seg m2 1.0 $ladder_x $del_y 43.4 $del_y
seg m2 $m2w 43.4 $del_y $del_x $del_y
via 2 $del_x $del_y
seg m3 $m3w $del_x $del_y $del_x 127.0
set inn [at xzcc_xpre -38.4 73.13]
seg m3 $m3w $del_x [lindex $inn 1] [lindex $inn 0] [lindex $inn 1]
via 2 {*}$inn
lassign [at xshaper_xtestsw 5.135 1.1] test_del_x test_del_y
seg m3 $m3w $del_x 127.0 $test_del_x 127.0
seg m3 $m3w $test_del_x 127.0 $test_del_x [expr {$test_del_y + 0.4}]
name_wire DEL m2 80.0 $del_y

lassign [at xshaper_xdivider 35.21 -10.7] frac_strap_x frac_strap_y
via 1 $frac_strap_x $frac_strap_y
seg m2 $m2w $frac_strap_x $frac_strap_y $frac_strap_x $frac_y
seg m2 $m2w [expr {$frac_strap_x - 0.25}] $frac_y $frac_x $frac_y
set inp [at xzcc_xpre -50.765 74.73]
seg m2 $m2w $frac_x $frac_y $frac_x 130.6
seg m2 $m2w $frac_x [lindex $inp 1] [expr {[lindex $inp 0] + 0.3}] [lindex $inp 1]
via 2 $frac_x 130.6
lassign [at xshaper_xtestsw -5.135 1.1] test_frac_x test_frac_y
seg m3 $m3w $frac_x 130.6 $frac_x [expr {$test_frac_y + 0.4}]
name_wire FRAC m2 100.0 $frac_y

# quiet tracks: VBL beside and between, SGND below and east
seg m2 $m2w 46.0 40.1 $shield_mid_x 40.1
via 1 $shield_mid_x 40.1
seg m1 0.5 $shield_mid_x 40.1 $shield_mid_x 128.6
seg m1 0.5 $shield_mid_x 128.6 [at_x xshaper_xtestsw -2.345 0] 128.6
lassign [at xshaper_xtestsw -2.345 1.1] test_vbl_x test_vbl_y
stack $test_vbl_x 128.6 1 3
seg m3 $m3w $test_vbl_x 128.6 $test_vbl_x [expr {$test_vbl_y + 0.4}]
seg m2 $m2w 91.0 44.1 $shield_vbl_x 44.1
seg m2 $m2w $shield_vbl_x 44.1 $shield_vbl_x 129.0
via 1 93.0 40.1
via 1 93.0 44.1
seg m1 0.5 93.0 40.1 93.0 44.1
lassign [at xshaper_xdivider 43.815 -10.7] vbl_strap_x vbl_strap_y
via 1 $vbl_strap_x $vbl_strap_y
seg m2 $m2w $vbl_strap_x $vbl_strap_y $vbl_strap_x 44.1
name_wire VBL m2 60.0 40.1

seg m2 $m2w 43.4 36.1 $shield_sgnd_x 36.1
via 1 $shield_sgnd_x 36.1
seg m1 0.5 $shield_sgnd_x 36.1 $shield_sgnd_x 125.0
drop 70.0 36.1 2 36.1
name_wire SGND m2 60.0 36.1

# SHAPER INPUTS AND WEST PINS
# IN, VBL and SGND leave the west edge above the ladder, below the bias.
set sgnd_pin_y 306.5
set vbl_pin_y 308.6
set in_pin_y 310.8
pin SGND m4 0 [expr {$sgnd_pin_y - 0.4}] 5.6 [expr {$sgnd_pin_y + 0.4}]
seg m4 1.2 3.5 [expr {$sgnd_pin_y + 0.4}] 3.5 300.5

pin VBL m3 0 [expr {$vbl_pin_y - 0.3}] 2.0 [expr {$vbl_pin_y + 0.3}]
seg m3 0.6 0 $vbl_pin_y 46.3 $vbl_pin_y
seg m3 0.6 46.0 $vbl_pin_y 46.0 40.1
via 2 46.0 40.1
lassign [at xarm_xpre 185.045 99.94] arm_vbl_x arm_vbl_y
via 2 46.0 $arm_vbl_y
seg m2 $m2w 46.0 $arm_vbl_y $arm_vbl_x $arm_vbl_y

pin IN m4 0 [expr {$in_pin_y - 0.4}] 2.0 [expr {$in_pin_y + 0.4}]
lassign [at xshaper_xladder 10.0 -5.0] ladder_in_x ladder_in_y
via 1 $ladder_in_x $ladder_in_y
seg m2 0.8 $ladder_in_x $ladder_in_y $ladder_in_x $in_pin_y
stack $ladder_in_x $in_pin_y 2 4
seg m4 $m4w 0 $in_pin_y 95.9 $in_pin_y
lassign [at xshaper_xdivider 6.5 9.96] div_in_x div_in_y
seg m4 $m4w $div_in_x $in_pin_y $div_in_x $div_in_y
stack $div_in_x $div_in_y 2 4
lassign [at xarm_xpre 140.0 101.54] arm_in_x arm_in_y
seg m4 $m4w $arm_in_x $in_pin_y $arm_in_x $arm_in_y
stack $arm_in_x $arm_in_y 2 4
name_wire IN m4 40.0 $in_pin_y

# TEST SWITCH CONTROL
# TEST reaches the switches from the north, away from the pair below them.
set test_y 146.6
lassign [at xshaper_xtestsw 1.17 6.2] test_sw_x test_sw_y
via 2 $test_sw_x $test_sw_y
seg m3 $m3w $test_sw_x $test_sw_y $test_sw_x $test_y
seg m3 $m3w [expr {$test_sw_x - 0.25}] $test_y 605.0 $test_y
via 3 605.0 $test_y
seg m4 $m4w 605.0 $test_y 645.0 $test_y
via 3 645.0 $test_y
seg m3 $m3w 645.0 $test_y 706.0 $test_y
seg m3 $m3w 706.0 $test_y 706.0 147.5
seg m3 $m3w 706.0 147.5 $width 147.5
lassign [at xlatch 31.05 19.2] latch_test_x latch_test_y
seg m3 $m3w $latch_test_x $test_y $latch_test_x $latch_test_y
via 2 $latch_test_x $latch_test_y
name_wire TEST m3 300.0 $test_y

# FIRST STAGE OUTPUTS AND TRIM
# o1p and o1n leave on metal4 south of the stage's own output band; trp and trn on
# metal3 nest round them to the DAC's output lines at its top.
set trn_x [expr {[at_x xzcc_xpre 51.265 0] + 0.8}]
set trp_x [expr {$trn_x + 1.5}]
set o1p_x [expr {$trp_x + 2.2}]
set o1n_x [expr {$o1p_x + 1.5}]
lassign [at xzcc_xpre 9.6 41.0] x y
seg m4 $m4w $x $y $o1p_x $y
lassign [at xzcc_xg1 29.87 18.35] g1_inp_x g1_inp_y
seg m4 $m4w $o1p_x $y $o1p_x $g1_inp_y
stack $o1p_x $g1_inp_y 2 4
seg m2 $m2w $o1p_x $g1_inp_y [expr {$g1_inp_x + 0.5}] $g1_inp_y
name_wire xzcc_o1p m4 200.0 $y
lassign [at xzcc_xpre -9.6 40.8] x y
set o1n_y [at_y xzcc_xpre 0 37.0]
seg m4 $m4w $x $y $x $o1n_y
seg m4 $m4w $x $o1n_y $o1n_x $o1n_y
lassign [at xzcc_xg1 29.87 14.4] g1_inn_x g1_inn_y
seg m4 $m4w $o1n_x $o1n_y $o1n_x $g1_inn_y
stack $o1n_x $g1_inn_y 2 4
seg m2 $m2w $o1n_x $g1_inn_y [expr {$g1_inn_x + 0.5}] $g1_inn_y
name_wire xzcc_o1n m4 200.0 $o1n_y

set trp_top 52.6
set trn_top 53.6
lassign [at xzcc_xpre 51.265 20.51] x y
seg m2 $m2w [expr {$x - 0.3}] $y $trp_x $y
via 2 $trp_x $y
seg m3 $m3w $trp_x $y $trp_x $trp_top
lassign [at xzcc_xdac 99.81 34.595] dac_trp_x dac_top
seg m3 $m3w $trp_x $trp_top $dac_trp_x $trp_top
seg m3 $m3w $dac_trp_x $trp_top $dac_trp_x [expr {$dac_top - 0.5}]
name_wire xzcc_trp m3 280.0 $trp_top
lassign [at xzcc_xpre 17.15 21.41] x y
via 2 $x $y
seg m3 $m3w $x $y $trn_x $y
seg m3 $m3w $trn_x $y $trn_x $trn_top
set dac_trn_x [at_x xzcc_xdac 100.81 0]
seg m3 $m3w $trn_x $trn_top $dac_trn_x $trn_top
seg m3 $m3w $dac_trn_x $trn_top $dac_trn_x [expr {$dac_top - 0.5}]
name_wire xzcc_trn m3 280.0 $trn_top

# GAIN CHAIN
for {set i 1} {$i <= 4} {incr i} {
    set next [expr {$i + 1}]
    lassign [at xzcc_xg$i -30.07 18.35] x y
    set edge [expr {[at_x xzcc_xg$next 29.87 0] + 0.5}]
    via 2 $x $y
    seg m2 $m2w $x $y $edge $y
    name_wire xzcc_o${next}p m2 [expr {($x + $edge) / 2.0}] $y
    lassign [at xzcc_xg$i -27.07 14.4] x y
    via 2 $x $y
    seg m2 $m2w $x $y $edge $y
    name_wire xzcc_o${next}n m2 [expr {($x + $edge) / 2.0}] $y
}

# g5 to the output stage: o6p climbs on metal4, o6n on metal2 beside it
lassign [at xzcc_xd2s -0.5 10.45] d2s_inp_x d2s_inp_y
lassign [at xzcc_xd2s -0.5 9.55] d2s_inn_x d2s_inn_y
lassign [at xzcc_xg5 -30.07 31.6] x y
stack $x $y 3 4
seg m4 $m4w $x $y $x $d2s_inp_y
seg m4 $m4w $x $d2s_inp_y 553.9 $d2s_inp_y
stack 553.9 $d2s_inp_y 2 4
seg m2 $m2w 553.9 $d2s_inp_y [expr {$d2s_inp_x + 0.9}] $d2s_inp_y
name_wire xzcc_o6p m4 [expr {$x + 1.0}] $d2s_inp_y
lassign [at xzcc_xg5 -27.07 25.6] x y
via 2 $x $y
seg m2 $m2w $x $y 552.0 $y
seg m2 $m2w 552.0 $y 552.0 $d2s_inn_y
seg m2 $m2w 551.75 $d2s_inn_y [expr {$d2s_inn_x + 0.9}] $d2s_inn_y
name_wire xzcc_o6n m2 [expr {$x + 2.0}] $y

# ZERO CROSSING OUTPUT, DELAY AND LATCH
set zc_y 143.6
set zc_pin_y 153.5
lassign [at xzcc_xd2s 17.54 2.5] zc_x zc_top
seg m3 0.6 $zc_x [expr {$zc_top - 0.5}] $zc_x $zc_y
via 3 $zc_x $zc_y
lassign [at xlatch 38.65 17.2] latch_zc_x latch_zc_y
seg m4 $m4w $zc_x $zc_y $latch_zc_x $zc_y
seg m4 $m4w $latch_zc_x $latch_zc_y $latch_zc_x $zc_pin_y
stack $latch_zc_x $latch_zc_y 2 4
via 3 $latch_zc_x $zc_pin_y
seg m3 $m3w $latch_zc_x $zc_pin_y $width $zc_pin_y
lassign [at xdelay 0.365 9.2] delay_a_x delay_a_y
set zc_drop [at_x xdelay -1.5 0]
seg m4 $m4w $zc_drop $zc_y $zc_drop $delay_a_y
stack $zc_drop $delay_a_y 2 4
seg m2 $m2w $zc_drop $delay_a_y $delay_a_x $delay_a_y
name_wire ZC m4 600.0 $zc_y

set zcd_y 118.5
lassign [at xdelay 7.935 10.2] x y
stack $x $y 2 4
lassign [at xlatch 39.45 8.2] latch_zcd_x latch_zcd_y
seg m4 $m4w $x $y $x $zcd_y
seg m4 $m4w $x $zcd_y $latch_zcd_x $zcd_y
seg m4 $m4w $latch_zcd_x $zcd_y $latch_zcd_x $latch_zcd_y
stack $latch_zcd_x $latch_zcd_y 2 4
name_wire ZCD m4 645.0 $zcd_y

lassign [at xlatch 69.175 8.2] x y
seg m2 $m2w [expr {$x - 0.3}] $y [expr {$width - 1.0}] $y
via 2 [expr {$width - 1.0}] $y
pin OUT m3 [expr {$width - 2.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]

# ARMING PATH
lassign [at xarm_xpre -128.0 30.5] a1p_x a1p_y
lassign [at xarm_xg1 -38.46 21.9] g1a_inp_x g1a_inp_y
stack $a1p_x $a1p_y 2 4
seg m4 $m4w $a1p_x $a1p_y 426.0 $a1p_y
seg m4 $m4w 426.0 $a1p_y 426.0 $g1a_inp_y
stack 426.0 $g1a_inp_y 2 4
seg m2 $m2w 426.0 $g1a_inp_y $g1a_inp_x $g1a_inp_y
name_wire xarm_a1p m4 400.0 $a1p_y

lassign [at xarm_xpre -148.0 27.7] a1n_x a1n_y
lassign [at xarm_xg1 38.46 21.0] g1a_inn_x g1a_inn_y
stack $a1n_x $a1n_y 2 4
seg m4 $m4w $a1n_x $a1n_y 424.0 $a1n_y
via 3 424.0 $a1n_y
seg m3 $m3w 424.0 $a1n_y 428.5 $a1n_y
via 3 428.5 $a1n_y
seg m4 $m4w 428.5 $a1n_y 509.5 $a1n_y
seg m4 $m4w 509.5 $a1n_y 509.5 $g1a_inn_y
stack 509.5 $g1a_inn_y 2 4
seg m2 $m2w 509.5 $g1a_inn_y $g1a_inn_x $g1a_inn_y
name_wire xarm_a1n m4 470.0 $a1n_y

set a2p_y 198.5
lassign [at xarm_xg1 -38.46 37.6] x y
lassign [at xarm_xg2 -38.46 21.9] g2a_inp_x g2a_inp_y
seg m2 $m2w [expr {$x + 0.5}] $y 428.0 $y
stack 428.0 $y 2 4
seg m4 $m4w 428.0 $y 428.0 $a2p_y
seg m4 $m4w 428.0 $a2p_y 513.5 $a2p_y
seg m4 $m4w 513.5 $a2p_y 513.5 $g2a_inp_y
stack 513.5 $g2a_inp_y 2 4
seg m2 $m2w 513.5 $g2a_inp_y $g2a_inp_x $g2a_inp_y
name_wire xarm_a2p m4 470.0 $a2p_y

set a2n_y 201.0
lassign [at xarm_xg1 38.46 33.8] x y
lassign [at xarm_xg2 38.46 21.0] g2a_inn_x g2a_inn_y
seg m2 $m2w [expr {$x - 0.5}] $y 510.6 $y
via 2 510.6 $y
seg m3 $m3w 510.6 $y 510.6 $a2n_y
seg m3 $m3w 510.6 $a2n_y 596.8 $a2n_y
seg m3 $m3w 596.8 $a2n_y 596.8 $g2a_inn_y
via 2 596.8 $g2a_inn_y
seg m2 $m2w 596.8 $g2a_inn_y $g2a_inn_x $g2a_inn_y
name_wire xarm_a2n m3 550.0 $a2n_y

lassign [at xarm_xd2s -0.5 12.75] d2sa_inp_x d2sa_inp_y
lassign [at xarm_xd2s -0.5 11.85] d2sa_inn_x d2sa_inn_y
lassign [at xarm_xg2 23.2 37.6] x y
stack $x $y 2 4
seg m4 $m4w $x $y 598.4 $y
seg m4 $m4w 598.4 $y 598.4 $d2sa_inp_y
stack 598.4 $d2sa_inp_y 2 4
seg m2 $m2w 598.4 $d2sa_inp_y [expr {$d2sa_inp_x + 1.0}] $d2sa_inp_y
name_wire xarm_a3p m4 [expr {$x + 5.0}] $y
lassign [at xarm_xg2 38.46 33.8] x y
seg m2 $m2w [expr {$x - 0.5}] $y 595.0 $y
via 2 595.0 $y
seg m3 $m3w 595.0 $y 595.0 $d2sa_inn_y
via 2 595.0 $d2sa_inn_y
seg m2 $m2w 595.0 $d2sa_inn_y [expr {$d2sa_inn_x + 1.0}] $d2sa_inn_y
name_wire xarm_a3n m3 595.0 185.0

# ARM: down beside the latch, west to the preamplifier's hysteresis switch, east to its pin
set arm_y 150.5
lassign [at xarm_xd2s 24.38 2.2] arm_x arm_bottom
seg m3 0.6 $arm_x [expr {$arm_bottom + 0.5}] $arm_x $arm_y
lassign [at xarm_xpre -142.0 19.3] hys_x hys_y
seg m3 $m3w $hys_x $arm_y $width $arm_y
via 3 $hys_x $arm_y
seg m4 $m4w $hys_x $arm_y $hys_x $hys_y
stack $hys_x $hys_y 2 4
set arm_drop 616.5
lassign [at xlatch 0.365 8.2] latch_arm_x latch_arm_y
seg m3 $m3w $arm_drop $arm_y $arm_drop $latch_arm_y
via 2 $arm_drop $latch_arm_y
seg m2 $m2w $arm_drop $latch_arm_y [expr {$latch_arm_x + 0.3}] $latch_arm_y
name_wire ARM m3 500.0 $arm_y

# BIAS LINES
# Each load takes its own tap on the bias cell's line, straight down on metal4.
set y [bias_tap VBQ 142.625]
set zcc_vbq [at xzcc_xpre -28.215 120.42]
seg m4 $m4w 142.625 $y 142.625 127.5
stack 142.625 127.5 2 4
seg m2 $m2w 142.375 127.5 [lindex $zcc_vbq 0] 127.5
seg m2 $m2w [lindex $zcc_vbq 0] 127.75 [lindex $zcc_vbq 0] [expr {[lindex $zcc_vbq 1] - 0.5}]
name_wire VBQ m4 142.625 200.0
lassign [at xarm_xpre -177.0 22.1] x vbq_y
set y [bias_tap VBQ $x]
seg m4 $m4w $x $y $x 196.0
via 3 $x 196.0
seg m3 $m3w $x 196.0 $x $vbq_y
via 2 $x $vbq_y

set y [bias_tap VBP 234.11]
seg m4 $m4w 234.11 $y 234.11 50.6
stack 234.11 50.6 2 4
seg m2 0.32 234.11 50.6 234.11 48.8
name_wire VBP m4 234.11 200.0
lassign [at xarm_xpre -160.3 20.7] x vbp_y
set y [bias_tap VBP $x]
seg m4 $m4w $x $y $x 196.0
via 3 $x 196.0
seg m3 $m3w $x 196.0 $x $vbp_y
via 2 $x $vbp_y

set vbg_y 144.6
set y [bias_tap VBG 300.0]
seg m4 $m4w 300.0 $y 300.0 $vbg_y
via 3 300.0 $vbg_y
seg m3 $m3w [expr {[at_x xzcc_xg1 0 0] - 0.3}] $vbg_y [expr {[at_x xzcc_xg5 0 0] + 0.3}] $vbg_y
for {set i 1} {$i <= 5} {incr i} {
    lassign [at xzcc_xg$i 0 57.49] x y
    seg m2 $m2w $x [expr {$y - 0.5}] $x [expr {$vbg_y + 0.25}]
    via 2 $x $vbg_y
}
name_wire VBG m3 350.0 $vbg_y

foreach id {xarm_xg1 xarm_xg2} {
    lassign [at $id 0 64.24] x top
    set y [bias_tap VBT $x]
    seg m4 $m4w $x $y $x 223.0
    stack $x 223.0 2 4
    seg m2 $m2w $x 223.25 $x [expr {$top - 0.5}]
}
set y [bias_tap VBT 656.425]
lassign [at xarm_xd2s 55.425 11.81] x d2sa_vbp_y
seg m4 $m4w 656.425 $y 656.425 $d2sa_vbp_y
stack 656.425 $d2sa_vbp_y 2 4
set y [bias_tap VBT 600.0]
lassign [at xzcc_xd2s 56.0 9.51] d2s_vbp_x d2s_vbp_y
seg m4 $m4w 600.0 $y 600.0 144.9
via 3 600.0 144.9
seg m3 $m3w 600.0 144.9 $d2s_vbp_x 144.9
seg m3 $m3w $d2s_vbp_x 144.9 $d2s_vbp_x $d2s_vbp_y
via 2 $d2s_vbp_x $d2s_vbp_y
name_wire VBT m4 600.0 250.0

# TRIM CODE
# The digital pins face the logic east of the core on metal3 at a 3 um pitch. CODE[5:0],
# RND and WADJ fall in a metal4 lane east of the latch and run west to the DAC under the
# decoupling cells, lowest code bit outermost so that no two cross.
set digital_pins {TEST ARM ZC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND WADJ}
set pin_y0 147.5
set pitch 3.0
set k 0
foreach net $digital_pins {
    set y [expr {$pin_y0 + $k * $pitch}]
    pin $net m3 [expr {$width - 2.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    incr k
}
set lane_x [expr {$width - 11.2}]
set k 0
foreach net {CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND WADJ} frame_y {7.485 11.085 14.685 18.285 21.885 25.485 29.085 32.685} {
    set y_pin [expr {$pin_y0 + (3 + $k) * $pitch}]
    set x [expr {$lane_x - $k * 0.9}]
    lassign [at xzcc_xdac 113.21 $frame_y] dac_x dac_y
    seg m3 $m3w $x $y_pin $width $y_pin
    via 3 $x $y_pin
    seg m4 0.4 $x $y_pin $x [expr {$dac_y - 0.2}]
    seg m4 0.4 $x $dac_y 349.3 $dac_y
    stack 349.3 $dac_y 2 4
    seg m2 0.32 349.3 $dac_y [expr {$dac_x - 0.3}] $dac_y
    name_wire $net m4 500.0 $dac_y
    incr k
}

# ABSTRACT
select top cell
property FIXED_BBOX "0 0 $width $height"
gds write $output
lef write [file rootname $output].lef -hide
quit -noprompt
