Whole channel: test-mode search, fused code, amplitude sweep
.param vbl_noise=0
.include bench/sweep.spice
.end
