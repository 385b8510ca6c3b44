Whole channel with noise at the comparator input: one pulse per input pulse
* Gaussian samples of 1 ns in series with the comparator's positive input, at the level that
* .noise gives there at the run's corner (noise levels note). The channel starts from its
* operating point in normal operation, code 32 and WADJ held by sources in place of the logic
* and TEST low, where ARM holds the latch clear. The samples start at 0.1 us, so the baseline
* before them is the quiet reference for the current that ZC's toggles cost at rest.
.include bench/flavour.spice
.param first=0.35u spacing=100n tp={first}
.param noise_sigma=0 noise_from=0.1u
.csparam sweep_first={first}
.csparam sweep_spacing={spacing}
.csparam tsweep={first+9*spacing}
.csparam vcorner={vdd}
.options num_threads=1
.include bench/noise_levels.spice
.include build/bench/noise_channel.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* NORMAL OPERATION, CODE 32, WALK ADJUSTMENT ON
Vtest stest 0 0
Rtest stest test 50
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 {vdd}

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
Rbl sbl vbl 50

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CHANNEL
xdut in vbl out test c5 c4 c3 c2 c1 c0 rnd wadj frac zin vdd vss vddd vssd sgnd noise_channel
Cout out 0 0.2p

* NOISE AT THE COMPARATOR INPUT
* trrandom repeats with the run's seed. Its samples start 0.37 ns off the 1 ns grid of the
* pulses, whose coincident breakpoints stopped the run with a time step too small.
Vnoise zin zshift dc 0 ac 1 trrandom(2 1n {noise_from+0.37n} {noise_sigma} 0)
Vshift zshift frac 0

.save v(out) v(xdut.zc) v(xdut.xcore.zcd) v(xdut.xcore.xlatch.armd) v(xdut.xcore.xlatch.arms) v(frac) v(zin) v(xdut.xcore.del) v(in) v(vbl)
+ v(xdut.xcore.xzcc_o6p) v(xdut.xcore.xzcc_o6n) i(vsup) v(vdd)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* CENTRED LAST STAGE
* Values that cross analyses are kept in variables, since a vector made after an analysis
* stays in that analysis's plot.
set low = -250e-6
set high_shift = 250e-6
alter vshift dc = $low
op
let side = pos(v(xdut.xcore.xzcc_o6p) - v(xdut.xcore.xzcc_o6n))
set low_side = "$&side"
alter vshift dc = $high_shift
op
let side = pos(v(xdut.xcore.xzcc_o6p) - v(xdut.xcore.xzcc_o6n))
* A balance outside the range would leave the stage at a limit, where .noise reads low
if side = $low_side
  echo "noise bench: no balance of the last stage within 250 uV"
  quit 1
end
repeat 14
  let middle = ($low + $high_shift) / 2
  set shift = "$&middle"
  alter vshift dc = $shift
  op
  let side = pos(v(xdut.xcore.xzcc_o6p) - v(xdut.xcore.xzcc_o6n))
  if side = $low_side
    set low = $shift
  else
    set high_shift = $shift
  end
end
let centre = ($low + $high_shift) / 2
set centre = "$&centre"
let centre_uv = centre * 1e6
print centre_uv

* NOISE AT THE LAST STAGE
alter vshift dc = $centre
save onoise_spectrum onoise_total
noise v(xdut.xcore.xzcc_o6p, xdut.xcore.xzcc_o6n) vnoise dec 20 10k 10G
let sigma_out_uv = onoise_total * 1e6
set sigma_out = "$&onoise_total"
print sigma_out_uv
delete all

* NOISE LEVEL
* The jitter bench refers its .noise output to FRAC - DEL by the ratio of the slopes at the 5 mV
* crossing. On the whole channel the edges of ZC, ARM and the latch ring through that crossing
* by some 50 uV, so the deck takes that ratio from the jitter bench's reading (noise levels note).
let noise_target = $sigma_out * noise_referral
let noise_target_uv = noise_target * 1e6
set noise_target = "$&noise_target"
print noise_target_uv

* SERIES SOURCE AGAINST FRAC - DEL
* FRAC's own impedance takes part of a fast sample of the series source, so the source is
* scaled by its rms transfer to the comparator input for samples held 1 ns, whose power falls
* as sinc squared. The samples are drawn 10 % above the target, so that the rms of a record
* of some 230 samples at rest stays above it.
ac lin 300 10Meg 3G
let transfer = mag(v(zin) - v(xdut.xcore.del)) ^ 2
let held = (sin(pi * real(frequency) * 1n) / (pi * real(frequency) * 1n)) ^ 2
let noise_transfer = sqrt(mean(transfer * held) / mean(held))
let noise_sigma = 1.1 * $noise_target / noise_transfer
set noise_sigma = "$&noise_sigma"
print noise_transfer

* SWEEP WITH NOISE
delete all
alter vshift dc = 0
alterparam noise_sigma = $noise_sigma
reset
let run_stop = tsweep
.include bench/windows.control
let out = v(out)
let zc = v(xdut.zc)
let zcd = v(xdut.xcore.zcd)
let armd = v(xdut.xcore.xlatch.armd)
let arms = v(xdut.xcore.xlatch.arms)
let frac = v(frac)
let del = v(xdut.xcore.del)
let pin = v(in) - v(vbl)
wrdata channel.dat out zc zcd armd frac del pin arms
let shaped = v(zin) - v(xdut.xcore.del)
let idd = -i(vsup)
let target = shaped * 0 + $noise_target
wrdata rest.dat shaped zc idd target
.endc
.end
