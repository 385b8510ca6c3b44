.subckt cfd_shaper IN VBL FRAC DEL TEST VDD VSS SGND
* The ladder and the divider return to SGND, a pin of their own that carries only their linear
* currents, so that the switching blocks' bounce on VSS stays off DEL (real supply note).
xladder IN DEL SGND cfd_ladder
xdivider IN FRAC VBL SGND cfd_divider
xtestsw FRAC DEL VBL TEST VDD VSS cfd_testsw
.ends cfd_shaper
