Arming threshold and release in pulse terms, drawn cfd_arm_pre with its later stages
* The arming bench (bench/arming.sp) with the first stage from its extraction: the source
* falls below the 0.6 V baseline at 5 mV/us and returns at the same rate, the shaper loads
* IN and VBL as in the channel, and vth is the step of the IN source below the baseline.
.include bench/flavour.spice
.param rate=5e3 depth=6m
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_arm.spice

* CELLS NOT DRAWN
* The shaper, the later arming stages and the bias are simulated from their schematic netlists.
.subckt cfd_ladder IN OUT VSS
.include build/xschem/cfd_ladder.spice
.ends cfd_ladder

.subckt cfd_divider IN FRAC VBL VSS
.include build/xschem/cfd_divider.spice
.ends cfd_divider

.subckt cfd_testsw FRAC DEL VBL TEST VDD VSS
.include build/xschem/cfd_testsw.spice
.ends cfd_testsw

.subckt cfd_arm_gain INP INN OUTP OUTN VBP VDD VSS
.include build/xschem/cfd_arm_gain.spice
.ends cfd_arm_gain

.subckt cfd_arm_d2s INP INN OUT VBP VDD VSS VDDO VSSO
.include build/xschem/cfd_arm_d2s.spice
.ends cfd_arm_d2s

.subckt cfd_bias VBP VBN VBQ VBG VBT VDD VSS
.include build/xschem/cfd_bias.spice
.ends cfd_bias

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

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xarm in vbl arm vbp vbq vbt vdd vss vddd vssd sgnd cfd_arm
Cload arm vssd 60f
Bpin pin 0 v = (v(vbl) - v(in)) * 1000

.csparam arm_stop={0.3u+2*depth/rate}
.save v(sin) v(arm) v(pin)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* the input holds the baseline until 0.3 us, so the 2 ns step starts there
set nostepsizelimit
stop when time > 0.29u
tran 2n $&arm_stop
unset nostepsizelimit
delete all
resume
let vth = 0.6 - v(sin)
let armout = v(arm)
let pin_mv = v(pin)
wrdata ramp.dat vth armout pin_mv
.endc
.end
