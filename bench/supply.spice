* The supply bench after the channel's levels and the logic, which the deck includes first

* SUPPLY
Vsup vsup 0 pwl(0 0 100n {vdd})
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* INPUTS AT REST, FUSED CODE 32
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50
Vclk sclk 0 0
Rclk sclk clk 50
Vtest stest 0 0
Rtest stest test 50
Vkeep keep 0 0
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

xdut in vbl out clk test keep trim5 trim4 trim3 trim2 trim1 trim0 sdo vdd vss vddd vssd sgnd cfd_channel
Cout out 0 0.2p

* BIAS PROBES, ONE FOR EACH REFERENCE
* each probe's gate sits below its ideal source as the reference sits below the channel's VDD pin
Ecopy pgate vprobe xdut.xcore.vbp vdd 1
Vprobe vprobe 0 {vdd}
Vdrop vprobe pdrain 0.25
xprobe pdrain pgate vprobe vprobe sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecopyq qgate vprobe xdut.xcore.vbq vdd 1
Vdropq vprobe qdrain 0.25
xprobeq qdrain qgate vprobe vprobe sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecopyg ggate vprobe xdut.xcore.vbg vdd 1
Vdropg vprobe gdrain 0.25
xprobeg gdrain ggate vprobe vprobe sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecopyt tgate vprobe xdut.xcore.vbt vdd 1
Vdropt vprobe tdrain 0.25
xprobet tdrain tgate vprobe vprobe sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 2n 3u 0 2n
.save i(vsup) i(vdrop) i(vdropq) i(vdropg) i(vdropt)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let idd = -i(vsup)
let iref = -i(vdrop)
let itail = -i(vdropq)
let igain = -i(vdropg)
let ivbt = -i(vdropt)
wrdata supply.dat idd iref itail igain ivbt
.endc
