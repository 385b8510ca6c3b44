Whole channel with noise on the baseline: one pulse per input pulse
* Gaussian samples every 1 ns on VBL, a bandwidth near that of the comparator. 71 uV rms gives
* 53 uV at FRAC - DEL, the input noise that the jitter bench takes from .noise at tt, and the
* same samples reach the arming comparator unscaled. trrandom repeats with the run's seed.
* The samples start 0.37 ns off the 1 ns grid of the other sources: coincident breakpoints
* stopped the run with a time step too small. In the search they start after its end, because
* each sample is a breakpoint of its own.
.include bench/flavour.spice
.param first=0.6u spacing=100n vbl_noise=71u
Vnoise sbl nbl trrandom(1 1n {0.37n+10u*search} {vbl_noise} 0)
.include spice/cfd_shaper.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice
.control
.include bench/search.control
.include bench/sweep.control
let code = $found
print code
.endc
.end
