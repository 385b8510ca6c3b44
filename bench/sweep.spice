* The channel instance, its test-mode sources and its nine pulses, for decks that run the search of
* bench/search.control and the sweep of bench/sweep.control on one circuit, so that the mismatch
* draw is the same in both. The sweep runs at the corner's temperature and supply with nine
* pulses spacing apart from first on, smallest after largest. The deck sets first and spacing,
* puts its own source Vnoise between sbl and nbl, and includes the core and channel levels.
.param tp=100u
.csparam sweep_first={first}
.csparam sweep_spacing={spacing}
.csparam tsweep={first+9*spacing}
.options num_threads=1
.include spice/cfd_logic.spice

.include bench/search.spice

* PULSES, 5 mV 10^(k/4) for k = 0, 8, 1, 7, 2, 6, 3, 5, 4
Vbase s0 0 0.6
Vp0 s1 s0 pwl(0 0 {tp+0*spacing} 0 {tp+0*spacing+5n} -5.000m {tp+0*spacing+20n} 0)
Vp1 s2 s1 pwl(0 0 {tp+1*spacing} 0 {tp+1*spacing+5n} -500.0m {tp+1*spacing+20n} 0)
Vp2 s3 s2 pwl(0 0 {tp+2*spacing} 0 {tp+2*spacing+5n} -8.891m {tp+2*spacing+20n} 0)
Vp3 s4 s3 pwl(0 0 {tp+3*spacing} 0 {tp+3*spacing+5n} -281.2m {tp+3*spacing+20n} 0)
Vp4 s5 s4 pwl(0 0 {tp+4*spacing} 0 {tp+4*spacing+5n} -15.81m {tp+4*spacing+20n} 0)
Vp5 s6 s5 pwl(0 0 {tp+5*spacing} 0 {tp+5*spacing+5n} -158.1m {tp+5*spacing+20n} 0)
Vp6 s7 s6 pwl(0 0 {tp+6*spacing} 0 {tp+6*spacing+5n} -28.12m {tp+6*spacing+20n} 0)
Vp7 s8 s7 pwl(0 0 {tp+7*spacing} 0 {tp+7*spacing+5n} -88.91m {tp+7*spacing+20n} 0)
Vp8 s9 s8 pwl(0 0 {tp+8*spacing} 0 {tp+8*spacing+5n} -50.00m {tp+8*spacing+20n} 0)
Rin s9 in 50
Vbl sbl 0 0.6
Rbl nbl vbl 50

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CHANNEL
xdut in vbl out clk test keep trim5 trim4 trim3 trim2 trim1 trim0 sdo vdd vss vddd vssd sgnd cfd_channel
Cout out 0 0.2p

.save v(out) v(xdut.zc) v(xdut.xcore.zcd) v(xdut.xcore.xlatch.armd) v(xdut.xcore.xlatch.arms) v(xdut.xcore.frac) v(xdut.xcore.del) v(in) v(vbl)
+ v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0) v(vdd) v(vddb) v(vss) v(sgnd)
+ v(xdut.xcore.xzcc_xpre.tail) v(xdut.xcore.xzcc_o1p) v(xdut.xcore.xzcc_o1n)
