Small-signal gain of every resistor-loaded stage of the zero-crossing chain
* Each stage drives its real next stage, and the first-stage input sits at the 0.6 V baseline
* with code 32. The bench's own loop holds the last resistor-loaded stage at its balance at
* DC. Its 1 F capacitor opens the loop at the AC frequencies, so the AC source drives the
* chain alone and each gain is the ratio of two differential outputs at 100 kHz.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_zcc.wired.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS AT THE BASELINE, BALANCED BY THE BENCH LOOP
Vcm cm 0 0.6
Eloop loop 0 xzcc.o6n xzcc.o6p 1000
Rloop loop hold 1G
Cloop hold 0 1
Einp inp cm hold 0 0.5
Einn cm inn hold 0 0.5
Vacp frac inp dc 0 ac 0.5
Vacn inn del dc 0 ac 0.5

* CODE 32
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

xzcc frac del zc c5 c4 c3 c2 c1 c0 rnd wadj vbp vbq vbg vbt vdd vss vddd vssd cfd_zcc
* The core macro's wires between the core's own nets (core netlist note); the nets this bench
* leaves out sit on vssd where a gate drives them and on vss where they are analog
.include build/core/cfd_core.wires.spice
xwires vss vss sgnd vssd zc vssd vssd c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd vbp vbn vbq vbg vbt frac del vssd cfd_core_wires
* the inputs of the delay and the latch, which this bench leaves out; the wire is the macro's
Cload zc vssd 60f

.control
op
let balance_mv = (v(xzcc.o6p) - v(xzcc.o6n)) * 1000
let input_mv = (v(frac) - v(del)) * 1000
let cm1_v = (v(xzcc.o1p) + v(xzcc.o1n)) / 2
let cm2_v = (v(xzcc.o2p) + v(xzcc.o2n)) / 2
let cm3_v = (v(xzcc.o3p) + v(xzcc.o3n)) / 2
let cm4_v = (v(xzcc.o4p) + v(xzcc.o4n)) / 2
let cm5_v = (v(xzcc.o5p) + v(xzcc.o5n)) / 2
let cm6_v = (v(xzcc.o6p) + v(xzcc.o6n)) / 2
let vsd_g1_v = v(xzcc.xg1.tail) - cm2_v
let vsd_g5_v = v(xzcc.xg5.tail) - cm6_v
set balanced = 0
if abs(balance_mv) > 1
  echo error: the chain is not balanced, so no stage gain is printed
else
  set balanced = 1
  print cm1_v cm2_v cm3_v cm4_v cm5_v cm6_v vsd_g1_v vsd_g5_v input_mv
end

ac dec 20 100k 20G
let s0 = v(frac) - v(del)
let s1 = v(xzcc.o1p) - v(xzcc.o1n)
let s2 = v(xzcc.o2p) - v(xzcc.o2n)
let s3 = v(xzcc.o3p) - v(xzcc.o3n)
let s4 = v(xzcc.o4p) - v(xzcc.o4n)
let s5 = v(xzcc.o5p) - v(xzcc.o5n)
let s6 = v(xzcc.o6p) - v(xzcc.o6n)
let h1 = mag(s1 / s0)
let h2 = mag(s2 / s1)
let h3 = mag(s3 / s2)
let h4 = mag(s4 / s3)
let h5 = mag(s5 / s4)
let h6 = mag(s6 / s5)
let gain1 = h1[0]
let gain2 = h2[0]
let gain3 = h3[0]
let gain4 = h4[0]
let gain5 = h5[0]
let gain6 = h6[0]
meas ac f1 when h1 = 0.7071*gain1 fall=1
meas ac f2 when h2 = 0.7071*gain2 fall=1
meas ac f3 when h3 = 0.7071*gain3 fall=1
meas ac f4 when h4 = 0.7071*gain4 fall=1
meas ac f5 when h5 = 0.7071*gain5 fall=1
let bw1_mhz = f1 / 1e6
let bw_gain_mhz = min(f2, min(f3, min(f4, f5))) / 1e6

* DESIGN VALUES
* The stage gains at tt on the nominal chip, from this bench on the designs of the stage gains
* and first-stage gain notes; every corner is judged against them.
let design = vector(6)
let design[0] = 4.714
let design[1] = 3.510
let design[2] = 3.460
let design[3] = 3.461
let design[4] = 3.461
let design[5] = 3.461

let gains = vector(6)
let gains[0] = gain1
let gains[1] = gain2
let gains[2] = gain3
let gains[3] = gain4
let gains[4] = gain5
let gains[5] = gain6
let deviation = (gains / design - 1) * 100
let worst = 0
let k = 0
while k < 6
  if abs(deviation[k]) > abs(deviation[worst])
    let worst = k
  end
  let k = k + 1
end
let gain_dev_pct = deviation[worst]
let gain_dev_stage = worst + 1
let later = 1
let k = 2
while k < 6
  if abs(deviation[k]) > abs(deviation[later])
    let later = k
  end
  let k = k + 1
end
let gain_dev_later_pct = deviation[later]

if $balanced = 1
  print gain1 gain2 gain3 gain4 gain5 gain6 gain_dev_pct gain_dev_stage gain_dev_later_pct
  print bw1_mhz bw_gain_mhz
end
.endc
.end
