ZCC input offset before trim, code 32
* The baseline ramps against the signal pin, so FRAC - DEL = 0.75 (VBL - IN) reaches the
* comparator through the shaper's own impedance. The divider loads both 50 Ohm sources, so
* the pins see two thirds of the source ramp: the baseline source sweeps +-10.7 mV, which
* spans +-5.3 mV at the ZCC. It ramps up and down again, and the offset is the mean of the
* two switching points, which takes out the chain's delay.
.include bench/flavour.spice
.param rate=5e3 span=8m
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
Vbl sbl 0 pwl(0 {0.6-span/0.75} 0.4u {0.6-span/0.75} {0.4u+2*span/0.75/rate} {0.6+span/0.75}
+ {0.4u+4*span/0.75/rate} {0.6-span/0.75})
Rbl sbl vbl 50
Vtest test 0 0

* CODE 32
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires in vbl sgnd vssd zc vssd test c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd vbp vbn vbq vbg vbt frac del vssd cfd_core_wires
* the inputs of the delay and the latch, which this bench leaves out; the wire is the macro's
Cload zc vssd 60f

* A 5 ns step reads each switching point to 5 uV, well inside a row on a sigma of 1 mV
.tran 5n {0.4u+4*span/0.75/rate} 0 5n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let vdiff = v(frac) - v(del)
let zcout = v(zc)
wrdata ramp.dat vdiff zcout
.endc
.end
