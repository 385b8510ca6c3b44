v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set only when ARMS, ARM_D, ZC and ZCD are all high; reset while ARMS is low or TEST is high, and reset wins} 0 -700 0 0 0.3 0.3 {}
T {NAND latch: Q = NAND(SETB, QB), QB = NAND(RSTB, Q); SETB carries ARMS and TESTB too, so set and reset never meet} 0 -670 0 0 0.3 0.3 {}
T {all static CMOS, no current at rest} 0 -640 0 0 0.3 0.3 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=ARM}
C {ipin.sym} -600 -420 0 0 {name=p2 lab=ZC}
C {ipin.sym} -600 -380 0 0 {name=p3 lab=ZCD}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=TEST}
C {opin.sym} -600 -300 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=TEST}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TESTB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNT L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 20 120 0 0 {name=l6 lab=TESTB}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=ARMS}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=AD1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MND1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l13 lab=ARMS}
C {lab_pin.sym} 220 120 0 0 {name=l14 lab=AD1}
C {lab_pin.sym} 220 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RD W=1 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l17 lab=AD1}
C {lab_pin.sym} 300 330 0 0 {name=l18 lab=AD2}
C {lab_pin.sym} 280 300 0 0 {name=l19 lab=VSS}
T {ARM_D about 0.3 ns behind ARM, so the negative lobe pulls ZC low first at large pulses} 330 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 420 0 0 {name=l20 lab=AD2}
C {lab_pin.sym} 400 480 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=AD2}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l24 lab=AD3}
C {lab_pin.sym} 520 0 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MND2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l26 lab=AD2}
C {lab_pin.sym} 520 120 0 0 {name=l27 lab=AD3}
C {lab_pin.sym} 520 180 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 520 150 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=AD3}
C {lab_pin.sym} 720 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l32 lab=AD4}
C {lab_pin.sym} 720 0 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MND3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l34 lab=AD3}
C {lab_pin.sym} 720 120 0 0 {name=l35 lab=AD4}
C {lab_pin.sym} 720 180 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 720 150 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=AD4}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l40 lab=ARMD}
C {lab_pin.sym} 820 0 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MND4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l42 lab=AD4}
C {lab_pin.sym} 820 120 0 0 {name=l43 lab=ARMD}
C {lab_pin.sym} 820 180 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPS0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=ARMD}
C {lab_pin.sym} 1020 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l48 lab=SETB}
C {lab_pin.sym} 1020 0 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=ZC}
C {lab_pin.sym} 1120 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l52 lab=SETB}
C {lab_pin.sym} 1120 0 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=ZCD}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l56 lab=SETB}
C {lab_pin.sym} 1220 0 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPS3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=ARMS}
C {lab_pin.sym} 1320 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l60 lab=SETB}
C {lab_pin.sym} 1320 0 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPS4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=TESTB}
C {lab_pin.sym} 1420 -30 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l64 lab=SETB}
C {lab_pin.sym} 1420 0 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNS0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l66 lab=ARMD}
C {lab_pin.sym} 1020 120 0 0 {name=l67 lab=SETB}
C {lab_pin.sym} 1020 180 0 0 {name=l68 lab=S1}
C {lab_pin.sym} 1020 150 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MNS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l70 lab=ZC}
C {lab_pin.sym} 1120 220 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 1120 280 0 0 {name=l72 lab=S2}
C {lab_pin.sym} 1120 250 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l74 lab=ZCD}
C {lab_pin.sym} 1220 320 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 1220 380 0 0 {name=l76 lab=S3}
C {lab_pin.sym} 1220 350 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MNS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l78 lab=ARMS}
C {lab_pin.sym} 1320 420 0 0 {name=l79 lab=S3}
C {lab_pin.sym} 1320 480 0 0 {name=l80 lab=S4}
C {lab_pin.sym} 1320 450 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MNS4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l82 lab=TESTB}
C {lab_pin.sym} 1420 520 0 0 {name=l83 lab=S4}
C {lab_pin.sym} 1420 580 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1420 550 0 0 {name=l85 lab=VSS}
T {five-high nfet stack sized W=2 to keep the set edge fast} 1000 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPR0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l86 lab=ARMS}
C {lab_pin.sym} 1620 -30 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l88 lab=RST}
C {lab_pin.sym} 1620 0 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l90 lab=TESTB}
C {lab_pin.sym} 1720 -30 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=l92 lab=RST}
C {lab_pin.sym} 1720 0 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNR0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l94 lab=ARMS}
C {lab_pin.sym} 1620 120 0 0 {name=l95 lab=RST}
C {lab_pin.sym} 1620 180 0 0 {name=l96 lab=R1}
C {lab_pin.sym} 1620 150 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 250 0 0 {name=l98 lab=TESTB}
C {lab_pin.sym} 1720 220 0 0 {name=l99 lab=R1}
C {lab_pin.sym} 1720 280 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1720 250 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l102 lab=RST}
C {lab_pin.sym} 1820 -30 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l104 lab=RSTB}
C {lab_pin.sym} 1820 0 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MNR L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l106 lab=RST}
C {lab_pin.sym} 1820 120 0 0 {name=l107 lab=RSTB}
C {lab_pin.sym} 1820 180 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPQ0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l110 lab=SETB}
C {lab_pin.sym} 2020 -30 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l112 lab=Q}
C {lab_pin.sym} 2020 0 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPQ1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 2120 -30 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l116 lab=Q}
C {lab_pin.sym} 2120 0 0 0 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MNQ0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l118 lab=SETB}
C {lab_pin.sym} 2020 120 0 0 {name=l119 lab=Q}
C {lab_pin.sym} 2020 180 0 0 {name=l120 lab=Q1}
C {lab_pin.sym} 2020 150 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MNQ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l122 lab=QB}
C {lab_pin.sym} 2120 220 0 0 {name=l123 lab=Q1}
C {lab_pin.sym} 2120 280 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 2120 250 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPB0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l126 lab=RSTB}
C {lab_pin.sym} 2220 -30 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=l128 lab=QB}
C {lab_pin.sym} 2220 0 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 2320 -30 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 2320 30 0 0 {name=l132 lab=QB}
C {lab_pin.sym} 2320 0 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MNB0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 150 0 0 {name=l134 lab=RSTB}
C {lab_pin.sym} 2220 120 0 0 {name=l135 lab=QB}
C {lab_pin.sym} 2220 180 0 0 {name=l136 lab=B1}
C {lab_pin.sym} 2220 150 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 250 0 0 {name=l138 lab=Q}
C {lab_pin.sym} 2320 220 0 0 {name=l139 lab=B1}
C {lab_pin.sym} 2320 280 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2320 250 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 2520 -30 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 2520 30 0 0 {name=l144 lab=QN}
C {lab_pin.sym} 2520 0 0 0 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 150 0 0 {name=l146 lab=Q}
C {lab_pin.sym} 2520 120 0 0 {name=l147 lab=QN}
C {lab_pin.sym} 2520 180 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2520 150 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPO2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l150 lab=QN}
C {lab_pin.sym} 2720 -30 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2720 30 0 0 {name=l152 lab=OUT}
C {lab_pin.sym} 2720 0 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 150 0 0 {name=MNO2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 150 0 0 {name=l154 lab=QN}
C {lab_pin.sym} 2720 120 0 0 {name=l155 lab=OUT}
C {lab_pin.sym} 2720 180 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 2720 150 0 0 {name=l157 lab=VSS}
T {W=12/6 drives 0.2 pF in about 150 ps} 2730 -60 0 0 0.25 0.25 {}
T {ARM HOLD: ARMS rises with ARM and falls a hold time after it, so a ZCD that comes after a late, short ARM still sets the latch; the end of the pulse still clears it} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPH1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l201 lab=ARM}
C {lab_pin.sym} 20 670 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l203 lab=HB}
C {lab_pin.sym} 20 700 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MNH1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l205 lab=ARM}
C {lab_pin.sym} 20 820 0 0 {name=l206 lab=HB}
C {lab_pin.sym} 20 880 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 850 0 0 {name=l208 lab=VSS}
T {drives the hold resistor, as in cfd_delay} 180 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPH2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l209 lab=HB}
C {lab_pin.sym} 220 670 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 220 730 0 0 {name=l211 lab=H1}
C {lab_pin.sym} 220 700 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MNH2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l213 lab=HB}
C {lab_pin.sym} 220 820 0 0 {name=l214 lab=H1}
C {lab_pin.sym} 220 880 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 220 850 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RH W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l217 lab=H1}
C {lab_pin.sym} 400 730 0 0 {name=l218 lab=H2}
C {lab_pin.sym} 380 700 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 850 0 0 {name=CH model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 820 0 0 {name=l220 lab=H2}
C {lab_pin.sym} 500 880 0 0 {name=l221 lab=VSS}
T {hold time RH x CH, recharged at once by MBH while ARM is high} 420 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MBH L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l222 lab=HB}
C {lab_pin.sym} 620 470 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l224 lab=H2}
C {lab_pin.sym} 620 500 0 0 {name=l225 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPH3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l226 lab=H2}
C {lab_pin.sym} 720 670 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 720 730 0 0 {name=l228 lab=H3}
C {lab_pin.sym} 720 700 0 0 {name=l229 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MNH3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 850 0 0 {name=l230 lab=H2}
C {lab_pin.sym} 720 820 0 0 {name=l231 lab=H3}
C {lab_pin.sym} 720 880 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 720 850 0 0 {name=l233 lab=VSS}
T {ARMS = NAND(HB, H3) = ARM or H2} 880 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPH4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l234 lab=HB}
C {lab_pin.sym} 920 670 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 920 730 0 0 {name=l236 lab=ARMS}
C {lab_pin.sym} 920 700 0 0 {name=l237 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPH5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l238 lab=H3}
C {lab_pin.sym} 1020 670 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1020 730 0 0 {name=l240 lab=ARMS}
C {lab_pin.sym} 1020 700 0 0 {name=l241 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MNH4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 850 0 0 {name=l242 lab=HB}
C {lab_pin.sym} 920 820 0 0 {name=l243 lab=ARMS}
C {lab_pin.sym} 920 880 0 0 {name=l244 lab=HN}
C {lab_pin.sym} 920 850 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNH5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l246 lab=H3}
C {lab_pin.sym} 920 970 0 0 {name=l247 lab=HN}
C {lab_pin.sym} 920 1030 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l249 lab=VSS}
