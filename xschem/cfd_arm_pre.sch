v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -660 0 0 {name=p1 lab=IN}
C {ipin.sym} -900 -620 0 0 {name=p2 lab=VBL}
C {opin.sym} -900 -580 0 0 {name=p3 lab=OUTP}
C {opin.sym} -900 -540 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -900 -500 0 0 {name=p5 lab=HYS}
C {ipin.sym} -900 -460 0 0 {name=p6 lab=VBP}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=VBQ}
C {iopin.sym} -900 -380 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -340 0 0 {name=p9 lab=VSS}
T {arming preamplifier: OUTP rises above OUTN when IN falls below VBL by the designed offset} -900 -820 0 0 0.3 0.3 {}
T {tail, 48 VBQ units: the pair current follows the constant-gm reference, so its gm holds over temperature} -600 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MT L=1 W=4 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l1 lab=VBQ}
C {lab_pin.sym} -580 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=VDD}
T {input pair, 48 units a side as separate instances so that each draws its own mismatch;} 0 -620 0 0 0.25 0.25 {}
T {48 x 100/1.5 um = 7200 um2 a side for about 0.18 mV of offset sigma at the pins} 0 -595 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MA1 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 -450 0 0 {name=l7 lab=DP}
C {lab_pin.sym} 20 -480 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MB1 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=VBL}
C {lab_pin.sym} 20 90 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -480 0 0 {name=MA2 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -480 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 180 -510 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 180 -450 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 180 -480 0 0 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 120 0 0 {name=MB2 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l17 lab=VBL}
C {lab_pin.sym} 180 90 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 180 150 0 0 {name=l19 lab=DN}
C {lab_pin.sym} 180 120 0 0 {name=l20 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -480 0 0 {name=MA3 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -480 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 340 -510 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 340 -450 0 0 {name=l23 lab=DP}
C {lab_pin.sym} 340 -480 0 0 {name=l24 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 120 0 0 {name=MB3 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l25 lab=VBL}
C {lab_pin.sym} 340 90 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 340 150 0 0 {name=l27 lab=DN}
C {lab_pin.sym} 340 120 0 0 {name=l28 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -480 0 0 {name=MA4 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -480 0 0 {name=l29 lab=IN}
C {lab_pin.sym} 500 -510 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 500 -450 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 500 -480 0 0 {name=l32 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 120 0 0 {name=MB4 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 120 0 0 {name=l33 lab=VBL}
C {lab_pin.sym} 500 90 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} 500 150 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 500 120 0 0 {name=l36 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -480 0 0 {name=MA5 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l37 lab=IN}
C {lab_pin.sym} 660 -510 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 660 -450 0 0 {name=l39 lab=DP}
C {lab_pin.sym} 660 -480 0 0 {name=l40 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 120 0 0 {name=MB5 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l41 lab=VBL}
C {lab_pin.sym} 660 90 0 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 660 150 0 0 {name=l43 lab=DN}
C {lab_pin.sym} 660 120 0 0 {name=l44 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=MA6 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l45 lab=IN}
C {lab_pin.sym} 820 -510 0 0 {name=l46 lab=TAIL}
C {lab_pin.sym} 820 -450 0 0 {name=l47 lab=DP}
C {lab_pin.sym} 820 -480 0 0 {name=l48 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MB6 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l49 lab=VBL}
C {lab_pin.sym} 820 90 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} 820 150 0 0 {name=l51 lab=DN}
C {lab_pin.sym} 820 120 0 0 {name=l52 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -480 0 0 {name=MA7 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -480 0 0 {name=l53 lab=IN}
C {lab_pin.sym} 980 -510 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 980 -450 0 0 {name=l55 lab=DP}
C {lab_pin.sym} 980 -480 0 0 {name=l56 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 120 0 0 {name=MB7 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l57 lab=VBL}
C {lab_pin.sym} 980 90 0 0 {name=l58 lab=TAIL}
C {lab_pin.sym} 980 150 0 0 {name=l59 lab=DN}
C {lab_pin.sym} 980 120 0 0 {name=l60 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -480 0 0 {name=MA8 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 0 {name=l61 lab=IN}
C {lab_pin.sym} 1140 -510 0 0 {name=l62 lab=TAIL}
C {lab_pin.sym} 1140 -450 0 0 {name=l63 lab=DP}
C {lab_pin.sym} 1140 -480 0 0 {name=l64 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 120 0 0 {name=MB8 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 120 0 0 {name=l65 lab=VBL}
C {lab_pin.sym} 1140 90 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 1140 150 0 0 {name=l67 lab=DN}
C {lab_pin.sym} 1140 120 0 0 {name=l68 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -480 0 0 {name=MA9 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -480 0 0 {name=l69 lab=IN}
C {lab_pin.sym} 1300 -510 0 0 {name=l70 lab=TAIL}
C {lab_pin.sym} 1300 -450 0 0 {name=l71 lab=DP}
C {lab_pin.sym} 1300 -480 0 0 {name=l72 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 120 0 0 {name=MB9 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 120 0 0 {name=l73 lab=VBL}
C {lab_pin.sym} 1300 90 0 0 {name=l74 lab=TAIL}
C {lab_pin.sym} 1300 150 0 0 {name=l75 lab=DN}
C {lab_pin.sym} 1300 120 0 0 {name=l76 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -480 0 0 {name=MA10 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l77 lab=IN}
C {lab_pin.sym} 1460 -510 0 0 {name=l78 lab=TAIL}
C {lab_pin.sym} 1460 -450 0 0 {name=l79 lab=DP}
C {lab_pin.sym} 1460 -480 0 0 {name=l80 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 120 0 0 {name=MB10 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l81 lab=VBL}
C {lab_pin.sym} 1460 90 0 0 {name=l82 lab=TAIL}
C {lab_pin.sym} 1460 150 0 0 {name=l83 lab=DN}
C {lab_pin.sym} 1460 120 0 0 {name=l84 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -480 0 0 {name=MA11 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=l85 lab=IN}
C {lab_pin.sym} 1620 -510 0 0 {name=l86 lab=TAIL}
C {lab_pin.sym} 1620 -450 0 0 {name=l87 lab=DP}
C {lab_pin.sym} 1620 -480 0 0 {name=l88 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=MB11 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l89 lab=VBL}
C {lab_pin.sym} 1620 90 0 0 {name=l90 lab=TAIL}
C {lab_pin.sym} 1620 150 0 0 {name=l91 lab=DN}
C {lab_pin.sym} 1620 120 0 0 {name=l92 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -480 0 0 {name=MA12 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -480 0 0 {name=l93 lab=IN}
C {lab_pin.sym} 1780 -510 0 0 {name=l94 lab=TAIL}
C {lab_pin.sym} 1780 -450 0 0 {name=l95 lab=DP}
C {lab_pin.sym} 1780 -480 0 0 {name=l96 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 120 0 0 {name=MB12 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 120 0 0 {name=l97 lab=VBL}
C {lab_pin.sym} 1780 90 0 0 {name=l98 lab=TAIL}
C {lab_pin.sym} 1780 150 0 0 {name=l99 lab=DN}
C {lab_pin.sym} 1780 120 0 0 {name=l100 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MA13 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l101 lab=IN}
C {lab_pin.sym} 20 -390 0 0 {name=l102 lab=TAIL}
C {lab_pin.sym} 20 -330 0 0 {name=l103 lab=DP}
C {lab_pin.sym} 20 -360 0 0 {name=l104 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MB13 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l105 lab=VBL}
C {lab_pin.sym} 20 210 0 0 {name=l106 lab=TAIL}
C {lab_pin.sym} 20 270 0 0 {name=l107 lab=DN}
C {lab_pin.sym} 20 240 0 0 {name=l108 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -360 0 0 {name=MA14 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l109 lab=IN}
C {lab_pin.sym} 180 -390 0 0 {name=l110 lab=TAIL}
C {lab_pin.sym} 180 -330 0 0 {name=l111 lab=DP}
C {lab_pin.sym} 180 -360 0 0 {name=l112 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 240 0 0 {name=MB14 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 240 0 0 {name=l113 lab=VBL}
C {lab_pin.sym} 180 210 0 0 {name=l114 lab=TAIL}
C {lab_pin.sym} 180 270 0 0 {name=l115 lab=DN}
C {lab_pin.sym} 180 240 0 0 {name=l116 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -360 0 0 {name=MA15 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -360 0 0 {name=l117 lab=IN}
C {lab_pin.sym} 340 -390 0 0 {name=l118 lab=TAIL}
C {lab_pin.sym} 340 -330 0 0 {name=l119 lab=DP}
C {lab_pin.sym} 340 -360 0 0 {name=l120 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 240 0 0 {name=MB15 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 240 0 0 {name=l121 lab=VBL}
C {lab_pin.sym} 340 210 0 0 {name=l122 lab=TAIL}
C {lab_pin.sym} 340 270 0 0 {name=l123 lab=DN}
C {lab_pin.sym} 340 240 0 0 {name=l124 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -360 0 0 {name=MA16 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -360 0 0 {name=l125 lab=IN}
C {lab_pin.sym} 500 -390 0 0 {name=l126 lab=TAIL}
C {lab_pin.sym} 500 -330 0 0 {name=l127 lab=DP}
C {lab_pin.sym} 500 -360 0 0 {name=l128 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 240 0 0 {name=MB16 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 240 0 0 {name=l129 lab=VBL}
C {lab_pin.sym} 500 210 0 0 {name=l130 lab=TAIL}
C {lab_pin.sym} 500 270 0 0 {name=l131 lab=DN}
C {lab_pin.sym} 500 240 0 0 {name=l132 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -360 0 0 {name=MA17 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -360 0 0 {name=l133 lab=IN}
C {lab_pin.sym} 660 -390 0 0 {name=l134 lab=TAIL}
C {lab_pin.sym} 660 -330 0 0 {name=l135 lab=DP}
C {lab_pin.sym} 660 -360 0 0 {name=l136 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=MB17 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 240 0 0 {name=l137 lab=VBL}
C {lab_pin.sym} 660 210 0 0 {name=l138 lab=TAIL}
C {lab_pin.sym} 660 270 0 0 {name=l139 lab=DN}
C {lab_pin.sym} 660 240 0 0 {name=l140 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=MA18 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -360 0 0 {name=l141 lab=IN}
C {lab_pin.sym} 820 -390 0 0 {name=l142 lab=TAIL}
C {lab_pin.sym} 820 -330 0 0 {name=l143 lab=DP}
C {lab_pin.sym} 820 -360 0 0 {name=l144 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=MB18 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l145 lab=VBL}
C {lab_pin.sym} 820 210 0 0 {name=l146 lab=TAIL}
C {lab_pin.sym} 820 270 0 0 {name=l147 lab=DN}
C {lab_pin.sym} 820 240 0 0 {name=l148 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -360 0 0 {name=MA19 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -360 0 0 {name=l149 lab=IN}
C {lab_pin.sym} 980 -390 0 0 {name=l150 lab=TAIL}
C {lab_pin.sym} 980 -330 0 0 {name=l151 lab=DP}
C {lab_pin.sym} 980 -360 0 0 {name=l152 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=MB19 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 240 0 0 {name=l153 lab=VBL}
C {lab_pin.sym} 980 210 0 0 {name=l154 lab=TAIL}
C {lab_pin.sym} 980 270 0 0 {name=l155 lab=DN}
C {lab_pin.sym} 980 240 0 0 {name=l156 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -360 0 0 {name=MA20 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -360 0 0 {name=l157 lab=IN}
C {lab_pin.sym} 1140 -390 0 0 {name=l158 lab=TAIL}
C {lab_pin.sym} 1140 -330 0 0 {name=l159 lab=DP}
C {lab_pin.sym} 1140 -360 0 0 {name=l160 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 240 0 0 {name=MB20 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 240 0 0 {name=l161 lab=VBL}
C {lab_pin.sym} 1140 210 0 0 {name=l162 lab=TAIL}
C {lab_pin.sym} 1140 270 0 0 {name=l163 lab=DN}
C {lab_pin.sym} 1140 240 0 0 {name=l164 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -360 0 0 {name=MA21 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -360 0 0 {name=l165 lab=IN}
C {lab_pin.sym} 1300 -390 0 0 {name=l166 lab=TAIL}
C {lab_pin.sym} 1300 -330 0 0 {name=l167 lab=DP}
C {lab_pin.sym} 1300 -360 0 0 {name=l168 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 240 0 0 {name=MB21 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l169 lab=VBL}
C {lab_pin.sym} 1300 210 0 0 {name=l170 lab=TAIL}
C {lab_pin.sym} 1300 270 0 0 {name=l171 lab=DN}
C {lab_pin.sym} 1300 240 0 0 {name=l172 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -360 0 0 {name=MA22 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -360 0 0 {name=l173 lab=IN}
C {lab_pin.sym} 1460 -390 0 0 {name=l174 lab=TAIL}
C {lab_pin.sym} 1460 -330 0 0 {name=l175 lab=DP}
C {lab_pin.sym} 1460 -360 0 0 {name=l176 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 240 0 0 {name=MB22 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 240 0 0 {name=l177 lab=VBL}
C {lab_pin.sym} 1460 210 0 0 {name=l178 lab=TAIL}
C {lab_pin.sym} 1460 270 0 0 {name=l179 lab=DN}
C {lab_pin.sym} 1460 240 0 0 {name=l180 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -360 0 0 {name=MA23 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -360 0 0 {name=l181 lab=IN}
C {lab_pin.sym} 1620 -390 0 0 {name=l182 lab=TAIL}
C {lab_pin.sym} 1620 -330 0 0 {name=l183 lab=DP}
C {lab_pin.sym} 1620 -360 0 0 {name=l184 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=MB23 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l185 lab=VBL}
C {lab_pin.sym} 1620 210 0 0 {name=l186 lab=TAIL}
C {lab_pin.sym} 1620 270 0 0 {name=l187 lab=DN}
C {lab_pin.sym} 1620 240 0 0 {name=l188 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -360 0 0 {name=MA24 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -360 0 0 {name=l189 lab=IN}
C {lab_pin.sym} 1780 -390 0 0 {name=l190 lab=TAIL}
C {lab_pin.sym} 1780 -330 0 0 {name=l191 lab=DP}
C {lab_pin.sym} 1780 -360 0 0 {name=l192 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 240 0 0 {name=MB24 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 240 0 0 {name=l193 lab=VBL}
C {lab_pin.sym} 1780 210 0 0 {name=l194 lab=TAIL}
C {lab_pin.sym} 1780 270 0 0 {name=l195 lab=DN}
C {lab_pin.sym} 1780 240 0 0 {name=l196 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MA25 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l197 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l198 lab=TAIL}
C {lab_pin.sym} 20 -210 0 0 {name=l199 lab=DP}
C {lab_pin.sym} 20 -240 0 0 {name=l200 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=MB25 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l201 lab=VBL}
C {lab_pin.sym} 20 330 0 0 {name=l202 lab=TAIL}
C {lab_pin.sym} 20 390 0 0 {name=l203 lab=DN}
C {lab_pin.sym} 20 360 0 0 {name=l204 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -240 0 0 {name=MA26 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -240 0 0 {name=l205 lab=IN}
C {lab_pin.sym} 180 -270 0 0 {name=l206 lab=TAIL}
C {lab_pin.sym} 180 -210 0 0 {name=l207 lab=DP}
C {lab_pin.sym} 180 -240 0 0 {name=l208 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 360 0 0 {name=MB26 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 360 0 0 {name=l209 lab=VBL}
C {lab_pin.sym} 180 330 0 0 {name=l210 lab=TAIL}
C {lab_pin.sym} 180 390 0 0 {name=l211 lab=DN}
C {lab_pin.sym} 180 360 0 0 {name=l212 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -240 0 0 {name=MA27 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -240 0 0 {name=l213 lab=IN}
C {lab_pin.sym} 340 -270 0 0 {name=l214 lab=TAIL}
C {lab_pin.sym} 340 -210 0 0 {name=l215 lab=DP}
C {lab_pin.sym} 340 -240 0 0 {name=l216 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 360 0 0 {name=MB27 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 360 0 0 {name=l217 lab=VBL}
C {lab_pin.sym} 340 330 0 0 {name=l218 lab=TAIL}
C {lab_pin.sym} 340 390 0 0 {name=l219 lab=DN}
C {lab_pin.sym} 340 360 0 0 {name=l220 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -240 0 0 {name=MA28 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -240 0 0 {name=l221 lab=IN}
C {lab_pin.sym} 500 -270 0 0 {name=l222 lab=TAIL}
C {lab_pin.sym} 500 -210 0 0 {name=l223 lab=DP}
C {lab_pin.sym} 500 -240 0 0 {name=l224 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 360 0 0 {name=MB28 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 360 0 0 {name=l225 lab=VBL}
C {lab_pin.sym} 500 330 0 0 {name=l226 lab=TAIL}
C {lab_pin.sym} 500 390 0 0 {name=l227 lab=DN}
C {lab_pin.sym} 500 360 0 0 {name=l228 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -240 0 0 {name=MA29 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -240 0 0 {name=l229 lab=IN}
C {lab_pin.sym} 660 -270 0 0 {name=l230 lab=TAIL}
C {lab_pin.sym} 660 -210 0 0 {name=l231 lab=DP}
C {lab_pin.sym} 660 -240 0 0 {name=l232 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 360 0 0 {name=MB29 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 360 0 0 {name=l233 lab=VBL}
C {lab_pin.sym} 660 330 0 0 {name=l234 lab=TAIL}
C {lab_pin.sym} 660 390 0 0 {name=l235 lab=DN}
C {lab_pin.sym} 660 360 0 0 {name=l236 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=MA30 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l237 lab=IN}
C {lab_pin.sym} 820 -270 0 0 {name=l238 lab=TAIL}
C {lab_pin.sym} 820 -210 0 0 {name=l239 lab=DP}
C {lab_pin.sym} 820 -240 0 0 {name=l240 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 360 0 0 {name=MB30 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l241 lab=VBL}
C {lab_pin.sym} 820 330 0 0 {name=l242 lab=TAIL}
C {lab_pin.sym} 820 390 0 0 {name=l243 lab=DN}
C {lab_pin.sym} 820 360 0 0 {name=l244 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -240 0 0 {name=MA31 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -240 0 0 {name=l245 lab=IN}
C {lab_pin.sym} 980 -270 0 0 {name=l246 lab=TAIL}
C {lab_pin.sym} 980 -210 0 0 {name=l247 lab=DP}
C {lab_pin.sym} 980 -240 0 0 {name=l248 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 360 0 0 {name=MB31 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 360 0 0 {name=l249 lab=VBL}
C {lab_pin.sym} 980 330 0 0 {name=l250 lab=TAIL}
C {lab_pin.sym} 980 390 0 0 {name=l251 lab=DN}
C {lab_pin.sym} 980 360 0 0 {name=l252 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -240 0 0 {name=MA32 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -240 0 0 {name=l253 lab=IN}
C {lab_pin.sym} 1140 -270 0 0 {name=l254 lab=TAIL}
C {lab_pin.sym} 1140 -210 0 0 {name=l255 lab=DP}
C {lab_pin.sym} 1140 -240 0 0 {name=l256 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 360 0 0 {name=MB32 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 360 0 0 {name=l257 lab=VBL}
C {lab_pin.sym} 1140 330 0 0 {name=l258 lab=TAIL}
C {lab_pin.sym} 1140 390 0 0 {name=l259 lab=DN}
C {lab_pin.sym} 1140 360 0 0 {name=l260 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -240 0 0 {name=MA33 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -240 0 0 {name=l261 lab=IN}
C {lab_pin.sym} 1300 -270 0 0 {name=l262 lab=TAIL}
C {lab_pin.sym} 1300 -210 0 0 {name=l263 lab=DP}
C {lab_pin.sym} 1300 -240 0 0 {name=l264 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 360 0 0 {name=MB33 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 360 0 0 {name=l265 lab=VBL}
C {lab_pin.sym} 1300 330 0 0 {name=l266 lab=TAIL}
C {lab_pin.sym} 1300 390 0 0 {name=l267 lab=DN}
C {lab_pin.sym} 1300 360 0 0 {name=l268 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -240 0 0 {name=MA34 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -240 0 0 {name=l269 lab=IN}
C {lab_pin.sym} 1460 -270 0 0 {name=l270 lab=TAIL}
C {lab_pin.sym} 1460 -210 0 0 {name=l271 lab=DP}
C {lab_pin.sym} 1460 -240 0 0 {name=l272 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 360 0 0 {name=MB34 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l273 lab=VBL}
C {lab_pin.sym} 1460 330 0 0 {name=l274 lab=TAIL}
C {lab_pin.sym} 1460 390 0 0 {name=l275 lab=DN}
C {lab_pin.sym} 1460 360 0 0 {name=l276 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -240 0 0 {name=MA35 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -240 0 0 {name=l277 lab=IN}
C {lab_pin.sym} 1620 -270 0 0 {name=l278 lab=TAIL}
C {lab_pin.sym} 1620 -210 0 0 {name=l279 lab=DP}
C {lab_pin.sym} 1620 -240 0 0 {name=l280 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 360 0 0 {name=MB35 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l281 lab=VBL}
C {lab_pin.sym} 1620 330 0 0 {name=l282 lab=TAIL}
C {lab_pin.sym} 1620 390 0 0 {name=l283 lab=DN}
C {lab_pin.sym} 1620 360 0 0 {name=l284 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -240 0 0 {name=MA36 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -240 0 0 {name=l285 lab=IN}
C {lab_pin.sym} 1780 -270 0 0 {name=l286 lab=TAIL}
C {lab_pin.sym} 1780 -210 0 0 {name=l287 lab=DP}
C {lab_pin.sym} 1780 -240 0 0 {name=l288 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 360 0 0 {name=MB36 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 360 0 0 {name=l289 lab=VBL}
C {lab_pin.sym} 1780 330 0 0 {name=l290 lab=TAIL}
C {lab_pin.sym} 1780 390 0 0 {name=l291 lab=DN}
C {lab_pin.sym} 1780 360 0 0 {name=l292 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MA37 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l293 lab=IN}
C {lab_pin.sym} 20 -150 0 0 {name=l294 lab=TAIL}
C {lab_pin.sym} 20 -90 0 0 {name=l295 lab=DP}
C {lab_pin.sym} 20 -120 0 0 {name=l296 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MB37 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l297 lab=VBL}
C {lab_pin.sym} 20 450 0 0 {name=l298 lab=TAIL}
C {lab_pin.sym} 20 510 0 0 {name=l299 lab=DN}
C {lab_pin.sym} 20 480 0 0 {name=l300 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -120 0 0 {name=MA38 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -120 0 0 {name=l301 lab=IN}
C {lab_pin.sym} 180 -150 0 0 {name=l302 lab=TAIL}
C {lab_pin.sym} 180 -90 0 0 {name=l303 lab=DP}
C {lab_pin.sym} 180 -120 0 0 {name=l304 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 480 0 0 {name=MB38 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 480 0 0 {name=l305 lab=VBL}
C {lab_pin.sym} 180 450 0 0 {name=l306 lab=TAIL}
C {lab_pin.sym} 180 510 0 0 {name=l307 lab=DN}
C {lab_pin.sym} 180 480 0 0 {name=l308 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -120 0 0 {name=MA39 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l309 lab=IN}
C {lab_pin.sym} 340 -150 0 0 {name=l310 lab=TAIL}
C {lab_pin.sym} 340 -90 0 0 {name=l311 lab=DP}
C {lab_pin.sym} 340 -120 0 0 {name=l312 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=MB39 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 480 0 0 {name=l313 lab=VBL}
C {lab_pin.sym} 340 450 0 0 {name=l314 lab=TAIL}
C {lab_pin.sym} 340 510 0 0 {name=l315 lab=DN}
C {lab_pin.sym} 340 480 0 0 {name=l316 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -120 0 0 {name=MA40 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -120 0 0 {name=l317 lab=IN}
C {lab_pin.sym} 500 -150 0 0 {name=l318 lab=TAIL}
C {lab_pin.sym} 500 -90 0 0 {name=l319 lab=DP}
C {lab_pin.sym} 500 -120 0 0 {name=l320 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 480 0 0 {name=MB40 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 480 0 0 {name=l321 lab=VBL}
C {lab_pin.sym} 500 450 0 0 {name=l322 lab=TAIL}
C {lab_pin.sym} 500 510 0 0 {name=l323 lab=DN}
C {lab_pin.sym} 500 480 0 0 {name=l324 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -120 0 0 {name=MA41 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l325 lab=IN}
C {lab_pin.sym} 660 -150 0 0 {name=l326 lab=TAIL}
C {lab_pin.sym} 660 -90 0 0 {name=l327 lab=DP}
C {lab_pin.sym} 660 -120 0 0 {name=l328 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=MB41 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 480 0 0 {name=l329 lab=VBL}
C {lab_pin.sym} 660 450 0 0 {name=l330 lab=TAIL}
C {lab_pin.sym} 660 510 0 0 {name=l331 lab=DN}
C {lab_pin.sym} 660 480 0 0 {name=l332 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -120 0 0 {name=MA42 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l333 lab=IN}
C {lab_pin.sym} 820 -150 0 0 {name=l334 lab=TAIL}
C {lab_pin.sym} 820 -90 0 0 {name=l335 lab=DP}
C {lab_pin.sym} 820 -120 0 0 {name=l336 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=MB42 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l337 lab=VBL}
C {lab_pin.sym} 820 450 0 0 {name=l338 lab=TAIL}
C {lab_pin.sym} 820 510 0 0 {name=l339 lab=DN}
C {lab_pin.sym} 820 480 0 0 {name=l340 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -120 0 0 {name=MA43 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -120 0 0 {name=l341 lab=IN}
C {lab_pin.sym} 980 -150 0 0 {name=l342 lab=TAIL}
C {lab_pin.sym} 980 -90 0 0 {name=l343 lab=DP}
C {lab_pin.sym} 980 -120 0 0 {name=l344 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=MB43 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 480 0 0 {name=l345 lab=VBL}
C {lab_pin.sym} 980 450 0 0 {name=l346 lab=TAIL}
C {lab_pin.sym} 980 510 0 0 {name=l347 lab=DN}
C {lab_pin.sym} 980 480 0 0 {name=l348 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -120 0 0 {name=MA44 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -120 0 0 {name=l349 lab=IN}
C {lab_pin.sym} 1140 -150 0 0 {name=l350 lab=TAIL}
C {lab_pin.sym} 1140 -90 0 0 {name=l351 lab=DP}
C {lab_pin.sym} 1140 -120 0 0 {name=l352 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 480 0 0 {name=MB44 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 480 0 0 {name=l353 lab=VBL}
C {lab_pin.sym} 1140 450 0 0 {name=l354 lab=TAIL}
C {lab_pin.sym} 1140 510 0 0 {name=l355 lab=DN}
C {lab_pin.sym} 1140 480 0 0 {name=l356 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -120 0 0 {name=MA45 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -120 0 0 {name=l357 lab=IN}
C {lab_pin.sym} 1300 -150 0 0 {name=l358 lab=TAIL}
C {lab_pin.sym} 1300 -90 0 0 {name=l359 lab=DP}
C {lab_pin.sym} 1300 -120 0 0 {name=l360 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 480 0 0 {name=MB45 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 480 0 0 {name=l361 lab=VBL}
C {lab_pin.sym} 1300 450 0 0 {name=l362 lab=TAIL}
C {lab_pin.sym} 1300 510 0 0 {name=l363 lab=DN}
C {lab_pin.sym} 1300 480 0 0 {name=l364 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -120 0 0 {name=MA46 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 0 {name=l365 lab=IN}
C {lab_pin.sym} 1460 -150 0 0 {name=l366 lab=TAIL}
C {lab_pin.sym} 1460 -90 0 0 {name=l367 lab=DP}
C {lab_pin.sym} 1460 -120 0 0 {name=l368 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 480 0 0 {name=MB46 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 480 0 0 {name=l369 lab=VBL}
C {lab_pin.sym} 1460 450 0 0 {name=l370 lab=TAIL}
C {lab_pin.sym} 1460 510 0 0 {name=l371 lab=DN}
C {lab_pin.sym} 1460 480 0 0 {name=l372 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -120 0 0 {name=MA47 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l373 lab=IN}
C {lab_pin.sym} 1620 -150 0 0 {name=l374 lab=TAIL}
C {lab_pin.sym} 1620 -90 0 0 {name=l375 lab=DP}
C {lab_pin.sym} 1620 -120 0 0 {name=l376 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=MB47 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l377 lab=VBL}
C {lab_pin.sym} 1620 450 0 0 {name=l378 lab=TAIL}
C {lab_pin.sym} 1620 510 0 0 {name=l379 lab=DN}
C {lab_pin.sym} 1620 480 0 0 {name=l380 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -120 0 0 {name=MA48 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -120 0 0 {name=l381 lab=IN}
C {lab_pin.sym} 1780 -150 0 0 {name=l382 lab=TAIL}
C {lab_pin.sym} 1780 -90 0 0 {name=l383 lab=DP}
C {lab_pin.sym} 1780 -120 0 0 {name=l384 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 480 0 0 {name=MB48 L=1.5 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 480 0 0 {name=l385 lab=VBL}
C {lab_pin.sym} 1780 450 0 0 {name=l386 lab=TAIL}
C {lab_pin.sym} 1780 510 0 0 {name=l387 lab=DN}
C {lab_pin.sym} 1780 480 0 0 {name=l388 lab=TAIL}
T {cascodes keep the pair's drain capacitance off the outputs} 2000 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -480 0 0 {name=MCP L=0.35 W=400 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -480 0 0 {name=l389 lab=VC}
C {lab_pin.sym} 2020 -510 0 0 {name=l390 lab=DP}
C {lab_pin.sym} 2020 -450 0 0 {name=l391 lab=OUTP}
C {lab_pin.sym} 2020 -480 0 0 {name=l392 lab=DP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -480 0 0 {name=MCN L=0.35 W=400 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 -480 0 0 {name=l393 lab=VC}
C {lab_pin.sym} 2180 -510 0 0 {name=l394 lab=DN}
C {lab_pin.sym} 2180 -450 0 0 {name=l395 lab=OUTN}
C {lab_pin.sym} 2180 -480 0 0 {name=l396 lab=DN}
T {cascode gate, one VBP unit into res_high_po, about 0.49 V} 2000 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=MV L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -260 0 0 {name=l397 lab=VBP}
C {lab_pin.sym} 2020 -290 0 0 {name=l398 lab=VDD}
C {lab_pin.sym} 2020 -230 0 0 {name=l399 lab=VC}
C {lab_pin.sym} 2020 -260 0 0 {name=l400 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2160 -260 0 0 {name=RV W=1 L=136 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -290 0 0 {name=l401 lab=VC}
C {lab_pin.sym} 2160 -230 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 2140 -260 0 0 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -260 0 0 {name=MCV L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -260 0 0 {name=l404 lab=VC}
C {lab_pin.sym} 2340 -290 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 2340 -230 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 2340 -260 0 0 {name=l407 lab=VSS}
T {loads: res_high_po with nfet sinks that take part of the pair current, for a gain near 8} 2000 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RP W=17 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l408 lab=OUTP}
C {lab_pin.sym} 2000 30 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=RN W=17 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l411 lab=OUTN}
C {lab_pin.sym} 2160 30 0 0 {name=l412 lab=VSS}
C {lab_pin.sym} 2140 0 0 0 {name=l413 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MQ L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 0 0 0 {name=l414 lab=VBQ}
C {lab_pin.sym} 2340 -30 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 2340 30 0 0 {name=l416 lab=SB}
C {lab_pin.sym} 2340 0 0 0 {name=l417 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=MD L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l418 lab=SB}
C {lab_pin.sym} 2500 -30 0 0 {name=l419 lab=SB}
C {lab_pin.sym} 2500 30 0 0 {name=l420 lab=VSS}
C {lab_pin.sym} 2500 0 0 0 {name=l421 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MSP1 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l422 lab=SB}
C {lab_pin.sym} 2020 130 0 0 {name=l423 lab=OUTP}
C {lab_pin.sym} 2020 190 0 0 {name=l424 lab=VSS}
C {lab_pin.sym} 2020 160 0 0 {name=l425 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MSN1 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 280 0 0 {name=l426 lab=SB}
C {lab_pin.sym} 2020 250 0 0 {name=l427 lab=OUTN}
C {lab_pin.sym} 2020 310 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 2020 280 0 0 {name=l429 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 160 0 0 {name=MSP2 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 160 0 0 {name=l430 lab=SB}
C {lab_pin.sym} 2180 130 0 0 {name=l431 lab=OUTP}
C {lab_pin.sym} 2180 190 0 0 {name=l432 lab=VSS}
C {lab_pin.sym} 2180 160 0 0 {name=l433 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 280 0 0 {name=MSN2 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 280 0 0 {name=l434 lab=SB}
C {lab_pin.sym} 2180 250 0 0 {name=l435 lab=OUTN}
C {lab_pin.sym} 2180 310 0 0 {name=l436 lab=VSS}
C {lab_pin.sym} 2180 280 0 0 {name=l437 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 160 0 0 {name=MSP3 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 160 0 0 {name=l438 lab=SB}
C {lab_pin.sym} 2340 130 0 0 {name=l439 lab=OUTP}
C {lab_pin.sym} 2340 190 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} 2340 160 0 0 {name=l441 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 280 0 0 {name=MSN3 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 280 0 0 {name=l442 lab=SB}
C {lab_pin.sym} 2340 250 0 0 {name=l443 lab=OUTN}
C {lab_pin.sym} 2340 310 0 0 {name=l444 lab=VSS}
C {lab_pin.sym} 2340 280 0 0 {name=l445 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 160 0 0 {name=MSP4 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 160 0 0 {name=l446 lab=SB}
C {lab_pin.sym} 2500 130 0 0 {name=l447 lab=OUTP}
C {lab_pin.sym} 2500 190 0 0 {name=l448 lab=VSS}
C {lab_pin.sym} 2500 160 0 0 {name=l449 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 280 0 0 {name=MSN4 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 280 0 0 {name=l450 lab=SB}
C {lab_pin.sym} 2500 250 0 0 {name=l451 lab=OUTN}
C {lab_pin.sym} 2500 310 0 0 {name=l452 lab=VSS}
C {lab_pin.sym} 2500 280 0 0 {name=l453 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 160 0 0 {name=MSP5 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 160 0 0 {name=l454 lab=SB}
C {lab_pin.sym} 2660 130 0 0 {name=l455 lab=OUTP}
C {lab_pin.sym} 2660 190 0 0 {name=l456 lab=VSS}
C {lab_pin.sym} 2660 160 0 0 {name=l457 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 280 0 0 {name=MSN5 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 280 0 0 {name=l458 lab=SB}
C {lab_pin.sym} 2660 250 0 0 {name=l459 lab=OUTN}
C {lab_pin.sym} 2660 310 0 0 {name=l460 lab=VSS}
C {lab_pin.sym} 2660 280 0 0 {name=l461 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MSP6 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=l462 lab=SB}
C {lab_pin.sym} 2820 130 0 0 {name=l463 lab=OUTP}
C {lab_pin.sym} 2820 190 0 0 {name=l464 lab=VSS}
C {lab_pin.sym} 2820 160 0 0 {name=l465 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 280 0 0 {name=MSN6 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 280 0 0 {name=l466 lab=SB}
C {lab_pin.sym} 2820 250 0 0 {name=l467 lab=OUTN}
C {lab_pin.sym} 2820 310 0 0 {name=l468 lab=VSS}
C {lab_pin.sym} 2820 280 0 0 {name=l469 lab=VSS}
T {designed offset: a VBP current into OUTN over the pair's gm, flat over the corners} 2000 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 520 0 0 {name=MO L=4 W=13.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=l470 lab=VBP}
C {lab_pin.sym} 2020 490 0 0 {name=l471 lab=VDD}
C {lab_pin.sym} 2020 550 0 0 {name=l472 lab=OUTN}
C {lab_pin.sym} 2020 520 0 0 {name=l473 lab=VDD}
T {hysteresis source, moved from OUTN to OUTP while HYS is high} 2000 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MH L=2.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 720 0 0 {name=l474 lab=VBP}
C {lab_pin.sym} 2020 690 0 0 {name=l475 lab=VDD}
C {lab_pin.sym} 2020 750 0 0 {name=l476 lab=HD}
C {lab_pin.sym} 2020 720 0 0 {name=l477 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 720 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 720 0 0 {name=l478 lab=HYS}
C {lab_pin.sym} 2180 690 0 0 {name=l479 lab=HD}
C {lab_pin.sym} 2180 750 0 0 {name=l480 lab=OUTP}
C {lab_pin.sym} 2180 720 0 0 {name=l481 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 720 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 720 0 0 {name=l482 lab=HYSB}
C {lab_pin.sym} 2340 690 0 0 {name=l483 lab=HD}
C {lab_pin.sym} 2340 750 0 0 {name=l484 lab=OUTN}
C {lab_pin.sym} 2340 720 0 0 {name=l485 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2480 720 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 720 0 0 {name=l486 lab=HYS}
C {lab_pin.sym} 2500 690 0 0 {name=l487 lab=VDD}
C {lab_pin.sym} 2500 750 0 0 {name=l488 lab=HYSB}
C {lab_pin.sym} 2500 720 0 0 {name=l489 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 720 0 0 {name=l490 lab=HYS}
C {lab_pin.sym} 2660 690 0 0 {name=l491 lab=HYSB}
C {lab_pin.sym} 2660 750 0 0 {name=l492 lab=VSS}
C {lab_pin.sym} 2660 720 0 0 {name=l493 lab=VSS}
