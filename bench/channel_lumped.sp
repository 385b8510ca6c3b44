Whole channel with the lumped R-C shaper: test-mode search, fused code, amplitude sweep
* The channel bench of the ladder with the lumped shaper level.
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include spice/cfd_channel_lumped.spice
.include bench/sweep.spice
.control
.include bench/search.control
.include bench/sweep.control
let code = $found
print code
.endc
.end
