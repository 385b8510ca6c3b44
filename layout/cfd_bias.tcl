# SIZES (xschem/cfd_bias.sch)
set mirror_p {pfet_01v8 4 1 1}       ;# MP1 to MP4, MT1 to MT4, MPQ, MPG
set sink_n {nfet_01v8 2 1 1}         ;# MN1 to MN5, MNT1 to MNT4
set core_p {pfet_01v8_lvt 20 4 2}    ;# MPA1, MPA2, MPB1, MPB2, MPO1, MPO2
set core_n {nfet_01v8_lvt 20 4 2}    ;# MNA1, MNA2, MNB1, MNB2
set loop_p {pfet_01v8_lvt 15 2 8}    ;# MQ1 to MQ5, each 120 um in eight fingers (LU.3)
set gain_p {pfet_01v8_lvt 7 0.35 1}  ;# MG1, MG2A, MG2B
set loop_n {nfet_01v8 8 4 1}         ;# units of MNQ1 to MNQ3 and MNG1 to MNG3
set pull_p {pfet_01v8 0.42 8 1}      ;# MS3, MSQ3, MSG3
set start_n {nfet_01v8 1 1 1}        ;# MS1, MSQ1, MSQ2, MSG1, MSG2
set sense_n {nfet_01v8 4 1 1}        ;# MS2
set decap_p {pfet_01v8 20 20 1}      ;# units of MC1, MCQ and MCT
set decap_n {nfet_01v8 10 10 1}      ;# units of MC2
set r1_l 76.7
set r2a_l 48.9
set r2b_l 46.9
set r2_segments 8
set rq_l 23.1
set pnp_size 6.7                     ;# QA and QB1 to QB8, the kit's fixed W=L=3.4 um cell
set loop_res_w 1.41
set rg_l 145
set rg_w 4

# PLAN
set out_file build/layout/cfd_bias.gds
set strap_h 1.0
set unit_gap 3.0       ;# diffusion to diffusion in a row
set group_gap 4.0
set well_gap 2.5       ;# ring to ring
set ring_w 0.6
set track_pitch 1.2
set track_h 0.6
set res_pitch 2.41
# Bank N takes the columns of the nfet row below it, bank P those of the pfet
# row above it. QS, GS and VDD sit at the top of bank N, where no nfet column
# reaches, so the resistors' columns meet nothing there.
set banks(N) {VSS EA EB EB1 DA PG VBN VBP VBT ST QA STQ VBNQ VBQ GA STG VBNG VBG QS GS VDD}
set banks(P) {VSS VDD QS GS VBQ VBG VBP VBT VBN DA PG QA VBNQ GA VBNG ST STQ STG}

# HELPERS
source layout/device_procs.tcl
source layout/bias_procs.tcl

cellname rename (UNNAMED) cfd_bias
load cfd_bias
units microns
drc off
snap internal

# FLOOR PLAN, BOTTOM UP
set n_near 0.0
set n_tap_y0 [expr {$n_near + 1.8}]
set bank_y(N) [expr {$n_tap_y0 + $ring_w + 1.2}]
set bank_n_top [expr {$bank_y(N) + ([llength $banks(N)] - 1) * $track_pitch}]
set rg_y [expr {$bank_n_top + 2.0 + $rg_w / 2}]
set bank_y(P) [expr {$rg_y + $rg_w / 2 + 2.0}]
set bank_p_top [expr {$bank_y(P) + ([llength $banks(P)] - 1) * $track_pitch}]
set p_near [expr {$bank_p_top + 1.2 + 1.8 + $ring_w}]
set sub_bottom -28.0
set sub_x0 -2.0

# unit lists: {name model w l nf source gate drain}
proc unit {name size source gate drain} {
    return [list $name [lindex $size 0] {*}[lrange $size 1 end] $source $gate $drain]
}

