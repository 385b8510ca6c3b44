v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 25 units on VBG, 213 uA at tt: the constant-gm loop behind VBG sets the pair gm against its own res_high_po, so gm times the loads is a resistor ratio at every corner} -200 -140 0 0 0.3 0.3 {}
T {lvt pair W/L=100/0.35, 35 um2 a side: small, so the stage is fast and its gate stays a small part of the first-stage node} 0 -180 0 0 0.3 0.3 {}
T {3.6 kOhm loads for a gain near 3.5: gain ahead of the d2s is what keeps its delay flat with amplitude; output common mode 0.26 V at ss_cold, 0.38 V at tt and 0.54 V at ff_hot, below the first-stage output there, so the first of these pairs stays in saturation} 0 220 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=VBG}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M0 L=1 W=4 nf=1 mult=25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l1 lab=VBG}
C {lab_pin.sym} -180 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bodies on VDD: the body effect raises VSG, and so VSD, by about 0.12 V, which keeps the output resistance at 1.7 times the load at ff_hot and the gain within 5 % of its tt value at every corner} 0 -140 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 0 0 0 {name=M2 L=0.35 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 170 -30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 170 30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 170 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=4 L=43.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 0 180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 150 0 0 {name=R2 W=4 L=43.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 120 0 0 {name=l16 lab=OUTP}
C {lab_pin.sym} 150 180 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 130 150 0 0 {name=l18 lab=VSS}
