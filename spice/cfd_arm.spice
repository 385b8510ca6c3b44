.subckt cfd_arm IN VBL ARM VBP VBQ VBT VDD VSS VDDD VSSD SGND
* The arming pair returns to the shaper's ground, or VSS's bounce reaches IN and VBL through its
* gates (real supply note).
xpre IN VBL a1p a1n ARM VBP VBQ VDD SGND cfd_arm_pre
xg1 a1p a1n a2p a2n VBT VDD VSS cfd_arm_gain
xg2 a2p a2n a3p a3n VBT VDD VSS cfd_arm_gain
xd2s a3p a3n ARM VBT VDD VSS VDDD VSSD cfd_arm_d2s

* ESTIMATED WIRE LOADS
* Wires between the stages, until the core's macro draws them. The stages' own output nodes,
* ARM among them, come from their extraction.
CW_arm_a1p a1p VSS 30f
CW_arm_a1n a1n VSS 30f
CW_arm_a2p a2p VSS 15f
CW_arm_a2n a2n VSS 15f
CW_arm_a3p a3p VSS 15f
CW_arm_a3n a3n VSS 15f
.ends cfd_arm
