# SIZES (xschem/cfd_bias.sch)
set mirror_p {pfet_01v8 4 1 1}       ;# MP1 to MP5, MPQ, MPG
set sink_n {nfet_01v8 2 1 1}         ;# MN1
set sink_lvt {nfet_01v8_lvt 2 1 1}   ;# MN2 to MN5
set loop_p {pfet_01v8_lvt 15 0.5 2}  ;# MQ1 to MQ5, each 30 um in two fingers (LU.3)
set gain_p {pfet_01v8_lvt 7 0.35 1}  ;# MG1, MG2A, MG2B
set loop_n {nfet_01v8 8 4 1}         ;# units of MNQ1 to MNQ3 and MNG1 to MNG3
set pull_p {pfet_01v8 0.42 8 1}      ;# MS3, MSQ3, MSG3
set start_n {nfet_01v8 1 1 1}        ;# MS1, MS2, MSQ1, MSQ2, MSG1, MSG2
set decap_p {pfet_01v8 20 20 1}      ;# units of MC1 and MCQ
set decap_n {nfet_01v8 10 10 1}      ;# units of MC2
set r1_l 7.7
set rq_l 29.3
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
set banks(N) {VSS SRC VBN VBP ST QA STQ VBNQ VBQ GA STG VBNG VBG QS GS VDD}
set banks(P) {VDD QS GS VBQ VBG VBP VBN QA VBNQ GA VBNG ST STQ STG}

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
set sub_bottom -12.0
set sub_x0 -2.0

# unit lists: {name model w l nf source gate drain}
proc unit {name size source gate drain} {
    return [list $name [lindex $size 0] {*}[lrange $size 1 end] $source $gate $drain]
}

# LOOP RESISTORS
# Four strips of 1.41 um at one pitch: a dummy, R1 centred over RQ, RQ and a
# dummy. The dummies and R1's VSS end are tied to the substrate on metal1.
set array_x0 [expr {$sub_x0 + $ring_w + 2.0}]
set array_len [expr {$rq_l + 4.16}]
set top_strip [expr {$n_near - $loop_res_w / 2 - 0.3}]
set strip_y {}
for {set i 0} {$i < 4} {incr i} {
    lappend strip_y [expr {$top_strip - $i * $res_pitch}]
}
lassign $strip_y dummy_top_y r1_y rq_y dummy_bottom_y
set r1_x0 [expr {$array_x0 + ($rq_l - $r1_l) / 2}]
foreach {name length x0 y} [list rdummy_top $rq_l $array_x0 $dummy_top_y rdummy_bottom $rq_l $array_x0 $dummy_bottom_y] {
    lassign [put_resistor $name res_high_po_1p41 $loop_res_w $length $x0 $y] end0 end1
    draw m1 [expr {$end0 - 0.6}] [expr {$y - 0.5}] [expr {$end1 + 0.6}] [expr {$y + 0.5}]
}
lassign [put_resistor rq res_high_po_1p41 $loop_res_w $rq_l $array_x0 $rq_y] rq_vdd_x rq_qs_x
lassign [put_resistor r1 res_high_po_1p41 $loop_res_w $r1_l $r1_x0 $r1_y] r1_src_x r1_vss_x
draw m1 [expr {$r1_vss_x - 0.3}] $r1_y [expr {$r1_vss_x + 0.3}] $dummy_top_y
set array_mid [expr {$array_x0 + $array_len / 2}]
draw m1 [expr {$array_mid - 0.5}] $dummy_top_y [expr {$array_mid + 0.5}] [expr {$n_tap_y0 + $ring_w}]
draw m1 [expr {$array_mid - 0.5}] [expr {$sub_bottom + $ring_w}] [expr {$array_mid + 0.5}] $dummy_bottom_y
foreach {net x y} [list VDD $rq_vdd_x $rq_y QS $rq_qs_x $rq_y SRC $r1_src_x $r1_y] {
    contacts $x $y 0.4 0.4 1 3
    drop N $net $x $y
}

# NFET ROW
# Start-up devices, then the VBN sinks with MN1 in the middle, the VBNQ and
# VBNG sinks in common centroid, and MC2 at the edge.
set x [expr {$array_x0 + $array_len + $group_gap + 1.0}]
set n_units {}
foreach {name source gate drain} {ms1 VSS ST VBP ms2 VSS VBN ST msq1 VSS STQ QA msq2 VSS VBNQ STQ msg1 VSS STG GA msg2 VSS VBNG STG} {
    lappend n_units [unit $name $start_n $source $gate $drain]
}
lassign [place_units N 1 $n_near $x $n_units] right reach

set x [expr {$right + $group_gap + 1.0}]
set n_units [list [unit dmn_1 $sink_lvt VSS VSS VSS]]
foreach name {mn2 mn3 mn1 mn4 mn5} {
    if {$name eq "mn1"} {
        lappend n_units [unit $name $sink_n VSS VBN VBN]
    } else {
        lappend n_units [unit $name $sink_lvt SRC VBN VBP]
    }
}
lappend n_units [unit dmn_2 $sink_lvt VSS VSS VSS]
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

p_group VDD [list [unit ms3 $pull_p VDD VBN ST] [unit msq3 $pull_p VDD VBNQ STQ] [unit msg3 $pull_p VDD VBNG STG]]

set p_units [list [unit dmp_1 $mirror_p VDD VDD VDD]]
foreach name {mp1 mp2 mp5 mp3 mp4} {
    lappend p_units [unit $name $mirror_p VDD VBP [expr {$name eq "mp5" ? "VBN" : "VBP"}]]
}
lappend p_units [unit dmp_2 $mirror_p VDD VDD VDD] [unit dmp_3 $mirror_p VDD VDD VDD]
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

set p_units {}
foreach {name gate} {mc1_1 VBP mc1_2 VBP mc1_3 VBP mcq_1 VBQ mcq_2 VBQ mcq_3 VBQ} {
    lappend p_units [unit $name $decap_p VDD $gate VDD]
}
lassign [p_group VDD $p_units] ring_x0 ring_y0 p_right p_top

# GAIN LOOP RESISTOR
# RG lies along x between the banks, its columns down to the top of bank N
set rg_x0 [expr {$array_x0 + $array_len + 6.0}]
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
foreach net {VBP VBN VBQ VBG} {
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
