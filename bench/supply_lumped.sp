Supply current of the whole channel with the lumped R-C shaper at a steady baseline
* The supply bench of the ladder on the channel level over the lumped shaper
.include bench/flavour.spice
.options num_threads=1
.include spice/cfd_channel_lumped.spice
.include spice/cfd_logic.spice
.include bench/supply.spice
.end
