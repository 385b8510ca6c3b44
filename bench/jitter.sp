Jitter at 5 mV, estimated as noise over slope
* The code is balanced by the bench's own bisection on the last resistor-loaded stage, then a
* bisection of a small baseline shift centres that stage, so .noise sees the gain at the crossing.
* The noise there comes from .noise, the slope from a 5 mV transient: an estimate,
* since ngspice devices are silent in transient.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_core.leaves.spice
.include bench/jitter.spice
.end
