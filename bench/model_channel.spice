* The model channel on the pulses of the transistor run, with the code held at 32
.include model/cfd_channel_model.spice

* SUPPLY
* The model's blocks draw no supply current, and its output limiter switches within picoseconds,
* so a package inductance only stops the step (timestep too small on OUT's current into VSS).
* The model runs on the board's supply, and the transistor runs that it is compared with carry
* the package.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* TEST, CODE 32 AND NORMAL OPERATION
Vtest stest 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0)
Rtest stest test 50
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 {vdd}

* PULSES THROUGH 50 OHM
Rin pulse in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50

xdut in vbl out test c5 c4 c3 c2 c1 c0 rnd wadj vdd 0 0 cfd_channel_model
Cout out 0 0.2p
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
* the model's steps near a breakpoint can be under 1e-18 s, which twelve digits print as one time
set numdgt=15
tran 10p $&tstop 0 10p
let pin = v(in)
let vbl = v(vbl)
let out = v(out)
let frac = v(xdut.frac)
let del = v(xdut.del)
let zc = v(xdut.zc)
let zcd = v(xdut.zcd)
let arm = v(xdut.arm)
let armd = v(xdut.armd)
wrdata channel.dat pin vbl out frac del zc zcd arm armd
.endc
