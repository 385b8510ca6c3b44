Channel macro from its extraction with CLK running through normal operation
* The nominal chip with code 32 on TRIM and TEST low from the operating point on, so no search
* runs, and CLK at 10 MHz throughout. The windows of build/bench/channel_clock_pulses.spice put
* the victim's ZCD trip at a lead of -3 to +3 ns after a rising or a falling CLK edge, and in the
* reference windows 25 ns from both. Every window is read at a step of at most clock_step from
* 3.1 ns before the trip to 3.9 ns after it. shift moves every source, so that a second run puts
* the time points elsewhere on the same circuit, and clock_amplitude = 0 keeps CLK's breakpoints
* with no clock. edge moves the arming threshold as bench/arm_edge.sp does (make channel-clock).
* KLU, as in bench/channel_layout.sp
.options klu
.options num_threads=1
.param shift=0 clock_step=20p clock_amplitude={vdd} edge=0
.csparam clock_shift={shift}
.csparam clock_step={clock_step}
.csparam vcorner={vdd}
.include bench/flavour.spice
.include bench/arm_edges.spice
.include build/bench/channel_clock_pulses.spice
.include build/bench/cfd_channel_drawn_edge.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* CLOCK, RISING THROUGH HALF ITS SWING AT EVERY 100 NS, AND NORMAL OPERATION
Vclk sclk 0 pulse(0 {clock_amplitude} {shift+99.5n} 1n 1n 49n 100n)
Rclk sclk clk 50
Vtest test 0 0
Vkeep keep 0 0
Vt5 trim5 0 {vdd}
Vt0 trim0 0 0

* INPUT AND BASELINE
Vbase s0 svic 0.6
Rin s0 in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CHANNEL
xdut in vbl out clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo vdd vss vddd vssd sgnd cfd_channel
Cout out 0 0.2p

.save v(out) v(xdut.xcore.zcd) v(xdut.xcore.xlatch.armd) v(clk) v(vddd) v(vssd) v.xdut.vxlogic_vdd#branch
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
