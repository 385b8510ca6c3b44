v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arming preamplifier: ARM side rises when IN falls below VBL by the built-in threshold} 0 -700 0 0 0.3 0.3 {}
T {lvt pair in weak inversion, 24 and 25 fingers of 80 um2: the 25:24 width ratio puts the balance at n kT/q ln(25/24), near 2.3 mV at 27 C} 0 -670 0 0 0.3 0.3 {}
T {tail 500 uA, 50 bias units; loads 1.2 kOhm, 230 um2 each, gain near 8.5} 0 -640 0 0 0.3 0.3 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -420 0 0 {name=p2 lab=VBL}
C {opin.sym} -600 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=HYS}
C {ipin.sym} -600 -260 0 0 {name=p6 lab=VBP}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M0 L=1 W=4 nf=1 mult=50 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -180 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=160 nf=4 mult=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=TAIL}
T {24 fingers on IN} 30 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=160 nf=4 mult=25 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=VBL}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=TAIL}
T {25 fingers on VBL} 230 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=8 L=28.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R2 W=8 L=28.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l16 lab=OUTN}
C {lab_pin.sym} 200 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 520 -230 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l21 lab=HD}
C {lab_pin.sym} 520 -200 0 0 {name=l22 lab=VDD}
T {0.6 uA moved from OUTN to OUTP while HYS is high: about 0.5 mV of hysteresis} 530 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l23 lab=HYS}
C {lab_pin.sym} 520 -30 0 0 {name=l24 lab=HD}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 520 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l27 lab=HYSB}
C {lab_pin.sym} 670 -30 0 0 {name=l28 lab=HD}
C {lab_pin.sym} 670 30 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 670 0 0 0 {name=l30 lab=VSS}
T {parked on OUTN, not VSS, so HD stays at the output level and its charge does not kick OUTP when HYS switches} 680 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l31 lab=HYS}
C {lab_pin.sym} 820 -230 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l33 lab=HYSB}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=HYS}
C {lab_pin.sym} 820 -30 0 0 {name=l36 lab=HYSB}
C {lab_pin.sym} 820 30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l38 lab=VSS}
