* The level keeps the ladder's name, so that the channel level and the benches take either
* shaper: a deck includes this file or spice/cfd_shaper.spice, never both.
.subckt cfd_shaper IN VBL FRAC DEL TEST VDD VSS SGND
xlumped IN DEL SGND cfd_lumped
xdivider IN FRAC VBL SGND cfd_divider
xtestsw FRAC DEL VBL TEST VDD VSS cfd_testsw
.ends cfd_shaper
