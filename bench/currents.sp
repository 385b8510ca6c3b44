Supply current of every block at a steady baseline
* The supply bench with each leaf's VDD pin through a 0 V source of its own, in the probed copy
* of the channel's levels that python3 -m cfdmeas.currents channel writes. The current is read
* from a transient, since an operating point can leave the latch metastable.
.options num_threads=1
.include spice/cfd_logic.spice
.include bench/supply.spice
* after the supply bench, whose control block runs the transient that the probes' block reads
.include build/bench/currents_channel.spice
.end
