Jitter at 5 mV with the lumped R-C shaper, estimated as noise over slope
* The jitter bench of the ladder with the lumped shaper level: the same balance, .noise and
* 5 mV transient, an estimate, since ngspice devices are silent in transient.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_core_lumped.leaves.spice
.include bench/jitter.spice
.end
