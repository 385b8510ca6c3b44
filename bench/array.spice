* The array bench's circuit and run, after the deck's pulse sources (bench/array_pulses.spice,
* or a scan's from make array-scan)
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/array_logic.spice
.include bench/package.spice

* SUPPLY AND SHARED BONDS
* 0.25 ohm is a channel bench's 1 ohm for each of the four, so each channel's DC supply is theirs
Vsup vsup 0 {vdd}
Rsup vsup vddb 0.25
xbonds vddb vdda vssa vddd vssd cfd_shared_bonds

* PULSES, each channel's IN from its own 50 ohm source
Vbase1 s1 svic 0.6
Rin1 s1 in1 50
Vbase2 s2 snb 0.6
Rin2 s2 in2 50
Vbase3 s3 snb 0.6
Rin3 s3 in3 50
Vbase4 s4 snb 0.6
Rin4 s4 in4 50

* BASELINES, one source a channel
Vbl1 sbl1 0 0.6
Rbl1 sbl1 vbl1 50
Vbl2 sbl2 0 0.6
Rbl2 sbl2 vbl2 50
Vbl3 sbl3 0 0.6
Rbl3 sbl3 vbl3 50
Vbl4 sbl4 0 0.6
Rbl4 sbl4 vbl4 50

* ANALOG PADS, at IN and VBL of every channel
.include bench/pad.spice
xpad_in1 in1 vddio 0 cfd_pad
xpad_vbl1 vbl1 vddio 0 cfd_pad
xpad_in2 in2 vddio 0 cfd_pad
xpad_vbl2 vbl2 vddio 0 cfd_pad
xpad_in3 in3 vddio 0 cfd_pad
xpad_vbl3 vbl3 vddio 0 cfd_pad
xpad_in4 in4 vddio 0 cfd_pad
xpad_vbl4 vbl4 vddio 0 cfd_pad

* CLOCK STOPPED, TEST AND KEEP LOW, CODE 32 ON TRIM
Vclk clk 0 0
Vtest test 0 0
Vkeep keep 0 0
Vt5 trim5 0 {vdd}
Vt0 trim0 0 0

* CHANNELS
xch1 in1 vbl1 out1 clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo1 vdda vssa vddd vssd sgnd1 cfd_channel
xch2 in2 vbl2 out2 clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo2 vdda vssa vddd vssd sgnd2 cfd_channel
xch3 in3 vbl3 out3 clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo3 vdda vssa vddd vssd sgnd3 cfd_channel
xch4 in4 vbl4 out4 clk test keep trim5 trim0 trim0 trim0 trim0 trim0 sdo4 vdda vssa vddd vssd sgnd4 cfd_channel
xsg1 sgnd1 cfd_sgnd_bond
xsg2 sgnd2 cfd_sgnd_bond
xsg3 sgnd3 cfd_sgnd_bond
xsg4 sgnd4 cfd_sgnd_bond
Cout1 out1 0 0.2p
Cout2 out2 0 0.2p
Cout3 out3 0 0.2p
Cout4 out4 0 0.2p

.save v(out1) v(out2) v(out3) v(out4) v(vdda) v(vssa) v(vddd) v(vssd)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* At most 100 ps from 1 ns before the victim's pulse to 25 ns after it, about its crossing, its
* decision and its OUT edge, and the truncation error's step elsewhere (up to a fiftieth of the
* run); ngspice reads the limit again at each resume
set nostepsizelimit
let fine_from = array_first + array_victim_at - 1n
stop when time > $&fine_from
tran 100p $&array_stop
set window = 0
let windows = array_windows
while $window < $&windows
  unset nostepsizelimit
  delete all
  let coarse_from = array_first + $window * array_window + array_victim_at + 25n
  stop when time > $&coarse_from
  resume
  set nostepsizelimit
  delete all
  let next = $window + 1
  set window = "$&next"
  if $window < $&windows
    let fine_from = array_first + $window * array_window + array_victim_at - 1n
    stop when time > $&fine_from
  end
  resume
end
unset nostepsizelimit
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let out4 = v(out4)
let vdda_vssa = v(vdda) - v(vssa)
let vddd_vssd = v(vddd) - v(vssd)
wrdata array.dat out1 out2 out3 out4 vdda_vssa vddd_vssd
rusage
rusage tranpoints accept rejected traniter
.endc
