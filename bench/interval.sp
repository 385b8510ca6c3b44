Decision interval of the search around code 32, nominal chip
* The search keeps code 32 for every chip offset between the balance of its MSB trial (code 32
* with RND high) and that of its last trial towards 33 (code 33 with RND high). The residual
* in normal operation (code 32, RND low) at the centre of that interval is the search's own
* bias. Each balance is read as in the offset bench, ramped up and down through the shaper's
* impedance, with the codes and RND held by sources in place of the logic.
.include bench/flavour.spice
.param rate=5e3 span=0.3m
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 round=0
.csparam tramp={0.2u+4*span/0.75/rate}
.options num_threads=1
.include build/core/cfd_shaper.wired.spice
.include build/core/cfd_zcc.wired.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 pwl(0 {0.6-span/0.75} 0.2u {0.6-span/0.75} {0.2u+2*span/0.75/rate} {0.6+span/0.75}
+ {0.2u+4*span/0.75/rate} {0.6-span/0.75})
Rbl sbl vbl 50
Vtest test 0 0

* CODE AND RND
Vc5 c5 0 {b5*vdd}
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}
Vrnd rnd 0 {round*vdd}
* The walk adjustment stays off in all three, so its own step is left out of the centre
Vwadj wadj 0 0

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires in vbl sgnd vssd zc vssd test c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd vbp vbn vbq vbg vbt frac del vssd cfd_core_wires
* the inputs of the delay and the latch, which this bench leaves out; the wire is the macro's
Cload zc vssd 60f

.save v(zc) v(frac) v(del)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* NORMAL OPERATION AT CODE 32
tran 1n $&tramp 0 1n
let vdiff = v(frac) - v(del)
let zcout = v(zc)
wrdata ramp_normal.dat vdiff zcout

* MSB TRIAL, CODE 32 WITH RND
alterparam round = 1
reset
tran 1n $&tramp 0 1n
let vdiff = v(frac) - v(del)
let zcout = v(zc)
wrdata ramp_lower.dat vdiff zcout

* LAST TRIAL TOWARDS 33, WITH RND
alterparam b0 = 1
reset
tran 1n $&tramp 0 1n
let vdiff = v(frac) - v(del)
let zcout = v(zc)
wrdata ramp_upper.dat vdiff zcout
.endc
.end
