v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gates short FRAC and DEL to the baseline while TEST is high} 0 -220 0 0 0.3 0.3 {}
T {L=0.5 keeps the open leakage under 1 nA at 85 C; at 0.6 V the nfet does most of the work} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=FRAC}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=DEL}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VBL}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=TEST}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -50 0 0 {name=l1 lab=TEST}
C {lab_pin.sym} -180 -80 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -20 0 0 {name=l3 lab=TESTB}
C {lab_pin.sym} -180 -50 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} -180 70 0 0 {name=l6 lab=TESTB}
C {lab_pin.sym} -180 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=TEST}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=FRAC}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VBL}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=TESTB}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=FRAC}
C {lab_pin.sym} 20 -20 0 0 {name=l15 lab=VBL}
C {lab_pin.sym} 20 -50 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=TEST}
C {lab_pin.sym} 220 70 0 0 {name=l18 lab=DEL}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=VBL}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l21 lab=TESTB}
C {lab_pin.sym} 220 -80 0 0 {name=l22 lab=DEL}
C {lab_pin.sym} 220 -20 0 0 {name=l23 lab=VBL}
C {lab_pin.sym} 220 -50 0 0 {name=l24 lab=VDD}
