DAC code step at 27 C and 1.8 V and at the corner's temperature and supply
* Only the first stage carries the DAC current, so the step is read at its outputs: the
* input at which o1p - o1n balances with code 0 and with code 63, from DC sweeps of the
* baseline against the signal pin through the shaper. The same circuit is read where the
* tester searches and at the corner, and the drift is the corner's step against that one.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_shaper.wired.spice
.include build/core/cfd_zcc.wired.spice
.csparam vcorner={vdd}

* SUPPLY AND BIAS
Vsup vsup 0 1.8
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS
Vin sin 0 0.6
Rin sin in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50
Vtest test 0 0

* TRIM CODE
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

xshaper in vbl frac del test vdd vss sgnd cfd_shaper
xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires in vbl sgnd vssd zc vssd test c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd vbp vbn vbq vbg vbt frac del vssd cfd_core_wires
* the inputs of the delay and the latch, which this bench leaves out; the wire is the macro's
Cload zc vssd 60f

.control
set corner_temp = $temp
let corner_vdd = vcorner
set corner_supply = "$&corner_vdd"
let step_mv = vector(2)
let low_mv = vector(2)
let high_mv = vector(2)
let balance = vector(3)

* SEARCH CONDITIONS, THEN THE CORNER
* at tt the corner is the search's own temperature and supply, so its pass is not run again
set at_search = 0
if $corner_temp = 27
  if $corner_supply = 1.8
    set at_search = 1
  end
end
let case = 0
foreach temperature 27 $corner_temp
  set same_pass = 0
  if case = 1
    set same_pass = $at_search
  end
  if $same_pass = 1
    let step_mv[1] = step_mv[0]
    let low_mv[1] = low_mv[0]
    let high_mv[1] = high_mv[0]
  else
    if case = 0
      set supply = 1.8
    else
      set supply = $corner_supply
    end
    option temp=$temperature
    alter vsup dc = $supply

    * codes 0, 63 and 32, +-10 mV at the comparator in 1 mV steps
    let index = 0
    foreach code 0 63 32
      let code_left = $code
      foreach bit 5 4 3 2 1 0
        let weight = 2 ^ $bit
        let bit_level = 0
        if code_left >= weight
          let bit_level = $supply
          let code_left = code_left - weight
        end
        set bit_text = "$&bit_level"
        alter vc$bit dc = $bit_text
      end
      dc vbl 0.58 0.62 2m
      let first_stage = v(xzcc.o1p) - v(xzcc.o1n)
      let shaped = v(frac) - v(del)
      meas dc balanced find shaped when first_stage=0
      let balance[index] = balanced
      destroy
      let index = index + 1
    end
    let step_mv[case] = abs(balance[0] - balance[1]) / 63 * 1000
    let low_mv[case] = (min(balance[0], balance[1]) - balance[2]) * 1000
    let high_mv[case] = (max(balance[0], balance[1]) - balance[2]) * 1000
  end
  let case = case + 1
end

let step_search_mv = step_mv[0]
let step_corner_mv = step_mv[1]
let step_drift_pct = (step_mv[1] / step_mv[0] - 1) * 100
print step_search_mv step_corner_mv step_drift_pct

* reach of the code from code 32, both ends
let span_low_search_mv = low_mv[0]
let span_high_search_mv = high_mv[0]
let span_low_corner_mv = low_mv[1]
let span_high_corner_mv = high_mv[1]
print span_low_search_mv span_high_search_mv span_low_corner_mv span_high_corner_mv
.endc
.end
