* The clock bench's circuit, after the deck's pulse sources and windows: the nominal chip from the
* channel's extraction with code 32 on TRIM and TEST low from the operating point on, so no search
* runs, and CLK at 10 MHz throughout. shift moves every source, so that a second run puts the time
* points elsewhere on the same circuit, and clock_amplitude = 0 keeps CLK's breakpoints with no
* clock. The deck sets edge, which moves the arming threshold as bench/arm_edge.sp does.
* KLU, as in bench/channel_layout.sp
.options klu
.options num_threads=1
.param shift=0 clock_step=20p clock_amplitude={vdd}
.csparam clock_shift={shift}
.csparam clock_step={clock_step}
.csparam vcorner={vdd}
.include bench/flavour.spice
.include bench/arm_edges.spice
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

* A trtol set between resumes reaches ngspice only as xtrtol, which it applies where the circuit
* holds an XSPICE device (an option trtol set at a stop left a test run's time points as they
* were). This bridge reads CLK and drives nothing, so the windows take a trtol of 1 and the time
* between them 7, as in every other channel bench.
Atrtol [%vd(clk 0)] [clk_read] trtol_bridge
.model trtol_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

.save v(out) v(xdut.xcore.zcd) v(xdut.xcore.xlatch.armd) v(clk) v(vddd) v(vssd) v.xdut.vxlogic_vdd#branch
