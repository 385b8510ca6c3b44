cfd_bias unit current and core headroom at 1.71 V and 1.67 V
.include bench/flavour.spice
.param vhigh=1.71
.param vlow=1.67
.csparam supply_high={vhigh}
.csparam supply_low={vlow}
.options num_threads=1

* BIAS ON ITS MIRROR LOADS
Vsup vsup 0 {vhigh}
Rsup vsup VDDB 1
.include bench/package.spice
xpackage VDDB VDD VSS VDDD VSSD SGND cfd_package
xbias VBP VBN VBQ VBG VBT VDD VSS cfd_bias
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires VSS VSS SGND VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VDD VSS VDDD VSSD VBP VBN VBQ VBG VBT VSS VSS VSSD cfd_core_wires

xpload1 dp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload2 dp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload3 dp3 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload4 dp4 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
Rpload1 dp1 VSS 1.1k
Rpload2 dp2 VSS 1.1k
Rpload3 dp3 VSS 1.1k
Rpload4 dp4 VSS 1.1k
xnload1 dn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
xnload2 dn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
Rnload1 VDD dn1 4.5k
Rnload2 VDD dn2 4.5k
xtload1 dt1 VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
xtload2 dt2 VBT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
Rtload1 dt1 VSS 2.2k
Rtload2 dt2 VSS 2.2k
xqload dq VBQ VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=120 m=120
Rqload dq VSS 450
xgload dg VBG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=125 m=125
Rgload dg VSS 450

.control
* every figure starts far below any reading, so a probe that fails leaves it there
let unset = -1e6
let unit_ua = vector(2) * 0 + unset
let margin_mpa_mv = vector(2) * 0 + unset
let margin_mpb_mv = vector(2) * 0 + unset
let margin_mpo_mv = vector(2) * 0 + unset
let margin_mna_mv = vector(2) * 0 + unset
let margin_mnb_mv = vector(2) * 0 + unset
let pair_offset_mv = vector(2) * 0 + unset
let supplies = vector(2)
let supplies[0] = supply_high
let supplies[1] = supply_low

* BOTH SUPPLIES
* The unit is MPO's current, the copy of one branch that MN1 mirrors to every sink. The core's
* devices carry the names that the Makefile gives the merged extraction, so the schematic's
* separate units print no figure.
let case = 0
while case < 2
  let supply = supplies[case]
  set supply_text = "$&supply"
  alter vsup dc = $supply_text
  op
  let unit_ua[case] = abs(@m.xbias.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  let pair_offset_mv[case] = (v(xbias.ea) - v(xbias.eb)) * 1000
  let margin_mpa_mv[case] = (abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  let margin_mpb_mv[case] = (abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  let margin_mpo_mv[case] = (abs(@m.xbias.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  let margin_mna_mv[case] = (abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  let margin_mnb_mv[case] = (abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  destroy
  let case = case + 1
end

* LINE FIGURE
* A core that did not start carries no current, and then nothing is printed.
if unit_ua[0] < 1 or unit_ua[1] < 1
  echo error: the bias carries no current at one of the supplies
else
  let unit_high_ua = unit_ua[0]
  let unit_low_ua = unit_ua[1]
  let line_pct = (unit_ua[1] / unit_ua[0] - 1) * 100
  print unit_high_ua unit_low_ua line_pct
  let pair_offset_high_mv = pair_offset_mv[0]
  let pair_offset_low_mv = pair_offset_mv[1]
  print pair_offset_high_mv pair_offset_low_mv
end

* CORE HEADROOM, VDS LESS VDSSAT
let lowest = min(vecmin(margin_mpa_mv), vecmin(margin_mpb_mv))
let lowest = min(lowest, vecmin(margin_mpo_mv))
let lowest = min(lowest, vecmin(margin_mna_mv))
let lowest = min(lowest, vecmin(margin_mnb_mv))
if lowest < unset / 2
  echo error: a core device was not found, so no margin is printed
else
  let margin_mpa_high_mv = margin_mpa_mv[0]
  let margin_mpa_low_mv = margin_mpa_mv[1]
  let margin_mpb_high_mv = margin_mpb_mv[0]
  let margin_mpb_low_mv = margin_mpb_mv[1]
  let margin_mpo_high_mv = margin_mpo_mv[0]
  let margin_mpo_low_mv = margin_mpo_mv[1]
  let margin_mna_high_mv = margin_mna_mv[0]
  let margin_mna_low_mv = margin_mna_mv[1]
  let margin_mnb_high_mv = margin_mnb_mv[0]
  let margin_mnb_low_mv = margin_mnb_mv[1]
  print margin_mpa_high_mv margin_mpa_low_mv margin_mpb_high_mv margin_mpb_low_mv margin_mpo_high_mv margin_mpo_low_mv
  print margin_mna_high_mv margin_mna_low_mv margin_mnb_high_mv margin_mnb_low_mv
end
.endc
.end
