Trim DAC code steps into the first stage's loads
* The DAC drives the lower load halves of cfd_zcc_pre, R2B from TRP and R1B from TRN to VSS,
* from the bias of cfd_bias. Each code is one operating point, and the output is read as
* v(trp) - v(trn), which the load mismatch only scales. The pair's own current is left out,
* so the taps sit near 10 mV rather than 0.2 V, which moves a unit by its output
* conductance alone.
.include bench/flavour.spice
.options num_threads=1
.csparam vcorner={vdd}

* CELLS NOT DRAWN
.subckt cfd_bias VBP VBN VBQ VBG VBT VDD VSS
.include build/xschem/cfd_bias.spice
.ends cfd_bias

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* TRIM CODE
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vrnd rnd 0 0
Vwadj wadj 0 0

* DAC AND THE LOADS OF cfd_zcc_pre
xdac c5 c4 c3 c2 c1 c0 rnd wadj trp trn vbp vdd vss cfd_trimdac
XR2B vss trp vss sky130_fd_pr__res_high_po W=17.2 L=15.3 mult=1 m=1
XR1B vss trn vss sky130_fd_pr__res_high_po W=17.2 L=15.3 mult=1 m=1

.control
let supply = vcorner
let output = vector(64)
let code = 0
while code < 64
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * supply
    set level_text = "$&level"
    alter vc$bit dc = $level_text
    let weight = weight * 2
  end
  op
  let output[code] = v(trp) - v(trn)
  destroy
  let code = code + 1
end

* STEPS AGAINST THE MEAN STEP
let mean_step = (output[63] - output[0]) / 63
let steps = output[1,63] - output[0,62]
let dnl = abs(steps / mean_step - 1)
let dnl_lsb = vecmax(dnl)
let step_uv = mean_step * 1e6
print dnl_lsb step_uv
.endc
.end
