v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 130 uA, 13 bias units} -200 -140 0 0 0.3 0.3 {}
T {lvt pair, 40 um2 a side, fast and small: the offset here is divided by the gain ahead} 0 -180 0 0 0.3 0.3 {}
T {lvt nfet mirror for VSD headroom under a 0.25 V input common mode; diode on the INP side so Y rises with INP - INN} 0 220 0 0 0.3 0.3 {}
T {common-source nfet with a 20 uA load from VBP gives the rail-to-rail swing; the inverter restores the sense} 400 220 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=VSS}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=VDDO}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VSSO}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M0 L=1 W=4 nf=1 mult=13 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l1 lab=VBPL}
C {lab_pin.sym} -180 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 0 0 0 {name=M2 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 170 -30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 170 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 170 0 0 0 {name=l12 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M3 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=X}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 150 0 0 {name=M4 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 150 0 0 {name=l17 lab=X}
C {lab_pin.sym} 170 120 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 170 180 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 170 150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5 L=1 W=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 lab=VBPL}
C {lab_pin.sym} 420 -130 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=Z}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=M6 L=0.15 W=3.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 420 120 0 0 {name=l26 lab=Z}
C {lab_pin.sym} 420 180 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=Z}
C {lab_pin.sym} 620 -130 0 0 {name=l30 lab=VDDO}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=VDDO}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l33 lab=Z}
C {lab_pin.sym} 620 120 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 620 180 0 0 {name=l35 lab=VSSO}
C {lab_pin.sym} 620 150 0 0 {name=l36 lab=VSS}
T {VBP reaches this stage through 10 kOhm and 0.85 pF, so the full-swing kick of Z and the tail node stays off the shared bias line} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -400 -350 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -380 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} -400 -320 0 0 {name=l41 lab=VBPL}
C {lab_pin.sym} -420 -350 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 -350 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -350 0 0 {name=l43 lab=VBPL}
C {lab_pin.sym} -230 -380 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -230 -320 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -230 -350 0 0 {name=l46 lab=VDD}
T {the output inverter runs on its own pair (VDDO, VSSO, the switching supplies) so that the rail-to-rail edges of OUT return there; Z is a logic swing and no bias crosses; XM8 keeps its body on VSS, the substrate} 400 320 0 0 0.3 0.3 {}
