* two gain stages in series, the schematic of tests/cases/core_pair/cfd_pair.tcl
.subckt pair_zcc INP INN OUTP OUTN VBG VDD VSS
xg1 INP INN o2p o2n VBG VDD VSS cfd_gain
xg2 o2p o2n OUTP OUTN VBG VDD VSS cfd_gain
.ends pair_zcc
.subckt cfd_pair INP INN OUTP OUTN VBG VDD VSS
xzcc INP INN OUTP OUTN VBG VDD VSS pair_zcc
.ends cfd_pair
