Residual offset after the test-mode search
* The search runs at 27 C and 1.8 V with the input at the baseline, as the tester does it.
* A second analysis of the same circuit holds the found code on TRIM at 27 C and 1.8 V,
* and a third at the corner's temperature and supply, each ramping the baseline against the
* signal pin up and down again, read as in the offset bench. Their difference is the drift
* of the fused code; at 27 C and 1.8 V the corner's own reading is the reference. ZC is
* masked until the ramp starts, so the latch reset is not read.
.param rate=5e3 span=0.6m tramp=100u
* end of both ramps in the second analysis, where tramp is 0.4u
.csparam tsweep={0.6u+4*span/0.75/rate}
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice
.include spice/cfd_logic.spice
.include bench/search.spice

* BIAS
xbias vbp vbn vbq vbg vdd 0 cfd_bias

* INPUTS
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 pwl(0 0.6 {tramp} 0.6 {tramp+1n} {0.6-span/0.75} {tramp+0.2u} {0.6-span/0.75}
+ {tramp+0.2u+2*span/0.75/rate} {0.6+span/0.75} {tramp+0.2u+4*span/0.75/rate} {0.6-span/0.75})
Rbl sbl vbl 50

* ZCC AND LOGIC
xshaper in vbl frac del test vdd 0 cfd_shaper
xzcc frac del zc code5 code4 code3 code2 code1 code0 rnd wadj vbp vbq vbg vdd 0 cfd_zcc
xlogic clk test zc trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 rnd wadj sdo vdd 0 cfd_logic

.save v(zc) v(frac) v(del) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0) v(vdd)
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

* SECOND AND THIRD ANALYSES
alterparam test_on = 200n
alterparam test_off = 300n
alterparam tclock = 10u
alterparam tramp = 0.4u
let tstop = tsweep + 10n
set at_search = 0
if $corner_temp = 27
  if $corner_supply = 1.8
    set at_search = 1
  end
end

* RESIDUAL AT 27 C AND 1.8 V, THE DRIFT'S REFERENCE
* reset restores the deck's own temperature, so 27 C is set again after it
if $at_search = 0
  reset
  option temp=27
  tran 1n $&tstop 0 1n
  let vdiff = v(frac) - v(del)
  let zcout = v(zc) * (time gt 0.6u)
  wrdata ramp27.dat vdiff zcout
end

* RESIDUAL AT THE CORNER
alterparam vsup = $corner_supply
reset
option temp=$corner_temp
let tstop = tsweep + 10n
tran 1n $&tstop 0 1n
let vdiff = v(frac) - v(del)
let zcout = v(zc) * (time gt 0.6u)
wrdata ramp.dat vdiff zcout
if $at_search = 1
  wrdata ramp27.dat vdiff zcout
end
let code = $found
print code
.endc
.end
