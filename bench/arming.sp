Arming comparator threshold and release
* IN falls below the baseline at 5 mV/us and returns at the same rate.
.param rate=5e3 depth=6m
.options num_threads=1
.include spice/cfd_arm.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
xbias vbp vbn vbq vdd 0 cfd_bias

* INPUTS
Vin sin 0 pwl(0 0.6 0.3u 0.6 {0.3u+depth/rate} {0.6-depth} {0.3u+2*depth/rate} 0.6)
Rin sin in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50

xarm in vbl arm vbp vbq vdd 0 cfd_arm
Cload arm 0 60f

.tran 2n {0.3u+2*depth/rate} 0 2n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
echo figures from the schematic
let vth = v(vbl) - v(in)
let armout = v(arm)
wrdata ramp.dat vth armout
.endc
.end
