* Nominal chip with code 32, RND and WADJ low, and the baseline ramped up and down against
* the signal pin through the shaper's impedance, as in the offset bench; the balance is the
* mean of FRAC - DEL where ZC crosses half the supply on the two ramps.
.param rate=5e3 span=0.6m
.csparam tramp={0.4u+4*span/0.75/rate}
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice

* SUPPLY AND BIAS
Vsup vsup 0 1.8
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 pwl(0 {0.6-span/0.75} 0.4u {0.6-span/0.75} {0.4u+2*span/0.75/rate} {0.6+span/0.75}
+ {0.4u+4*span/0.75/rate} {0.6-span/0.75})
Rbl sbl vbl 50
Vtest test 0 0

* CODE 32
Vc5 c5 0 1.8
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
Cload zc vssd 60f
