v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eight R-C sections, about 0.28 kOhm and 12 pF in all, tuned to cross near 3.2 ns with the ZCC load} 0 -300 0 0 0.3 0.3 {}
T {W=36 keeps each head near 10 Ohm against a 26 Ohm body; a third of the R and three times the C keep the delay and cut the noise at DEL} 0 -260 0 0 0.3 0.3 {}
T {27.7 x 27.7 MIM, 1.5 pF a section, about ten times the ZCC gate load over the line} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l4 lab=N1}
C {lab_pin.sym} 0 180 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C2 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 200 180 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=N2}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=N3}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C3 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l14 lab=N3}
C {lab_pin.sym} 400 180 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=N3}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=N4}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C4 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l19 lab=N4}
C {lab_pin.sym} 600 180 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=N4}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=N5}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=C5 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l24 lab=N5}
C {lab_pin.sym} 800 180 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l26 lab=N5}
C {lab_pin.sym} 1000 30 0 0 {name=l27 lab=N6}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=C6 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l29 lab=N6}
C {lab_pin.sym} 1000 180 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=N6}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=N7}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=C7 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l34 lab=N7}
C {lab_pin.sym} 1200 180 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=36 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l36 lab=N7}
C {lab_pin.sym} 1400 30 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=C8 model=cap_mim_m3_1 W=27.7 L=27.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1400 180 0 0 {name=l40 lab=VSS}
