Whole channel with the lumped R-C shaper: test-mode search, fused code, amplitude sweep
* The channel bench of the ladder with the lumped shaper level, and the depth of the negative
* lobe of FRAC - DEL after the 5 mV pulse, from its value at the pulse start.
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include spice/cfd_channel_lumped.spice
.include bench/sweep.spice
.control
.include bench/search.control
.include bench/sweep.control
let code = $found
print code

* NEGATIVE LOBE AT 5 mV
let shaped = frac - del
let lobe_to = sweep_first + sweep_spacing
meas tran lobe_base find shaped at=$&sweep_first
meas tran lobe_low min shaped from=$&sweep_first to=$&lobe_to
let lobe_mv = (lobe_base - lobe_low) * 1000
print lobe_mv
.endc
.end
