Whole channel with the lumped R-C shaper and code 32 held on TRIM: amplitude sweep
* The held-code channel bench of the ladder with the lumped shaper level.
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include spice/cfd_channel_lumped.spice
.include bench/sweep.spice
.param b5=1
.control
.include bench/held.control
.include bench/sweep.control
.endc
.end
