Whole channel with a residual injected through the DAC after the search
* The channel deck with the comparator balance moved after the search by the DAC's own units
* only: shift codes on the fused code, the rounding unit and the walk-adjustment unit, each
* driven from the bench in the sweep. Nothing moves IN, VBL or the arming path.
* state 0 to 11 picks shift 1, 0, -1 (four states each), RND high in states 2, 3 of each
* four, and WADJ high in the odd states.
.include bench/flavour.spice
.param first=0.6u spacing=100n state=0
.param shift={1-floor(state/4)} round={floor(state/2)-2*floor(state/4)}
+ adjust={state-2*floor(state/2)}
.csparam walk_shift={shift}
.include bench/search.spice

* The walk-window target writes this level from the channel and core levels, with RND and WADJ of
* the DAC brought out apart from those of the logic
.include build/walk_window/walk_channel.spice

* DAC STEERING
* The logic drives the DAC during the search and the bench's own levels drive it in the sweep
Brnd rnd_dac 0 v = {search} > 0.5 ? v(rnd_logic) : {round*vdd}
Bwadj wadj_dac 0 v = {search} > 0.5 ? v(wadj_logic) : {adjust*vdd}

.param tp=100u
.csparam sweep_first={first}
.csparam sweep_spacing={spacing}
.csparam tsweep={first+9*spacing}
.options num_threads=1
.include spice/cfd_logic.spice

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
xdut in vbl out clk test keep trim5 trim4 trim3 trim2 trim1 trim0 sdo rnd_logic wadj_logic
+ rnd_dac wadj_dac vdd vss vddd vssd sgnd walk_channel
Cout out 0 0.2p

.save v(out) v(xdut.zc) v(xdut.xcore.zcd) v(xdut.xcore.xlatch.armd) v(xdut.xcore.xlatch.arms) v(xdut.xcore.frac) v(xdut.xcore.del) v(in) v(vbl)
+ v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0) v(vdd) v(vddb) v(vss) v(sgnd) v(rnd_dac) v(wadj_dac)
+ v(xdut.xcore.xzcc_xpre.tail) v(xdut.xcore.xzcc_o1p) v(xdut.xcore.xzcc_o1n)
.control
.include bench/search.control

* SHIFTED CODE ON TRIM
let fused = code + walk_shift
if fused < 0
  let fused = 0
end
if fused > 63
  let fused = 63
end
set fused_text = "$&fused"
let rest = fused
let weight = 32
foreach bit 5 4 3 2 1 0
  if rest >= weight
    alterparam b$bit = 1
    let rest = rest - weight
  else
    alterparam b$bit = 0
  end
  let weight = weight / 2
end

.include bench/sweep.control

* DAC levels in the sweep, read at its end
let final = length(time) - 1
let rnd_level = v(rnd_dac)[final] / v(vdd)[final]
let wadj_level = v(wadj_dac)[final] / v(vdd)[final]
print rnd_level wadj_level

let code = $found
let fused = $fused_text
print code fused
.endc
.end
