Channel macro from its extraction: the logic's supply current
* The nominal chip with code 32 on TRIM from the operating point on and the input at its baseline.
* CLK stays low to 0.6 us and then runs at 10 MHz with TEST low, and TEST rises at 1.6 us, which
* starts the search. The logic's devices and its wires to its own grid are fed through 0 V
* sources in the channel level, so their current is the logic's alone.
* KLU, as in bench/channel_layout.sp
.options klu
.options num_threads=1
.param edge=0
.csparam vcorner={vdd}
.include bench/flavour.spice
.include bench/arm_edges.spice
.include build/bench/cfd_channel_drawn_edge.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* CLOCK, TEST AND CODE 32
Vclk sclk 0 pulse(0 {vdd} 599.5n 1n 1n 49n 100n)
Rclk sclk clk 50
Vtest stest 0 pwl(0 0 1.6u 0 1.601u {vdd})
Rtest stest test 50
Vkeep keep 0 0
Vt5 trim5 0 {vdd}
Vt0 trim0 0 0

* INPUT AND BASELINE
Vbase s0 0 0.6
Rin s0 in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CHANNEL
xdut in vbl out clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo vdd vss vddd vssd sgnd cfd_channel
Cout out 0 0.2p

.save v(clk) v(test) v.xdut.vxlogic_vdd#branch v.xdut.vxlogic_vss#branch
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 2.5u
let idd = v.xdut.vxlogic_vdd#branch
let iss = v.xdut.vxlogic_vss#branch
let clk = v(clk)
wrdata logic.dat idd iss clk
rusage
rusage tranpoints accept rejected traniter
.endc
.end
