Residual offset after the test-mode search
* The tester takes the found code from SDO and holds it on TRIM. After TEST falls, the
* baseline ramps against the signal pin and the offset is read as in the offset bench.
* ZC is masked until the ramp starts, so the search toggles are not read.
.param rate=5e3 tlow=3.3u span=0.6m
.options num_threads=1
.include spice/cfd_shaper.spice
.include spice/cfd_zcc.spice
.include spice/cfd_logic.spice
.include bench/cfd_tester.spice

* SUPPLY AND BIAS
Vsup vsup 0 pwl(0 0 100n {vdd})
Rsup vsup vdd 1
xbias vbp vbn vdd 0 cfd_bias

* TEST CLOCK AND MODE
Vclk sclk 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
Rclk sclk clk 50
Vtest stest 0 pwl(0 0 300n 0 301n {vdd} {tlow} {vdd} {tlow+1n} 0)
Rtest stest test 50

* INPUTS
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 pwl(0 0.6 {tlow+0.3u} 0.6 {tlow+0.3u+1n} {0.6-span/0.75} {tlow+0.5u} {0.6-span/0.75} {tlow+0.5u+2*span/0.75/rate} {0.6+span/0.75})
Rbl sbl vbl 50

* ZCC, LOGIC AND TESTER
xshaper in vbl frac del test vdd 0 cfd_shaper
xzcc frac del zc code5 code4 code3 code2 code1 code0 rnd vbp vdd 0 cfd_zcc
xlogic clk test zc trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 rnd sdo vdd 0 cfd_logic
xtester clk test sdo trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cfd_tester

.csparam ramp_start={tlow+0.5u}
.tran 1n {tlow+0.5u+2*span/0.75/rate} 0 1n
.save v(zc) v(frac) v(del) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
echo figures from the schematic
let last = length(time) - 1
let vdiff = v(frac) - v(del)
let zcout = v(zc) * (time gt ramp_start)
wrdata ramp.dat vdiff zcout

* found code as held on TRIM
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
.end
