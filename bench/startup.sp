cfd_bias start-up from a supply ramp
.include bench/flavour.spice
.param tramp=100n
.param tspan=6u

* RAMPED BIAS
Vramp vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup VDDB 1
.include bench/package.spice
xpackage VDDB VDD VSS VDDD VSSD SGND cfd_package
xbias VBP VBN VBQ VBG VBT VDD VSS cfd_bias
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires VSS VSS SGND VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VSSD VDD VSS VDDD VSSD VBP VBN VBQ VBG VBT VSS VSS VSSD cfd_core_wires

Vload VDD vddl 0
xpload1 dp1 VBP vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload2 dp2 VBP vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload3 dp3 VBP vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpload4 dp4 VBP vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
Rpload1 dp1 VSS 1.1k
Rpload2 dp2 VSS 1.1k
Rpload3 dp3 VSS 1.1k
Rpload4 dp4 VSS 1.1k
xnload1 dn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
xnload2 dn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
Rnload1 vddl dn1 4.5k
Rnload2 vddl dn2 4.5k

* the tails of the arming gain stages and both d2s stages on VBT
xtload1 dt1 VBT vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
xtload2 dt2 VBT vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
Rtload1 dt1 VSS 2.2k
Rtload2 dt2 VSS 2.2k

* first-stage tail on VBQ
xqload dq VBQ vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=120 m=120
Rqload dq VSS 450

* the five gain-stage tails on VBG
xgload dg VBG vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=125 m=125
Rgload dg VSS 450

* unit probes held at 0.25 V from their rail
Vpprobe vddl pp 0.25
xpprobe pp VBP vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vqprobe vddl qp 0.25
xqprobe qp VBQ vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vgprobe vddl gp 0.25
xgprobe gp VBG vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtprobe vddl tp 0.25
xtprobe tp VBT vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vnprobe np VSS 0.25
xnprobe np VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FORCED-START BIAS
* The copy below runs from a steady supply and gets a 20 uA kick out of its bandgap
* core's mirror gate (PG) that does not depend on the start-up branch, so a bias
* stuck at zero current in the ramped copy never matches its reference.
Vsteady vsupf 0 {vdd}
Rsupf vsupf VDDBF 1
xpackagef VDDBF VDDF VSSF VDDDF VSSDF SGNDF cfd_package
xforced VBPF VBNF VBQF VBGF VBTF VDDF VSSF cfd_bias
Ikick xforced.pg VSSF PULSE(0 20u 0 10n 10n 500n 1)

Vloadf VDDF vddlf 0
xpforce1 dpf1 VBPF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpforce2 dpf2 VBPF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpforce3 dpf3 VBPF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
xpforce4 dpf4 VBPF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80
Rpforce1 dpf1 VSSF 1.1k
Rpforce2 dpf2 VSSF 1.1k
Rpforce3 dpf3 VSSF 1.1k
Rpforce4 dpf4 VSSF 1.1k
xnforce1 dnf1 VBNF VSSF VSSF sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
xnforce2 dnf2 VBNF VSSF VSSF sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20
Rnforce1 vddlf dnf1 4.5k
Rnforce2 vddlf dnf2 4.5k
xtforce1 dtf1 VBTF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
xtforce2 dtf2 VBTF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=40 m=40
Rtforce1 dtf1 VSSF 2.2k
Rtforce2 dtf2 VSSF 2.2k

xqforce dqf VBQF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=120 m=120
Rqforce dqf VSSF 450
xgforce dgf VBGF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=125 m=125
Rgforce dgf VSSF 450

Vppforce vddlf ppf 0.25
xppforce ppf VBPF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vqpforce vddlf qpf 0.25
xqpforce qpf VBQF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vgpforce vddlf gpf 0.25
xgpforce gpf VBGF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtpforce vddlf tpf 0.25
xtpforce tpf VBTF vddlf vddlf sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vnpforce npf VSSF 0.25
xnpforce npf VBNF VSSF VSSF sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp end as a node voltage for the control block
Vtramp ntramp 0 {tramp}

.options num_threads=1
.tran 5n {tramp+tspan} 0 10n
.save i(Vpprobe) i(Vnprobe) i(Vppforce) i(Vnpforce) i(Vqprobe) i(Vqpforce) i(Vgprobe) i(Vgpforce) i(Vtprobe) i(Vtpforce) i(Vramp) i(Vload) v(ntramp)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
echo figures from the schematic

* the settling of the second and third loops goes to the post-processing
let ramp_end = v(ntramp)
let tail_unit = -i(Vqprobe)
let tail_forced = -i(Vqpforce)
let gain_unit = -i(Vgprobe)
let gain_forced = -i(Vgpforce)
let vbt_unit = -i(Vtprobe)
let vbt_forced = -i(Vtpforce)
wrdata settle.dat ramp_end tail_unit tail_forced gain_unit gain_forced vbt_unit vbt_forced

* SETTLING
let tend = v(ntramp)[0]
let count = length(time)
let iunit = -i(Vpprobe)
let iforced = -i(Vppforce)
let iref = iforced[count - 1]

* the forced copy must itself be conducting and steady over the last microsecond
let k = count - 1
while time[k] > time[count - 1] - 1u
  let k = k - 1
end
let drift = abs(iforced[k] - iref) / iref

let klast = -1
let near = 0
let k = 0
while k < count
  if time[k] >= tend
    let error = abs(iunit[k] - iref) / iref
    if error > 0.02
      let klast = k
    end
    if error <= 0.2
      let near = 1
    end
  end
  let k = k + 1
end

if iref < 1u
  echo error: forced-start bias carries no current
else
  if drift > 0.005
    echo error: forced-start bias is not steady
  else
    let iref_ua = iref * 1e6
    let iref_final_ua = iunit[count - 1] * 1e6
    let isink_ua = -i(Vnpforce)[count - 1] * 1e6
    let ibias_ua = (-i(Vramp)[count - 1] - i(Vload)[count - 1]) * 1e6
    print iref_ua iref_final_ua isink_ua ibias_ua
    if near = 0
      echo no settle_us: the bias never came within 20 % of its forced-start current
    else
      if klast = count - 1
        echo no settle_us: the bias is still outside 2 % of its forced-start current at the end
      else
        if klast < 0
          let settle_us = 0
        else
          let before = abs(iunit[klast] - iref) / iref
          let after = abs(iunit[klast + 1] - iref) / iref
          let crossing = time[klast] + (time[klast + 1] - time[klast]) * (before - 0.02) / (before - after)
          let settle_us = (crossing - tend) * 1e6
        end
        print settle_us
      end
    end
  end
end
.endc
.end
