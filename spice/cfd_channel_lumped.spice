* The channel level over the core with the lumped R-C shaper
.include build/core/cfd_core_lumped.leaves.spice
.include spice/cfd_channel.spice
