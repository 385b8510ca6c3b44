* The tester reads the found code from SDO and holds it on TRIM. TEST falls at 3.6 us,
* then 1 us of steady baseline and nine pulses 200 ns apart, smallest after largest.
.param t0=4.6u spacing=200n
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice
.include spice/cfd_arm.spice
.include spice/cfd_logic.spice
.include spice/cfd_channel.spice
.include bench/cfd_tester.spice

* SUPPLY
Vsup vsup 0 pwl(0 0 100n {vdd})
Rsup vsup vdd 1

* TEST CLOCK AND MODE
Vclk sclk 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
Rclk sclk clk 50
Vtest stest 0 pwl(0 0 400n 0 401n {vdd} 3.6u {vdd} 3.601u 0)
Rtest stest test 50

* PULSES, 5 mV 10^(k/4) for k = 0, 8, 1, 7, 2, 6, 3, 5, 4
Vbase s0 0 0.6
Vp0 s1 s0 pwl(0 0 {t0+0*spacing} 0 {t0+0*spacing+5n} -5.000m {t0+0*spacing+20n} 0)
Vp1 s2 s1 pwl(0 0 {t0+1*spacing} 0 {t0+1*spacing+5n} -500.0m {t0+1*spacing+20n} 0)
Vp2 s3 s2 pwl(0 0 {t0+2*spacing} 0 {t0+2*spacing+5n} -8.891m {t0+2*spacing+20n} 0)
Vp3 s4 s3 pwl(0 0 {t0+3*spacing} 0 {t0+3*spacing+5n} -281.2m {t0+3*spacing+20n} 0)
Vp4 s5 s4 pwl(0 0 {t0+4*spacing} 0 {t0+4*spacing+5n} -15.81m {t0+4*spacing+20n} 0)
Vp5 s6 s5 pwl(0 0 {t0+5*spacing} 0 {t0+5*spacing+5n} -158.1m {t0+5*spacing+20n} 0)
Vp6 s7 s6 pwl(0 0 {t0+6*spacing} 0 {t0+6*spacing+5n} -28.12m {t0+6*spacing+20n} 0)
Vp7 s8 s7 pwl(0 0 {t0+7*spacing} 0 {t0+7*spacing+5n} -88.91m {t0+7*spacing+20n} 0)
Vp8 s9 s8 pwl(0 0 {t0+8*spacing} 0 {t0+8*spacing+5n} -50.00m {t0+8*spacing+20n} 0)
Rin s9 in 50
Vbl sbl 0 0.6
* The samples start 0.37 ns off the 1 ns grid of the other sources: coincident breakpoints
* stopped the run with a time step too small.
Vnoise sbl nbl trrandom(1 1n 0.37n {vbl_noise} 0)
Rbl nbl vbl 50

* CHANNEL AND TESTER
xdut in vbl out clk test trim5 trim4 trim3 trim2 trim1 trim0 sdo vdd 0 cfd_channel
Cout out 0 0.2p
xtester clk test sdo trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cfd_tester

.tran 100p {t0+9*spacing} 0 100p
.save v(out) v(xdut.zc) v(xdut.zcd) v(xdut.xlatch.armd) v(xdut.frac) v(xdut.del)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
echo figures from the schematic
let out = v(out)
let zc = v(xdut.zc)
let zcd = v(xdut.zcd)
let armd = v(xdut.xlatch.armd)
let frac = v(xdut.frac)
let del = v(xdut.del)
wrdata channel.dat out zc zcd armd frac del

* smallest VSD - VDSsat of the input pairs at the baseline that ends the run
let worst = 1
let margin = abs(@m.xdut.xzcc.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xzcc.xpre.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xzcc.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xzcc.xpre.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xzcc.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xzcc.xpre.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xzcc.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xzcc.xpre.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xarm.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xarm.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let margin = abs(@m.xdut.xarm.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xarm.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < worst
  let worst = margin
end
let vsd_margin_mv = worst * 1000
print vsd_margin_mv

* found code as held on TRIM
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  let level = v(trim$bit)[last]
  if level > half
    let code = code + weight
  end
  let weight = weight / 2
end
print code
.endc
