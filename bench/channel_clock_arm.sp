Channel macro from its extraction with CLK running, the arming threshold at its high edge
* The windows of build/bench/channel_clock_arm_pulses.spice put the victim's ZCD trip at a lead of
* -3 to +3 ns after a rising or a falling CLK edge, in steps of 1 ns, and in three reference windows
* 25 ns from both, and the arming-edge source puts the threshold at the centre plus three sigma of
* its spread (bench/arm_edges.spice), for the arming lead (make channel-clock).
.include build/bench/channel_clock_arm_pulses.spice
.include bench/channel_clock.spice
* after bench/arm_edges.spice, whose edge = 0 it replaces
.param edge=1
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
.include build/bench/channel_clock_arm_windows.control
let out = v(out)
let zcd = v(xdut.xcore.zcd)
let armd = v(xdut.xcore.xlatch.armd)
let clk = v(clk)
let vddd_vssd = v(vddd) - v(vssd)
let ilogic = v.xdut.vxlogic_vdd#branch
wrdata clock.dat out zcd armd clk vddd_vssd ilogic
rusage
rusage tranpoints accept rejected traniter
.endc
.end
