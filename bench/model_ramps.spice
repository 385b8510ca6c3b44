* Slow ramps for the static points: the baseline source ramps against the signal source
* through the shaper at code 32 and at code 40 (FRAC - DEL moves at 2 mV/us, up and then
* down), then the signal source falls 4 mV below the baseline at 5 mV/us and returns, for
* the arming threshold and release, and last the baseline ramps again at code 32 with WADJ
* high, for the walk adjustment
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice
.include spice/cfd_arm.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* RAMPS
Vin sin 0 pwl(0 0.6 1.7u 0.6 2.5u 0.596 3.3u 0.6)
Rin sin in 50
Vbl sbl 0 pwl(0 0.6 0.25u 0.6 0.3u 0.5994 0.6u 0.6006 0.9u 0.5994 0.95u 0.6
+ 1.0u 0.5974 1.3u 0.5986 1.6u 0.5974 1.65u 0.6
+ 3.4u 0.6 3.45u 0.5994 3.75u 0.6006 4.05u 0.5994 4.1u 0.6)
Rbl sbl vbl 50
Vtest test 0 0

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CODE 32, AND 40 FROM 0.95 TO 1.65 US, WADJ HIGH FROM 3.4 US
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 pwl(0 0 0.95u 0 0.951u {vdd} 1.65u {vdd} 1.651u 0)
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 pwl(0 0 3.4u 0 3.401u {vdd})

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
xarm in vbl arm vbp vbq vbt vdd vss vddd vssd sgnd cfd_arm
Cload_zc zc vssd 60f
Cload_arm arm vssd 60f

.save v(sin) v(in) v(vbl) v(frac) v(del) v(zc) v(arm)
+ v(xzcc.o1p) v(xzcc.o1n) v(xzcc.o2p) v(xzcc.o2n) v(xzcc.o3p) v(xzcc.o3n)
+ v(xzcc.o4p) v(xzcc.o4n) v(xzcc.o5p) v(xzcc.o5n) v(xzcc.o6p) v(xzcc.o6n)
+ v(xarm.a1p) v(xarm.a1n) v(xarm.a2p) v(xarm.a2n) v(xarm.a3p) v(xarm.a3n)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2n 4.2u 0 2n
let source = v(sin)
let pin = v(in)
let vbl = v(vbl)
let frac = v(frac)
let del = v(del)
let zc = v(zc)
let arm = v(arm)
let o1 = v(xzcc.o1p) - v(xzcc.o1n)
let o2 = v(xzcc.o2p) - v(xzcc.o2n)
let o3 = v(xzcc.o3p) - v(xzcc.o3n)
let o4 = v(xzcc.o4p) - v(xzcc.o4n)
let o5 = v(xzcc.o5p) - v(xzcc.o5n)
let o6 = v(xzcc.o6p) - v(xzcc.o6n)
let a1 = v(xarm.a1p) - v(xarm.a1n)
let a2 = v(xarm.a2p) - v(xarm.a2n)
let a3 = v(xarm.a3p) - v(xarm.a3n)
wrdata ramps.dat source pin vbl frac del zc arm o1 o2 o3 o4 o5 o6 a1 a2 a3
.endc