# LOOP RESISTORS
# Three columns of 1.41 um strips at one pitch, each between two dummies: the
# R2A chain, the R2B chain, and R1 centred over RQ. Each chain turns at
# alternate ends on metal1 and ends on its bottom dummy, which is tied to the
# substrate with the top one.
set array_x0 [expr {$sub_x0 + $ring_w + 2.0}]
set array_len [expr {$r1_l + 4.16}]
set top_strip [expr {$n_near - $loop_res_w / 2 - 0.3}]
set column_gap 3.0

proc strip_row {i} {
    global top_strip res_pitch
    return [expr {$top_strip - $i * $res_pitch}]
}

proc dummy_strip {name length x0 y} {
    global loop_res_w sub_bottom ring_w n_tap_y0
    lassign [put_resistor $name res_high_po_1p41 $loop_res_w $length $x0 $y] end0 end1
    draw m1 [expr {$end0 - 0.6}] [expr {$y - 0.5}] [expr {$end1 + 0.6}] [expr {$y + 0.5}]
    return [list $end0 $end1]
}

# one chain of segments from its net at the top left to VSS
proc chain {prefix net length x0} {
    global loop_res_w r2_segments
    set last [expr {$r2_segments + 1}]
    dummy_strip d${prefix}_top $length $x0 [strip_row 0]
    lassign [dummy_strip d${prefix}_bottom $length $x0 [strip_row $last]] bottom_end0
    for {set k 1} {$k <= $r2_segments} {incr k} {
        set y [strip_row $k]
        lassign [put_resistor ${prefix}$k res_high_po_1p41 $loop_res_w $length $x0 $y] end0 end1
        if {$k == 1} {
            contacts $end0 $y 0.4 0.4 1 3
            drop N $net $end0 $y
        }
        if {$k < $r2_segments} {
            set x [expr {$k % 2 ? $end1 : $end0}]
            draw m1 [expr {$x - 0.3}] [strip_row [expr {$k + 1}]] [expr {$x + 0.3}] $y
        } else {
            draw m1 [expr {$end0 - 0.3}] [strip_row $last] [expr {$end0 + 0.3}] $y
        }
    }
    return [expr {$x0 + $length + 4.16}]
}

set x $array_x0
set x [chain r2a EA $r2a_l $x]
set x [chain r2b EB $r2b_l [expr {$x + $column_gap}]]

set r1_x0 [expr {$x + $column_gap}]
set rq_x0 [expr {$r1_x0 + ($r1_l - $rq_l) / 2}]
dummy_strip rdummy_top $r1_l $r1_x0 [strip_row 0]
dummy_strip rdummy_bottom $r1_l $r1_x0 [strip_row 3]
lassign [put_resistor r1 res_high_po_1p41 $loop_res_w $r1_l $r1_x0 [strip_row 1]] r1_eb1_x r1_eb_x
lassign [put_resistor rq res_high_po_1p41 $loop_res_w $rq_l $rq_x0 [strip_row 2]] rq_vdd_x rq_qs_x
foreach {net x y} [list VDD $rq_vdd_x [strip_row 2] QS $rq_qs_x [strip_row 2] EB1 $r1_eb1_x [strip_row 1] EB $r1_eb_x [strip_row 1]] {
    contacts $x $y 0.4 0.4 1 3
    drop N $net $x $y
}
set array_right [expr {$r1_x0 + $array_len}]

# dummies to the substrate ring and to the p-tap strip
set bottom_y [strip_row [expr {$r2_segments + 1}]]
foreach {x0 length} [list $array_x0 [expr {$r2a_l + 4.16}] \
        [expr {$array_x0 + $r2a_l + 4.16 + $column_gap}] [expr {$r2b_l + 4.16}] $r1_x0 $array_len] {
    set mid [expr {$x0 + $length / 2}]
    draw m1 [expr {$mid - 0.5}] [strip_row 0] [expr {$mid + 0.5}] [expr {$n_tap_y0 + $ring_w}]
    draw m1 [expr {$mid - 0.5}] [expr {$sub_bottom + $ring_w}] [expr {$mid + 0.5}] $bottom_y
}
draw m1 [expr {$r1_x0 + $array_len / 2 - 0.5}] $bottom_y [expr {$r1_x0 + $array_len / 2 + 0.5}] [strip_row 3]

