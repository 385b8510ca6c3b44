* The channel level over the lumped R-C shaper
.include spice/cfd_shaper_lumped.spice
.include spice/cfd_channel.spice
