.subckt cfd_zcc INP INN ZC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VBP VBQ VBG VBT VDD VSS VDDD VSSD
xpre INP INN o1p o1n trp trn VBQ VDD VSS cfd_zcc_pre
xdac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ trp trn VBP VDD VSS cfd_trimdac
xg1 o1p o1n o2p o2n VBG VDD VSS cfd_gain
xg2 o2p o2n o3p o3n VBG VDD VSS cfd_gain
xg3 o3p o3n o4p o4n VBG VDD VSS cfd_gain
xg4 o4p o4n o5p o5n VBG VDD VSS cfd_gain
* A fifth stage divides the systematic offset of the d2s by its gain, which keeps the
* stages ahead of it centred at balance and flattens the delay over amplitude at ff_hot.
xg5 o5p o5n o6p o6n VBG VDD VSS cfd_gain
* The output inverter alone runs on the switching pair, so ZC's edges return through VDDD and VSSD.
xd2s o6p o6n ZC VBT VDD VSS VDDD VSSD cfd_d2s

* ESTIMATED WIRE LOADS
* Wires between the stages, until the core's macro draws them. The stages' own output nodes,
* ZC among them, come from their extraction.
CW_zcc_o2p o2p VSS 15f
CW_zcc_o2n o2n VSS 15f
CW_zcc_o3p o3p VSS 15f
CW_zcc_o3n o3n VSS 15f
CW_zcc_o4p o4p VSS 15f
CW_zcc_o4n o4n VSS 15f
CW_zcc_o5p o5p VSS 15f
CW_zcc_o5n o5n VSS 15f
CW_zcc_o6p o6p VSS 15f
CW_zcc_o6n o6n VSS 15f
.ends cfd_zcc
