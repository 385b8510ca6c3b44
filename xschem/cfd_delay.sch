v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed delay after the ZCC: one R-C of the ladder's own res_high_po and MIM, so it tracks the crossing over corners} 0 -700 0 0 0.3 0.3 {}
T {only the rising edge is delayed: MB recharges N2 at once when A falls, so every crossing starts from a full R-C} 0 -670 0 0 0.3 0.3 {}
T {N2 is compared with NR, a tap at 0.4 of the supply that follows VDD through CR within a few ns, as N2 does through C1, so a dip of the supply moves neither against the other (delay window note)} 0 -640 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
T {W=1 L=40} 230 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=N2}
C {lab_pin.sym} 300 180 0 0 {name=l13 lab=VDD}
T {18 x 18 MIM, 0.65 pF, bottom plate on VDD: MB then shorts it, so the ramp starts from no charge whatever VDD is when A rises, and the refill stays off the bonds} 330 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MB L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l16 lab=N2}
C {lab_pin.sym} 320 -200 0 0 {name=l17 lab=VDD}
T {bypass, on while A is low; W=10 refills the 0.65 pF within 1 ns at ss_cold, so a short low lobe still starts the next edge from a full R-C} 330 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=NO}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=N4}
C {lab_pin.sym} 620 0 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=NO}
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
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RA W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1000 -170 0 0 {name=l43 lab=NR}
C {lab_pin.sym} 980 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RB W=0.35 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l45 lab=NR}
C {lab_pin.sym} 1000 30 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=VSS}
T {RA and RB of one res_high_po width, 50 and 33.5 um, so NR sits at 0.4 of the supply at every corner} 1030 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=CR model=cap_mim_m3_1 W=14.6 L=11.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 120 0 0 {name=l48 lab=NR}
C {lab_pin.sym} 1100 180 0 0 {name=l49 lab=VDD}
T {14.6 x 11.6 MIM to VDD: NR follows VDD at once and relaxes to its share of the supply in a few ns, which takes back the charge that a dip keeps from the R-C} 1130 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MT L=1 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l50 lab=NR}
C {lab_pin.sym} 1320 -230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l52 lab=NT}
C {lab_pin.sym} 1320 -200 0 0 {name=l53 lab=VDD}
T {tail from VDD with its gate on NR, so its current holds while both rails move} 1330 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPA L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=N2}
C {lab_pin.sym} 1320 -30 0 0 {name=l55 lab=NT}
C {lab_pin.sym} 1320 30 0 0 {name=l56 lab=NO}
C {lab_pin.sym} 1320 0 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPB L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=NR}
C {lab_pin.sym} 1520 -30 0 0 {name=l59 lab=NT}
C {lab_pin.sym} 1520 30 0 0 {name=l60 lab=ND}
C {lab_pin.sym} 1520 0 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l62 lab=ND}
C {lab_pin.sym} 1320 120 0 0 {name=l63 lab=NO}
C {lab_pin.sym} 1320 180 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1320 150 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l66 lab=ND}
C {lab_pin.sym} 1520 120 0 0 {name=l67 lab=ND}
C {lab_pin.sym} 1520 180 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1520 150 0 0 {name=l69 lab=VSS}
