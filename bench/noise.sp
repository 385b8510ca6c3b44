Whole channel with noise on the baseline: one pulse per input pulse
* Gaussian samples every 1 ns on VBL, a bandwidth near that of the comparator. 71 uV rms gives
* 53 uV at FRAC - DEL, the input noise that the jitter bench takes from .noise at tt, and the
* same samples reach the arming comparator unscaled. trrandom repeats with the run's seed.
.param vbl_noise=71u
.include bench/sweep.spice
.end
