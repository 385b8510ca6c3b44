v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -660 0 0 {name=p1 lab=INP}
C {ipin.sym} -900 -620 0 0 {name=p2 lab=INN}
C {opin.sym} -900 -580 0 0 {name=p3 lab=OUTP}
C {opin.sym} -900 -540 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -900 -500 0 0 {name=p5 lab=VBP}
C {iopin.sym} -900 -460 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -420 0 0 {name=p7 lab=VSS}
T {arming gain stage: lvt pair with resistor loads and cross-coupled neutralization} -900 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MT L=1 W=4 nf=1 mult=25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -580 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=VDD}
T {300 um2 a side in 24 fingers, so that this stage adds under 0.1 mV at the arming input} 0 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MA L=0.5 W=600 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 -450 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 20 -480 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB L=0.5 W=600 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 20 -330 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=TAIL}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=RP W=4 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 0 -30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -60 0 0 {name=RN W=4 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -90 0 0 {name=l16 lab=OUTN}
C {lab_pin.sym} 160 -30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 140 -60 0 0 {name=l18 lab=VSS}
T {0.11 pF from each input to the output that moves with it, far above the pair's own 12 fF gate-drain overlap,} 400 -185 0 0 0.25 0.25 {}
T {is positive feedback that speeds the preamplifier's output node. At 0.22 pF the two stages rang at 72 MHz after} 400 -160 0 0 0.25 0.25 {}
T {a large pulse and re-armed the latch about 10 ns after ARM fell at ss_cold (re-arm and ringing notes)} 400 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=CNP model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 400 -30 0 0 {name=l20 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -60 0 0 {name=CNN model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -90 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 560 -30 0 0 {name=l22 lab=OUTN}
