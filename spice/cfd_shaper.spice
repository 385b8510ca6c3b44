.subckt cfd_shaper IN VBL FRAC DEL TEST VDD VSS
xladder IN DEL VSS cfd_ladder
xdivider IN FRAC VBL VSS cfd_divider
xtestsw FRAC DEL VBL TEST VDD VSS cfd_testsw

* ESTIMATED WIRE LOADS
CW_shaper_frac FRAC VSS 40f
CW_shaper_del DEL VSS 40f
.ends cfd_shaper
