v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eight units, each an nfet's gate capacitance behind its own res_high_po, so that the capacitor is damped against the supply bonds; the gates are joined, so the equal units merge into one device in simulation} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 0 -70 0 0 {name=l3 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R2 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=G}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R3 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 400 -70 0 0 {name=l17 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=G}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=R4 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 600 -70 0 0 {name=l24 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=G}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=R5 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 800 -70 0 0 {name=l31 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=G}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R6 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1000 -70 0 0 {name=l38 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=G}
C {lab_pin.sym} 1020 -30 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=R7 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1200 -70 0 0 {name=l45 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=G}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=R8 W=10 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1400 -70 0 0 {name=l52 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l53 lab=G}
C {lab_pin.sym} 1420 -30 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=VSS}
