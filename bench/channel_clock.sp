Channel macro from its extraction with CLK running through normal operation
* The windows of build/bench/channel_clock_pulses.spice put the victim's ZCD trip at a lead of -3
* to +3 ns after a rising or a falling CLK edge, in steps of 0.2 ns, and in three reference windows
* 25 ns from both. Every window is read at a step of at most clock_step and a trtol of 1 from
* 3.1 ns before the trip to 3.9 ns after it (make channel-clock).
.include build/bench/channel_clock_pulses.spice
.include bench/channel_clock.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
.include build/bench/channel_clock_windows.control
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
