Trimmed chip: test-mode search, amplitude sweep and residual offset on one circuit
* The whole channel on one mismatch draw. The search runs at 27 C and 1.8 V, as the tester
* does it, and the sweep of the channel bench follows at the corner with the found code. Two
* more analyses hold the code on TRIM, one at 27 C and 1.8 V and one at the corner's
* temperature and supply, each ramping the baseline against the signal pin up and down again,
* read as in the offset bench. Their difference is the drift of the fused code; at 27 C and
* 1.8 V the corner's own reading is the reference. ZC is masked until the ramp starts, so the
* latch reset is not read. The seeds rows read the sweep and the residual rows the ramps, so
* each seed is searched once (bench CPU time note).
.include bench/flavour.spice
.param first=0.6u spacing=100n
.param rate=5e3 span=0.6m tramp=100u
* end of both ramps, where tramp is 0.4u
.csparam tramp_end={0.6u+4*span/0.75/rate}

* BASELINE RAMP, between the baseline source and VBL: v(vbl) = 0.6 V - v(sbl, nbl)
Vnoise sbl nbl pwl(0 0 {tramp} 0 {tramp+1n} {span/0.75} {tramp+0.2u} {span/0.75}
+ {tramp+0.2u+2*span/0.75/rate} {-span/0.75} {tramp+0.2u+4*span/0.75/rate} {span/0.75})
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice

.control
* The search gives only the code that the tester reads, so its trtol is 20 (bench CPU time note)
set search_trtol=20
.include bench/search.control
.include bench/sweep.control

* RAMP ANALYSES: no pulse, the code fused at 350 ns after a TEST pulse, the ramp from 0.4 us
* The step is at most 1 ns from 0.55 us on, where the balance ramps, and the truncation
* error's before it (bench CPU time note).
alterparam tp = 100u
alterparam ttrim = 350n
alterparam test_on = 200n
alterparam test_off = 300n
alterparam tclock = 10u
alterparam tramp = 0.4u
let tstop = tramp_end + 10n
set at_search = 0
if $corner_temp = 27
  if $corner_supply = 1.8
    set at_search = 1
  end
end

* RESIDUAL AT 27 C AND 1.8 V, THE DRIFT'S REFERENCE
* reset restores the deck's own temperature, so 27 C is set again after it
if $at_search = 0
  alterparam vsup = 1.8
  reset
  option temp=27
.include bench/ramp_steps.control
  let vdiff = v(xdut.xcore.frac) - v(xdut.xcore.del)
  let zcout = v(xdut.zc) * (time gt 0.6u)
  wrdata ramp27.dat vdiff zcout
end

* RESIDUAL AT THE CORNER
* a vector lives in the plot that was current where it was made, so tstop is made again
alterparam vsup = $corner_supply
reset
option temp=$corner_temp
let tstop = tramp_end + 10n
.include bench/ramp_steps.control
let vdiff = v(xdut.xcore.frac) - v(xdut.xcore.del)
let zcout = v(xdut.zc) * (time gt 0.6u)
wrdata ramp.dat vdiff zcout
if $at_search = 1
  wrdata ramp27.dat vdiff zcout
end
let code = $found
print code
.endc
.end
