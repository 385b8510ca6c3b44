* The channel level with its logic left out (written by the bench from spice/cfd_channel.spice),
* so the code is held at 32 by sources. TEST clears the latch, and the first pulse comes after
* 0.2 us of steady baseline.

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* TEST, CODE 32 AND WADJ
* The bench sets adjust, high for normal operation
Vtest stest 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0)
Rtest stest test 50
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 {adjust*vdd}

* PULSES THROUGH 50 OHM
Rin pulse in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

xdut in vbl out test c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd sgnd cfd_channel_held
Cout out 0 0.2p
.csparam tstop={tstop}

.save v(in) v(vbl) v(out) v(xdut.xcore.frac) v(xdut.xcore.del) v(xdut.zc) v(xdut.xcore.zcd) v(xdut.arm) v(xdut.xcore.xlatch.armd)
+ v(xdut.xcore.xzcc_o1p) v(xdut.xcore.xzcc_o1n) v(xdut.xcore.xzcc_o2p) v(xdut.xcore.xzcc_o2n) v(xdut.xcore.xzcc_o3p) v(xdut.xcore.xzcc_o3n)
+ v(xdut.xcore.xzcc_o4p) v(xdut.xcore.xzcc_o4n) v(xdut.xcore.xzcc_o5p) v(xdut.xcore.xzcc_o5n) v(xdut.xcore.xzcc_o6p) v(xdut.xcore.xzcc_o6n)
+ v(xdut.xcore.xarm_a1p) v(xdut.xcore.xarm_a1n) v(xdut.xcore.xarm_a2p) v(xdut.xcore.xarm_a2n) v(xdut.xcore.xarm_a3p) v(xdut.xcore.xarm_a3n)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The fit reads the records from 1 ns before each pulse to 60 ns after it, and the edges fall
* within that, so the settling after TEST and the quiet end of each window take the truncation
* error's step and the 25 ps limit holds from 5 ns before each pulse to 65 ns after it
set nostepsizelimit
let fine_from = 295n
stop when time > $&fine_from
tran 25p $&tstop
let pulse = 0
while fine_from < tstop
  unset nostepsizelimit
  delete all
  let coarse_from = fine_from + 70n
  stop when time > $&coarse_from
  resume
  set nostepsizelimit
  delete all
  let pulse = pulse + 1
  let fine_from = 295n + pulse * 100n
  if fine_from < tstop
    stop when time > $&fine_from
  end
  resume
end
unset nostepsizelimit
let pin = v(in)
let vbl = v(vbl)
let out = v(out)
let frac = v(xdut.xcore.frac)
let del = v(xdut.xcore.del)
let zc = v(xdut.zc)
let zcd = v(xdut.xcore.zcd)
let arm = v(xdut.arm)
let armd = v(xdut.xcore.xlatch.armd)
let o1 = v(xdut.xcore.xzcc_o1p) - v(xdut.xcore.xzcc_o1n)
let o2 = v(xdut.xcore.xzcc_o2p) - v(xdut.xcore.xzcc_o2n)
let o3 = v(xdut.xcore.xzcc_o3p) - v(xdut.xcore.xzcc_o3n)
let o4 = v(xdut.xcore.xzcc_o4p) - v(xdut.xcore.xzcc_o4n)
let o5 = v(xdut.xcore.xzcc_o5p) - v(xdut.xcore.xzcc_o5n)
let o6 = v(xdut.xcore.xzcc_o6p) - v(xdut.xcore.xzcc_o6n)
let a1 = v(xdut.xcore.xarm_a1p) - v(xdut.xcore.xarm_a1n)
let a2 = v(xdut.xcore.xarm_a2p) - v(xdut.xcore.xarm_a2n)
let a3 = v(xdut.xcore.xarm_a3p) - v(xdut.xcore.xarm_a3n)
wrdata channel.dat pin vbl out frac del zc zcd arm armd o1 o2 o3 o4 o5 o6 a1 a2 a3
.endc
