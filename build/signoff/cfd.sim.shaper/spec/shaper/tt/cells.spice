* The cells of bench shaper
* cfd_divider
.subckt cfd_divider IN FRAC VBL VSS
XR1 A1 IN VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=1 m=1
XR2 A2 A1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=1 m=1
XR3 FRAC A2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=1 m=1
XR4 FRAC VBL VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=1 m=1
XC1 FRAC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.ends cfd_divider