# PNP ARRAY
# QA in the middle of its eight QB, abutted so that the collector rings merge.
# Each base is strapped to its collector on li. The QB emitters join on a
# metal2 ring, QA's emitter leaves on metal3 through it.
set pnp_x0 [expr {$array_right + $group_gap + 1.0}]
set pnp_y1 [expr {$n_near - 0.3}]
set pnp_y0 [expr {$pnp_y1 - 3 * $pnp_size}]
set pnp_right [expr {$pnp_x0 + 3 * $pnp_size}]
set k 0
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        set x0 [expr {$pnp_x0 + $col * $pnp_size}]
        set y0 [expr {$pnp_y0 + $row * $pnp_size}]
        if {$row == 1 && $col == 1} {
            set name qa
        } else {
            incr k
            set name qb$k
        }
        put $name $x0 $y0 sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
        foreach {left right} {0.13 1.305 5.395 6.57} {
            draw li [expr {$x0 + $left}] [expr {$y0 + 1.0}] [expr {$x0 + $right}] [expr {$y0 + 5.7}]
        }
        draw m1 [expr {$x0 + 1.825}] [expr {$y0 + 2.15}] [expr {$x0 + 4.875}] [expr {$y0 + 4.48}]
        set centre_x($row,$col) [expr {$x0 + $pnp_size / 2}]
        set centre_y($row,$col) [expr {$y0 + 3.3}]
        if {$name eq "qa"} {
            contacts $centre_x(1,1) $centre_y(1,1) 0.4 0.4 1 3
        } else {
            contacts $centre_x($row,$col) $centre_y($row,$col) 0.4 0.4 1 2
        }
    }
}
foreach k {1 2} {
    set seam_x [expr {$pnp_x0 + $k * $pnp_size}]
    set seam_y [expr {$pnp_y0 + $k * $pnp_size}]
    draw psd [expr {$seam_x - 0.2}] [expr {$pnp_y0 + 0.13}] [expr {$seam_x + 0.2}] [expr {$pnp_y1 - 0.13}]
    draw psd [expr {$pnp_x0 + 0.13}] [expr {$seam_y - 0.2}] [expr {$pnp_right - 0.13}] [expr {$seam_y + 0.2}]
}
set ring_left $centre_x(0,0)
set ring_right $centre_x(0,2)
set ring_bottom $centre_y(0,0)
set ring_top $centre_y(2,0)
draw m2 [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_bottom + 0.3}]
draw m2 [expr {$ring_left - 0.3}] [expr {$ring_top - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
draw m2 [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$ring_left + 0.3}] [expr {$ring_top + 0.3}]
draw m2 [expr {$ring_right - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
drop N EA $centre_x(1,1) $centre_y(1,1)
contacts $ring_left $ring_top 0.4 0.4 2 3
drop N EB1 $ring_left $ring_top

# NFET ROW
# Start-up devices, then the VBN sinks with MN1 in the middle, the VBNQ and
# VBNG sinks in common centroid, and MC2 at the edge.
set x [expr {$pnp_right + $group_gap + 1.0}]
set n_units [list [unit ms1 $start_n VSS ST PG] [unit ms2 $sense_n VSS EA ST]]
foreach {name source gate drain} {msq1 VSS STQ QA msq2 VSS VBNQ STQ msg1 VSS STG GA msg2 VSS VBNG STG} {
    lappend n_units [unit $name $start_n $source $gate $drain]
}
lassign [place_units N 1 $n_near $x $n_units] right reach

# VBP and VBT sinks about MN1
set x [expr {$right + $group_gap + 1.0}]
set n_units [list [unit dmn_1 $sink_n VSS VSS VSS]]
foreach name {mnt1 mnt2 mn2 mn3 mn1 mn4 mn5 mnt3 mnt4} {
    switch -glob $name {
        mn1 {lappend n_units [unit $name $sink_n VSS VBN VBN]}
        mnt* {lappend n_units [unit $name $sink_n VSS VBN VBT]}
        default {lappend n_units [unit $name $sink_n VSS VBN VBP]}
    }
}
lappend n_units [unit dmn_2 $sink_n VSS VSS VSS]
lassign [place_units N 1 $n_near $x $n_units] right reach

# bandgap pair, MNA (diode) and MNB about one centre
set x [expr {$right + $group_gap + 1.0}]
set n_units [list [unit dmn_3 $core_n VSS VSS VSS] [unit mna1 $core_n EA DA DA] [unit mnb1 $core_n EB DA PG] \
    [unit mnb2 $core_n EB DA PG] [unit mna2 $core_n EA DA DA] [unit dmn_4 $core_n VSS VSS VSS]]
lassign [place_units N 1 $n_near $x $n_units] right reach

# MNQ1 (A), MNQ2 (B) and MNQ3 (C) about the dummy in the middle
proc sink_units {pattern prefix gate nets} {
    global loop_n
    set units [list [unit d${prefix}_0 $loop_n VSS VSS VSS]]
    set count {A 0 B 0 C 0}
    set k 0
    foreach slot [split $pattern ""] {
        incr k
        if {$slot eq "D"} {
            lappend units [unit d${prefix}_$k $loop_n VSS VSS VSS]
            continue
        }
        dict incr count $slot
        set device [dict get $nets $slot]
        lappend units [unit [lindex $device 0]_[dict get $count $slot] $loop_n VSS $gate [lindex $device 1]]
    }
    lappend units [unit d${prefix}_end $loop_n VSS VSS VSS]
    return $units
}
set x [expr {$right + $group_gap + 1.0}]
set n_units [sink_units BACCADBCCBA nq VBNQ {A {mnq1 VBNQ} B {mnq2 QA} C {mnq3 VBQ}}]
lassign [place_units N 1 $n_near $x $n_units] right reach

set x [expr {$right + $group_gap + 1.0}]
set n_units [sink_units ABCCBA ng VBNG {A {mng1 VBNG} B {mng2 GA} C {mng3 VBG}}]
lassign [place_units N 1 $n_near $x $n_units] right reach

set x [expr {$right + $group_gap + 1.0}]
set n_units [list [unit mc2_1 $decap_n VSS VBN VSS] [unit mc2_2 $decap_n VSS VBN VSS]]
lassign [place_units N 1 $n_near $x $n_units] n_right reach

# PFET ROW
# Each well is its own group: the start-up pull-ups, the diode mirrors, the QS
# and GS wells on either side of MQ1 and MG1, and the decaps at the edge.
set x [expr {$sub_x0 + $ring_w + 2.0 + 2.5}]
proc p_group {net units} {
    global x p_near well_gap
    lassign [place_units P -1 $p_near $x $units] right reach
    lassign [well_ring P $net $x $right $p_near $reach] ring_x0 ring_y0 ring_x1 ring_y1
    set x [expr {$ring_x1 + $well_gap + 2.5}]
    return [list $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

p_group VDD [list [unit ms3 $pull_p VDD VSS ST] [unit msq3 $pull_p VDD VBNQ STQ] [unit msg3 $pull_p VDD VBNG STG]]

set p_units [list [unit dmp_1 $mirror_p VDD VDD VDD]]
foreach name {mp1 mp2 mp3 mp4} {
    lappend p_units [unit $name $mirror_p VDD VBP VBP]
}
lappend p_units [unit dmp_2 $mirror_p VDD VDD VDD] [unit dmp_3 $mirror_p VDD VDD VDD]
foreach name {mt1 mt2 mt3 mt4} {
    lappend p_units [unit $name $mirror_p VDD VBT VBT]
}
lappend p_units [unit dmp_7 $mirror_p VDD VDD VDD] [unit dmp_8 $mirror_p VDD VDD VDD]
lappend p_units [unit mpq_1 $mirror_p VDD VBQ VBQ] [unit mpq_2 $mirror_p VDD VBQ VBQ]
lappend p_units [unit dmp_4 $mirror_p VDD VDD VDD] [unit dmp_5 $mirror_p VDD VDD VDD]
lappend p_units [unit mpg $mirror_p VDD VBG VBG] [unit dmp_6 $mirror_p VDD VDD VDD]
set vdd_ring [p_group VDD $p_units]

p_group QS [list [unit dmq_1 $loop_p QS QS QS] [unit mq2 $loop_p QS QA VBNQ] [unit mq3 $loop_p QS QA VBNQ]]
p_group VDD [list [unit mq1 $loop_p VDD QA QA]]
p_group QS [list [unit mq4 $loop_p QS QA VBNQ] [unit mq5 $loop_p QS QA VBNQ] [unit dmq_2 $loop_p QS QS QS]]

p_group GS [list [unit dmg_1 $gain_p GS GS GS] [unit mg2a $gain_p GS GA VBNG]]
p_group VDD [list [unit mg1 $gain_p VDD GA GA]]
p_group GS [list [unit mg2b $gain_p GS GA VBNG] [unit dmg_2 $gain_p GS GS GS]]

# bandgap mirror, MPA, MPB (diode) and MPO about one centre
p_group VDD [list [unit dmp_9 $core_p VDD VDD VDD] [unit mpa1 $core_p VDD PG DA] [unit mpb1 $core_p VDD PG PG] \
    [unit mpo1 $core_p VDD PG VBN] [unit mpo2 $core_p VDD PG VBN] [unit mpb2 $core_p VDD PG PG] \
    [unit mpa2 $core_p VDD PG DA] [unit dmp_10 $core_p VDD VDD VDD]]

set p_units {}
foreach {name gate} {mc1_1 VBP mc1_2 VBP mc1_3 VBP mcq_1 VBQ mcq_2 VBQ mcq_3 VBQ mct_1 VBT mct_2 VBT mct_3 VBT} {
    lappend p_units [unit $name $decap_p VDD $gate VDD]
}
lassign [p_group VDD $p_units] ring_x0 ring_y0 p_right p_top

# GAIN LOOP RESISTOR
# RG lies along x between the banks, its columns down to the top of bank N
set rg_x0 [expr {$array_x0 + 6.0}]
lassign [put_resistor rg res_high_po_2p85 $rg_w $rg_l $rg_x0 $rg_y] rg_vdd_x rg_gs_x
foreach {net x} [list VDD $rg_vdd_x GS $rg_gs_x] {
    contacts $x $rg_y 0.4 0.4 1 3
    drop N $net $x $rg_y
}

# BANKS JOINED AT THE RIGHT
set x [expr {max($n_right + 3.0, $p_right + 1.0, $rg_gs_x + 3.0)}]
foreach net [shared_nets N P] {
    join_banks $net $x N P
    set x [expr {$x + 1.2}]
}
set sub_x1 [expr {$x + 1.5}]
set sub_top [expr {$p_top + 2.4}]

# TRACKS
draw_tracks N VSS $sub_x0 $sub_x1
foreach x [list [expr {$sub_x0 + $ring_w / 2}] [expr {$sub_x1 - $ring_w / 2}]] {
    set y [track_y N VSS]
    draw via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
set p_ends [draw_tracks P]

# SUBSTRATE TIES
tap_ring psd psc $sub_x0 $sub_bottom $sub_x1 $sub_top $ring_w
tap_strip psd psc $sub_x0 $n_tap_y0 $sub_x1 [expr {$n_tap_y0 + $ring_w}]

# PORTS
foreach net {VBP VBN VBQ VBG VBT} {
    set y [track_y P $net]
    set x [dict get $p_ends $net]
    port_pin $net m2 $x [expr {$y - $track_h / 2}] [expr {$x + 1.0}] [expr {$y + $track_h / 2}]
}
lassign $vdd_ring ring_x0 ring_y0 ring_x1 ring_y1
port_pin VDD m1 [expr {$ring_x0 + 2.0}] [expr {$ring_y1 - $ring_w}] [expr {$ring_x0 + 6.0}] $ring_y1
port_pin VSS m1 [expr {$sub_x0 + 2.0}] $sub_bottom [expr {$sub_x0 + 6.0}] [expr {$sub_bottom + $ring_w}]

select top cell
gds write $out_file
lef write [file rootname $out_file].lef -hide
quit -noprompt
