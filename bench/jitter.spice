* The jitter bench after its core level, which the deck includes first

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* 5 mV PULSE
Vin sin 0 dc 0.6 ac 1 pwl(0 0.6 100n 0.6 105n 0.595 120n 0.6)
Rin sin in 50
Vbl sbl 0 0.6
Vtune sbl tuned 0
Rbl tuned vbl 50
Vtest test 0 0

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* TRIM CODE
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

* The whole core, whose arming pair loads IN and VBL as in the channel, which moves the
* crossing and the slope, and whose wires load the chain; ZC, ARM and OUT carry the logic's inputs
xcore in vbl sgnd out zc arm test c5 c4 c3 c2 c1 c0 rnd wadj vdd vss vddd vssd cfd_core
Cload zc vssd 60f
Carm arm 0 10f
Cout out 0 200f

.control

* CODE BISECTION
op
let high = v(vdd)
set vhigh = "$&high"
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $vhigh
  op
  if v(xcore.xzcc_o6p) > v(xcore.xzcc_o6n)
    alter vc$bit dc = 0
  end
end
* FINE BALANCE, 0.5 LSB either way in 16 steps
set low = -100e-6
set high_shift = 100e-6
repeat 16
  let middle = ($low + $high_shift) / 2
  set shift = "$&middle"
  alter vtune dc = $shift
  op
  if v(xcore.xzcc_o6p) > v(xcore.xzcc_o6n)
    set low = $shift
  else
    set high_shift = $shift
  end
end
op
let below = v(xcore.xzcc_o6p) - v(xcore.xzcc_o6n)
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  if v(c$bit) > $vhigh / 2
    let code = code + weight
  end
  let weight = weight / 2
end
print code below

* NOISE AT THE LAST RESISTOR-LOADED STAGE
noise v(xcore.xzcc_o6p, xcore.xzcc_o6n) vin dec 20 10k 10G
let sigma_out = onoise_total
set sigma_text = "$&sigma_out"

* FIRST STAGE'S POLE
* From FRAC - DEL to its outputs at the same balance, so that its loads and wires are the
* channel's own
ac dec 20 100k 20G
let h1 = mag((v(xcore.xzcc_o1p) - v(xcore.xzcc_o1n)) / (v(xcore.frac) - v(xcore.del)))
let gain1 = h1[0]
meas ac f1 when h1 = 0.7071*gain1 fall=1
let pole1_mhz = f1 / 1e6
print gain1 pole1_mhz

* WAVEFORMS AROUND THE CROSSING
* cfdmeas.jitter reads the slopes on the rises around the pulse's own crossing, because the
* package's supply kicks cross the same levels during the lobe.
* The channel holds its operating point until the pulse at 100 ns, so the 10 ps step starts at 99 ns
set nostepsizelimit
stop when time > 99n
tran 10p 130n 95n
unset nostepsizelimit
delete all
resume
let shaped = v(xcore.frac) - v(xcore.del)
let stage = v(xcore.xzcc_o6p) - v(xcore.xzcc_o6n)
let sigma_out = stage * 0 + $sigma_text
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata jitter.dat shaped stage sigma_out
.endc
