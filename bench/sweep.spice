* Two analyses of one circuit, so the mismatch draw is the same in both. The search runs
* at 27 C and 1.8 V with a coarse step and the input at the baseline, as the tester does it,
* and the code that the tester reads from SDO goes onto TRIM. The sweep then runs at the
* corner's temperature and supply at 100 ps: the code goes onto TRIM, TEST resets the latch,
* the baseline stays steady, and nine pulses follow spacing apart from first on, smallest
* after largest. The deck sets first and spacing and puts its own source Vnoise between sbl
* and nbl.
.param tp=100u
.csparam sweep_first={first}
.csparam tsweep={first+9*spacing}
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice
.include spice/cfd_arm.spice
.include spice/cfd_logic.spice
.include spice/cfd_channel.spice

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

* CHANNEL
xdut in vbl out clk test trim5 trim4 trim3 trim2 trim1 trim0 sdo vdd 0 cfd_channel
Cout out 0 0.2p

.save v(out) v(xdut.zc) v(xdut.zcd) v(xdut.xlatch.armd) v(xdut.frac) v(xdut.del) v(in) v(vbl)
+ v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0) v(vdd)
+ v(xdut.xzcc.xpre.tail) v(xdut.xzcc.o1p) v(xdut.xzcc.o1n)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set corner_temp = $temp
let corner_vdd = vcorner
set corner_supply = "$&corner_vdd"

* SEARCH AT 27 C AND 1.8 V
option temp=27
tran 2n $&tsearch 0 5n
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  let level = v(fuse$bit)[last]
  if level > half
    let code = code + weight
    alterparam b$bit = 1
  else
    alterparam b$bit = 0
  end
  let weight = weight / 2
end
set found = "$&code"

* SWEEP AT THE CORNER
alterparam search = 0
alterparam vsup = $corner_supply
alterparam tp = $&sweep_first
alterparam ttrim = 20n
alterparam test_on = 50n
alterparam test_off = 100n
alterparam tclock = 10u
reset
option temp=$corner_temp
tran 100p $&tsweep 0 100p
let out = v(out)
let zc = v(xdut.zc)
let zcd = v(xdut.zcd)
let armd = v(xdut.xlatch.armd)
let frac = v(xdut.frac)
let del = v(xdut.del)
let pin = v(in) - v(vbl)
wrdata channel.dat out zc zcd armd frac del pin

* headroom of the input pairs at the baseline that ends the run: the first stage is
* extracted, so its pair is read from node voltages (tail less the mean output at balance),
* the arming pair from its devices
let final = length(time) - 1
let vsd_pre_mv = (v(xdut.xzcc.xpre.tail)[final] - (v(xdut.xzcc.o1p)[final] + v(xdut.xzcc.o1n)[final]) / 2) * 1000
print vsd_pre_mv
let worst = 1
let margin = abs(@m.xdut.xarm.xpre.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xarm.xpre.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xarm.xpre.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xarm.xpre.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let vsd_arm_mv = worst * 1000
print vsd_arm_mv

let code = $found
print code
.endc
