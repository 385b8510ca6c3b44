* cfd_delay and cfd_latch with the channel's wire loads, driven through 4.7 kOhm with 100 ps
* edges, which gives ZC and ARM the edges that the comparators give them in the channel. ZC rises with ARM high and ARM_D settled, so OUT follows ZCD, then ARM falls, and
* ZC falls after it. ZC then rises again after lows of 8, 4 and 2 ns with ARM low, for the
* recharge of the delay.
.param slew=100p

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* EDGES
Vtest stest 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Rtest stest test 50
Varm sarm 0 pwl(0 0 40n 0 {40n+slew} {vdd} 80n {vdd} {80n+slew} 0)
Rarm sarm arm 4.7k
Vzc szc 0 pwl(0 0 50n 0 {50n+slew} {vdd} 90n {vdd} {90n+slew} 0
+ 110n 0 {110n+slew} {vdd} 130n {vdd} {130n+slew} 0
+ 138n 0 {138n+slew} {vdd} 160n {vdd} {160n+slew} 0
+ 164n 0 {164n+slew} {vdd} 190n {vdd} {190n+slew} 0
+ 192n 0 {192n+slew} {vdd})
Rzc szc zc 4.7k

xdelay zc zcd vddd vssd cfd_delay
xlatch arm zc zcd test out vddd vssd cfd_latch
CW_channel_zc zc 0 40f
CW_channel_zcd zcd 0 20f
CW_channel_arm arm 0 40f
CW_channel_out out 0 30f
Cout out 0 0.2p

.save v(test) v(arm) v(zc) v(zcd) v(out) v(xlatch.armd) v(xdelay.n2)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p 250n 0 10p
let arm = v(arm)
let zc = v(zc)
let zcd = v(zcd)
let out = v(out)
let armd = v(xlatch.armd)
let node = v(xdelay.n2)
let test = v(test)
wrdata delay.dat test arm zc zcd out armd node
.endc
