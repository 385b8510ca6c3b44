Arming comparator threshold and release in pulse terms
* The source falls below the 0.6 V baseline at 5 mV/us and returns at the same rate, and the
* shaper loads IN and VBL as in the channel. The pair takes its reference from the VBL pin
* itself, with no low-pass, so no node of the path has a time constant near the ramp's and
* the slow ramp meets the same reference that a 5 to 20 ns pulse meets. The columns are in pulse
* terms: vth is the step of the IN source below the baseline, not VBL - V(IN) at the pins.
.include bench/flavour.spice
.param rate=5e3 depth=6m
.options num_threads=1
.include build/core/cfd_shaper.wired.spice
.include build/core/cfd_arm.wired.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS
Vin sin 0 pwl(0 0.6 0.3u 0.6 {0.3u+depth/rate} {0.6-depth} {0.3u+2*depth/rate} 0.6)
Rin sin in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50
Vtest test 0 0

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
* The arming-edge rows move the threshold by a source in series with the pair's input
* (bench/arm_edges.spice, zero unless edge is set)
.include bench/arm_edges.spice
Varm_edge ina in {arm_shift}
xarm ina vbl arm vbp vbq vbt vdd vss vddd vssd sgnd cfd_arm
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires in vbl sgnd vssd vssd arm test vssd vssd vssd vssd vssd vssd vssd vssd vdd vss vddd vssd vbp vbn vbq vbg vbt frac del vssd cfd_core_wires
* the latch's input, which this bench leaves out; the wire is the macro's
Cload arm vssd 60f
Bpin pin 0 v = (v(vbl) - v(in)) * 1000

.tran 2n {0.3u+2*depth/rate} 0 2n
.save v(sin) v(arm) v(pin)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let vth = 0.6 - v(sin)
let armout = v(arm)
let pin_mv = v(pin)
wrdata ramp.dat vth armout pin_mv
.endc
.end
