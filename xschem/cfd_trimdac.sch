v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit source W=1.585 L=4 from VBP, 1.09 uA: one code step is 0.125 mV at the ZCC input at tt. W=1 gave 0.82 uA, and the narrow-width effect puts 4/3 of it at W=1.585, not 1.33} 0 -420 0 0 0.3 0.3 {}
T {binary groups drawn with mult, whose mismatch draw scales as 1/sqrt(mult) like 2^k separate units} 0 -390 0 0 0.3 0.3 {}
T {fixed unit on TRN makes code 32 exactly zero} 1300 -360 0 0 0.3 0.3 {}
T {rounding unit: on TRN while RND is high, parked on VSS otherwise so the source never starves} 1500 -330 0 0 0.3 0.3 {}
T {walk-adjustment unit: on TRP while WADJ is high, parked on VSS like the rounding unit. A unit's width at L=9 gives about 0.42 of a unit current, near -0.027 mV (0.21 LSB) at tt, the centre of the extracted channel's walk window (walk window note). A longer device rather than a narrower one, so its area and matching beat a unit's. L is the one size to change with the walk window} 1800 -300 0 0 0.3 0.3 {}
T {nfet steering switches: TRP and TRN sit near 0.2 V, where a pfet switch would not turn on} 0 360 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CODE5}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=CODE4}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CODE3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=CODE1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=CODE0}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=RND}
C {ipin.sym} -400 160 0 0 {name=p13 lab=WADJ}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=TRP}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=TRN}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MU0 L=4 W=1.585 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=D0}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=CODE0}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=TRP}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=CODEB0}
C {lab_pin.sym} 120 -30 0 0 {name=l10 lab=D0}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=TRN}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=CODE0}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l15 lab=CODEB0}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=CODE0}
C {lab_pin.sym} 20 220 0 0 {name=l18 lab=CODEB0}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MU1 L=4 W=1.585 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 220 -230 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l23 lab=D1}
C {lab_pin.sym} 220 -200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=CODE1}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=TRP}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=CODEB1}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=TRN}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l33 lab=CODE1}
C {lab_pin.sym} 220 120 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 220 180 0 0 {name=l35 lab=CODEB1}
C {lab_pin.sym} 220 150 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=CODE1}
C {lab_pin.sym} 220 220 0 0 {name=l38 lab=CODEB1}
C {lab_pin.sym} 220 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MU2 L=4 W=1.585 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 420 -230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 420 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=CODE2}
C {lab_pin.sym} 420 -30 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=TRP}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l49 lab=CODEB2}
C {lab_pin.sym} 520 -30 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 520 30 0 0 {name=l51 lab=TRN}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l53 lab=CODE2}
C {lab_pin.sym} 420 120 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 420 180 0 0 {name=l55 lab=CODEB2}
C {lab_pin.sym} 420 150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l57 lab=CODE2}
C {lab_pin.sym} 420 220 0 0 {name=l58 lab=CODEB2}
C {lab_pin.sym} 420 280 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MU3 L=4 W=1.585 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 620 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l63 lab=D3}
C {lab_pin.sym} 620 -200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l65 lab=CODE3}
C {lab_pin.sym} 620 -30 0 0 {name=l66 lab=D3}
C {lab_pin.sym} 620 30 0 0 {name=l67 lab=TRP}
C {lab_pin.sym} 620 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l69 lab=CODEB3}
C {lab_pin.sym} 720 -30 0 0 {name=l70 lab=D3}
C {lab_pin.sym} 720 30 0 0 {name=l71 lab=TRN}
C {lab_pin.sym} 720 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l73 lab=CODE3}
C {lab_pin.sym} 620 120 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 620 180 0 0 {name=l75 lab=CODEB3}
C {lab_pin.sym} 620 150 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l77 lab=CODE3}
C {lab_pin.sym} 620 220 0 0 {name=l78 lab=CODEB3}
C {lab_pin.sym} 620 280 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MU4 L=4 W=1.585 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 820 -230 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l83 lab=D4}
C {lab_pin.sym} 820 -200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l85 lab=CODE4}
C {lab_pin.sym} 820 -30 0 0 {name=l86 lab=D4}
C {lab_pin.sym} 820 30 0 0 {name=l87 lab=TRP}
C {lab_pin.sym} 820 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l89 lab=CODEB4}
C {lab_pin.sym} 920 -30 0 0 {name=l90 lab=D4}
C {lab_pin.sym} 920 30 0 0 {name=l91 lab=TRN}
C {lab_pin.sym} 920 0 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l93 lab=CODE4}
C {lab_pin.sym} 820 120 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 820 180 0 0 {name=l95 lab=CODEB4}
C {lab_pin.sym} 820 150 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l97 lab=CODE4}
C {lab_pin.sym} 820 220 0 0 {name=l98 lab=CODEB4}
C {lab_pin.sym} 820 280 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MU5 L=4 W=1.585 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l101 lab=VBP}
C {lab_pin.sym} 1020 -230 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1020 -170 0 0 {name=l103 lab=D5}
C {lab_pin.sym} 1020 -200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l105 lab=CODE5}
C {lab_pin.sym} 1020 -30 0 0 {name=l106 lab=D5}
C {lab_pin.sym} 1020 30 0 0 {name=l107 lab=TRP}
C {lab_pin.sym} 1020 0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l109 lab=CODEB5}
C {lab_pin.sym} 1120 -30 0 0 {name=l110 lab=D5}
C {lab_pin.sym} 1120 30 0 0 {name=l111 lab=TRN}
C {lab_pin.sym} 1120 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l113 lab=CODE5}
C {lab_pin.sym} 1020 120 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1020 180 0 0 {name=l115 lab=CODEB5}
C {lab_pin.sym} 1020 150 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l117 lab=CODE5}
C {lab_pin.sym} 1020 220 0 0 {name=l118 lab=CODEB5}
C {lab_pin.sym} 1020 280 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MUF L=4 W=1.585 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l121 lab=VBP}
C {lab_pin.sym} 1320 -230 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l123 lab=TRN}
C {lab_pin.sym} 1320 -200 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MUR L=4 W=1.585 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l125 lab=VBP}
C {lab_pin.sym} 1520 -230 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1520 -170 0 0 {name=l127 lab=DR}
C {lab_pin.sym} 1520 -200 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l129 lab=RND}
C {lab_pin.sym} 1520 -30 0 0 {name=l130 lab=DR}
C {lab_pin.sym} 1520 30 0 0 {name=l131 lab=TRN}
C {lab_pin.sym} 1520 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l133 lab=RNDB}
C {lab_pin.sym} 1620 -30 0 0 {name=l134 lab=DR}
C {lab_pin.sym} 1620 30 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MIPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l137 lab=RND}
C {lab_pin.sym} 1520 120 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1520 180 0 0 {name=l139 lab=RNDB}
C {lab_pin.sym} 1520 150 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MINR L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l141 lab=RND}
C {lab_pin.sym} 1520 220 0 0 {name=l142 lab=RNDB}
C {lab_pin.sym} 1520 280 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 250 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MUW L=8.0 W=1.585 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l145 lab=VBP}
C {lab_pin.sym} 1820 -230 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1820 -170 0 0 {name=l147 lab=DW}
C {lab_pin.sym} 1820 -200 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MWN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l149 lab=WADJ}
C {lab_pin.sym} 1820 -30 0 0 {name=l150 lab=DW}
C {lab_pin.sym} 1820 30 0 0 {name=l151 lab=TRP}
C {lab_pin.sym} 1820 0 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MWD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l153 lab=WADJB}
C {lab_pin.sym} 1920 -30 0 0 {name=l154 lab=DW}
C {lab_pin.sym} 1920 30 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1920 0 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MIPW L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l157 lab=WADJ}
C {lab_pin.sym} 1820 120 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1820 180 0 0 {name=l159 lab=WADJB}
C {lab_pin.sym} 1820 150 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MINW L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l161 lab=WADJ}
C {lab_pin.sym} 1820 220 0 0 {name=l162 lab=WADJB}
C {lab_pin.sym} 1820 280 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 250 0 0 {name=l164 lab=VSS}
