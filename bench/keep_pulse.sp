Calibration mode: a pulse during the search with KEEP high
* Two analyses of one chip at the corner, each a search with KEEP high and TRIM at 0 that
* ends with TEST low: one on a quiet input, and one with a 50 mV pulse whose effect on ZC
* falls on the single sample of bit 5. ARM restarts the search, so the kept code on CODE
* after TEST falls must be the quiet one. TEST stays high long enough for the restarted
* search to complete.
.include bench/flavour.spice
.param tpulse=380n amplitude=0
.options num_threads=1
.include build/core/cfd_core.leaves.spice
.include spice/cfd_logic.spice
.include spice/cfd_channel.spice
.include bench/search.spice

* INPUT, ONE PULSE
Vbase s0 0 0.6
Vp s1 s0 pwl(0 0 {tpulse} 0 {tpulse+5n} {-amplitude} {tpulse+20n} 0)
Rin s1 in 50
Vbl sbl 0 0.6
Rbl sbl vbl 50

* ANALOG PADS
.include bench/pad.spice
xpad_in in vddio 0 cfd_pad
xpad_vbl vbl vddio 0 cfd_pad

* CHANNEL
xdut in vbl out clk test keep trim5 trim4 trim3 trim2 trim1 trim0 sdo vdd vss vddd vssd sgnd cfd_channel
Cout out 0 0.2p

.save v(vdd) v(xdut.arm) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1)
+ v(xdut.code0)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let corner_vdd = vcorner
set corner_supply = "$&corner_vdd"
alterparam vsup = $corner_supply
alterparam keep = 1
alterparam test_off = 5u
let tstop = 5.2u

* QUIET, THEN WITH THE PULSE
foreach case 0 1
  if $case = 1
    alterparam amplitude = 50m
  end
  reset
  tran 2n $&tstop 0 5n
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let found = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    if v(xdut.code$bit)[last] > half
      let found = found + weight
    end
    let weight = weight / 2
  end
  set kept$case = "$&found"
  let arm_peak = vecmax(v(xdut.arm))
  set armed$case = "$&arm_peak"
end

let quiet_code = $kept0
let pulsed_code = $kept1
let keep_pulse_error = abs(pulsed_code - quiet_code)
* ARM's highest level in the pulsed search, as a check that the pulse armed the channel
let pulse_arm_v = $armed1
print quiet_code pulsed_code keep_pulse_error pulse_arm_v
.endc
.end
