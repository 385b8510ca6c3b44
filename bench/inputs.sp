Whole channel: input capacitance and parallel resistance of IN and VBL
* A series AC source between each pin and its own 50 ohm source probes that pin, with the other
* pin on its 50 ohm source, so Y = I/V is the pin's own admittance with its analog pad on the die
* side of the probe. The code is held by sources in place of the logic (bench/array_logic.spice),
* because d_cosim's outputs start at 0 at the operating point.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/array_logic.spice
.include bench/package.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
xpackage vddb vdda vssa vddd vssd sgnd cfd_package

* INPUTS AND PROBES
Vin sin 0 0.6
Rin sin pin_in 50
Vprobe_in pin_in in dc 0 ac 1
Vbl sbl 0 0.6
Rbl sbl pin_vbl 50
Vprobe_vbl pin_vbl vbl dc 0 ac 0

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CLOCK STOPPED, TEST AND KEEP LOW, CODE 32 ON TRIM
Vclk clk 0 0
Vtest test 0 0
Vkeep keep 0 0
Vt5 trim5 0 {vdd}
Vt0 trim0 0 0

* CHANNEL
xdut in vbl out clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo vdda vssa vddd vssd sgnd cfd_channel
Cout out 0 0.2p

.save v(in) v(vbl) i(vprobe_in) i(vprobe_vbl)
.control
* 30 points 10 MHz apart, so that 10, 100 and 300 MHz are points 0, 9 and 29
set sources = ( 0.6 0.595 0.1 )
set k = 1
foreach level base small large
  set source = $sources[$k]
  alter vin dc = $source
  let next = $k + 1
  set k = "$&next"

  * IN
  alter vprobe_in acmag = 1
  alter vprobe_vbl acmag = 0
  ac lin 30 10Meg 300Meg
  let y = i(vprobe_in) / v(in)
  let c = imag(y) / (2 * pi * real(frequency)) * 1e12
  let r = 1 / real(y)
  let in_c10_{$level}_pf = c[0]
  let in_c100_{$level}_pf = c[9]
  let in_c300_{$level}_pf = c[29]
  let in_r10_{$level}_ohm = r[0]
  let in_r100_{$level}_ohm = r[9]
  let in_r300_{$level}_ohm = r[29]
  print in_c10_{$level}_pf in_c100_{$level}_pf in_c300_{$level}_pf
  print in_r10_{$level}_ohm in_r100_{$level}_ohm in_r300_{$level}_ohm

  * VBL
  alter vprobe_in acmag = 0
  alter vprobe_vbl acmag = 1
  ac lin 30 10Meg 300Meg
  let y = i(vprobe_vbl) / v(vbl)
  let c = imag(y) / (2 * pi * real(frequency)) * 1e12
  let r = 1 / real(y)
  let vbl_c10_{$level}_pf = c[0]
  let vbl_c100_{$level}_pf = c[9]
  let vbl_c300_{$level}_pf = c[29]
  let vbl_r10_{$level}_ohm = r[0]
  let vbl_r100_{$level}_ohm = r[9]
  let vbl_r300_{$level}_ohm = r[29]
  print vbl_c10_{$level}_pf vbl_c100_{$level}_pf vbl_c300_{$level}_pf
  print vbl_r10_{$level}_ohm vbl_r100_{$level}_ohm vbl_r300_{$level}_ohm
end

* OPERATING POINT AT THE BOTTOM OF A 500 MV PULSE
op
let vbl_large_v = v(vbl)
let ibl_large_ma = i(vprobe_vbl) * 1000
print vbl_large_v ibl_large_ma
rusage
.endc
.end
