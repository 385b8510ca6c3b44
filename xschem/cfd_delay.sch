v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed delay after the ZCC: one R-C of the ladder's own res_high_po and MIM, so it tracks the crossing over corners} 0 -700 0 0 0.3 0.3 {}
T {only the rising edge is delayed: MB recharges N2 at once when A falls, so every crossing starts from a full R-C} 0 -670 0 0 0.3 0.3 {}
T {R of about 17 kOhm into 0.72 pF, sized for the arming lead at 5 mV with the threshold three sigma high at ff_hot: 7.5 ns there and 12.8 ns at ss_cold, where the latch's arming hold keeps ARM_D high past ZCD} 0 -640 0 0 0.3 0.3 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=A}
C {opin.sym} -600 -420 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 120 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {strong first stage so R dominates} 30 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
T {W=1 L=50} 230 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=N2}
C {lab_pin.sym} 300 180 0 0 {name=l13 lab=VDD}
T {19 x 19 MIM, 0.72 pF, bottom plate on VDD: MB then shorts it, so the ramp starts from no charge whatever VDD is when A rises, and the refill stays off the bonds} 330 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MB L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l16 lab=N2}
C {lab_pin.sym} 320 -200 0 0 {name=l17 lab=VDD}
T {bypass, on while A is low; W=10 refills the 0.72 pF within 1 ns at ss_cold, so a short low lobe still starts the next edge from a full R-C} 330 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=N3}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=N3}
C {lab_pin.sym} 420 180 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=N3}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=N4}
C {lab_pin.sym} 620 0 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=N3}
C {lab_pin.sym} 620 120 0 0 {name=l31 lab=N4}
C {lab_pin.sym} 620 180 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=N4}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l36 lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=N4}
C {lab_pin.sym} 820 120 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 820 180 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l41 lab=VSS}
T {last stage drives the latch} 830 0 0 0 0.25 0.25 {}
