.subckt cfd_shaper IN VBL FRAC DEL TEST VDD VSS
xladder IN DEL VSS cfd_ladder
xdivider IN FRAC VBL VSS cfd_divider
xtestsw FRAC DEL VBL TEST VDD VSS cfd_testsw
.ends cfd_shaper
