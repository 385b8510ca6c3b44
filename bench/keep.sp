Calibration mode: search at the corner with KEEP high, sweep and residual with the kept code
* One analysis at the corner's temperature and supply, so the logic keeps its state from the
* search to the sweep. KEEP rises before TEST, the search runs with TRIM at 0, and after TEST
* falls CODE takes the kept code. Nine pulses follow 0.5 us later, and then the baseline is
* ramped against the signal pin up and down again, read as in the trim bench. ZC is masked
* until the ramp starts.
.include bench/flavour.spice
.param first=4.6u spacing=100n
.param rate=5e3 span=0.6m tramp=100u
.csparam ramp_from={first+9*spacing+0.1u}
.csparam keep_stop={first+9*spacing+0.3u+4*span/0.75/rate+10n}

* BASELINE RAMP, between the baseline source and VBL: v(vbl) = 0.6 V - v(sbl, nbl)
Vnoise sbl nbl pwl(0 0 {tramp} 0 {tramp+1n} {span/0.75} {tramp+0.2u} {span/0.75}
+ {tramp+0.2u+2*span/0.75/rate} {-span/0.75} {tramp+0.2u+4*span/0.75/rate} {span/0.75})
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice
.save v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let corner_vdd = vcorner
set corner_supply = "$&corner_vdd"

* SEARCH, SWEEP AND RAMP AT THE CORNER
alterparam vsup = $corner_supply
alterparam keep = 1
alterparam tp = $&sweep_first
alterparam tramp = $&ramp_from
alterparam tclock = 5n
reset
let run_stop = keep_stop
.include bench/windows.control

let out = v(out)
let zc = v(xdut.zc)
let zcd = v(xdut.xcore.zcd)
let armd = v(xdut.xcore.xlatch.armd)
let arms = v(xdut.xcore.xlatch.arms)
let frac = v(xdut.xcore.frac)
let del = v(xdut.xcore.del)
let pin = v(in) - v(vbl)
wrdata channel.dat out zc zcd armd frac del pin arms
let vdiff = v(xdut.xcore.frac) - v(xdut.xcore.del)
let zcout = v(xdut.zc) * (time gt ramp_from + 0.2u)
wrdata ramp.dat vdiff zcout

* code that the tester read from SDO, and the code on the DAC once TEST has fallen
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 0
let kept_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  if v(fuse$bit)[last] > half
    let code = code + weight
  end
  if v(xdut.code$bit)[last] > half
    let kept_code = kept_code + weight
  end
  let weight = weight / 2
end
let kept_error = abs(kept_code - code)
print code kept_code kept_error
.endc
.end
