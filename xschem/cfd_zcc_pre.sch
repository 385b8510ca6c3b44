v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 1.4 mA, 126 bias units: the gm of the L=0.5 pair back at L=0.7, so the DAC step stays 0.125 mV} -200 -140 0 0 0.3 0.3 {}
T {lvt pair, 924 um2 a side in two common-centroid halves, W/L=1320/0.7 for gm near 8.7 mS in weak inversion. L=0.7 gives 1.6 to 1.8 times the output resistance of L=0.5, which kept only 2.6 times the loads at ff_hot and lost 6 % of gain there} 0 -180 0 0 0.3 0.3 {}
T {bodies on the tail node, the pair's own n-well} 0 -150 0 0 0.3 0.3 {}
T {loads 2 x 334 Ohm, 263 um2 each: four times the first cut, so their mismatch drifts little with I/gm. The drop stays 0.45 V at tt with the larger tail, which the next stage's pair needs at ff_hot and leaves 0.43 V across this pair there; TRP and TRN are the midpoints} 0 220 0 0 0.3 0.3 {}
T {20 fF from each output to VSS and 32 fF across, pole near 400 MHz with the drawn L=0.7 pair: a 150 MHz pole lost more slope at 5 mV than it saved in noise} 700 220 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -260 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=TRP}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=TRN}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M0 L=1 W=4 nf=1 mult=126 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -180 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=0.7 W=660 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 0 0 0 {name=M2A L=0.7 W=660 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 170 -30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 170 30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 170 0 0 0 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2B L=0.7 W=660 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=M1B L=0.7 W=660 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 470 -30 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 470 30 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 470 0 0 0 {name=l20 lab=TAIL}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1A W=17.2 L=15.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 0 180 0 0 {name=l22 lab=TRN}
C {lab_pin.sym} -20 150 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=R1B W=17.2 L=15.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 120 0 0 {name=l24 lab=TRN}
C {lab_pin.sym} 100 180 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 80 150 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R2A W=17.2 L=15.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 120 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 300 180 0 0 {name=l28 lab=TRP}
C {lab_pin.sym} 280 150 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=R2B W=17.2 L=15.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 0 {name=l30 lab=TRP}
C {lab_pin.sym} 400 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 700 30 0 0 {name=l34 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 800 30 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=VSS}
