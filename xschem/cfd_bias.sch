v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 -160 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -140 0 0 {name=p5 lab=VBQ}
C {opin.sym} -300 -120 0 0 {name=p6 lab=VBG}
C {iopin.sym} -300 -110 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
T {beta multiplier on a threshold step:
MN1 (standard) against MN2 to MN5 (lvt) over R1} 0 -300 0 0 0.2 0.2 {}
T {VBP diode, four channel units (W=4 L=1,
10 uA each) as separate instances for matching;
four units give the gm that settles
the 10 pF of gate load on VBP} 0 -170 0 0 0.2 0.2 {}
T {VBP decap, 1200 um2 of gate to VDD (about 10 pF): without it the d2s kick on VBP
reached the ZCC inputs as a differential step and the comparator chattered at balance} -700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MC1 L=20 W=20 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l91 lab=VBP}
C {lab_pin.sym} -580 -330 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} -580 -270 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l94 lab=VDD}
T {VBN decap, 200 um2 of gate to VSS} -700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MC2 L=10 W=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -100 0 0 {name=l95 lab=VBN}
C {lab_pin.sym} -580 -130 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} -580 -70 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -580 -100 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 30 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 100 0 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 260 30 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 30 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 340 0 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VDD}
T {one channel unit,
mirrors 10 uA into MN1} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 500 30 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 460 0 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VDD}
T {nfet_01v8_lvt, four channel sink units
at 10 uA each; the threshold step to MN1
(about 90 mV) stands across R1, so the current
follows R1 rather than mobility or temperature} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=SRC}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 300 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 140 330 0 1 {name=l26 lab=SRC}
C {lab_pin.sym} 100 300 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 140 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 300 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 260 330 0 1 {name=l30 lab=SRC}
C {lab_pin.sym} 220 300 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 260 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 300 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 380 330 0 1 {name=l34 lab=SRC}
C {lab_pin.sym} 340 300 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 380 300 0 1 {name=l36 lab=VSS}
T {VBN diode, one channel sink
unit (W=2 L=1) at 10 uA} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 500 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 460 300 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 500 300 0 1 {name=l40 lab=VSS}
T {2.05 kohm with 44 uA in the lvt branch,
set for 10.0 uA a unit at VSD 0.25 V, tt;
kit width 1.41 um keeps the heads near 10 %} 230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R1 W=1.41 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l41 lab=SRC}
C {lab_pin.sym} 200 530 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l43 lab=VSS}
T {start-up pull-up, W=0.42 L=8 so it is weak;
its gate on VBN leaves it almost off
once the loop runs (30 nA at tt)} 700 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 740 30 0 1 {name=l45 lab=ST}
C {lab_pin.sym} 700 0 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 740 0 0 1 {name=l47 lab=VDD}
T {senses VBN, W=1 L=1;
holds ST low against MS3
at the working VBN} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l48 lab=ST}
C {lab_pin.sym} 740 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 700 300 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 740 300 0 1 {name=l51 lab=VSS}
T {W=1 L=1 pulls VBP toward VSS
while ST is high, so the 10 pF
of VBP load slews in under 0.1 us} 880 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l52 lab=VBP}
C {lab_pin.sym} 920 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l54 lab=ST}
C {lab_pin.sym} 920 300 0 1 {name=l55 lab=VSS}
T {constant-gm reference for the first-stage tail: MQ1 and MQ2 to MQ5 are
pair fingers of the ZCC input (pfet_01v8_lvt W=30 L=0.5, bodies on their sources)
at the pair's own current density, so the pair's gm follows 1/RQ, and the DAC
unit from VBP (threshold step over R1) over that gm holds within 2 % from -20 to 85 C} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MQ1 L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l102 lab=QA}
C {lab_pin.sym} 1080 -200 0 0 {name=l103 lab=QA}
C {lab_pin.sym} 1120 -200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -200 0 0 {name=MQ2 L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -230 0 1 {name=l105 lab=QS}
C {lab_pin.sym} 1240 -170 0 1 {name=l106 lab=VBNQ}
C {lab_pin.sym} 1200 -200 0 0 {name=l107 lab=QA}
C {lab_pin.sym} 1240 -200 0 1 {name=l108 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -200 0 0 {name=MQ3 L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -230 0 1 {name=l109 lab=QS}
C {lab_pin.sym} 1360 -170 0 1 {name=l110 lab=VBNQ}
C {lab_pin.sym} 1320 -200 0 0 {name=l111 lab=QA}
C {lab_pin.sym} 1360 -200 0 1 {name=l112 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -200 0 0 {name=MQ4 L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 1 {name=l113 lab=QS}
C {lab_pin.sym} 1480 -170 0 1 {name=l114 lab=VBNQ}
C {lab_pin.sym} 1440 -200 0 0 {name=l115 lab=QA}
C {lab_pin.sym} 1480 -200 0 1 {name=l116 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -200 0 0 {name=MQ5 L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l117 lab=QS}
C {lab_pin.sym} 1600 -170 0 1 {name=l118 lab=VBNQ}
C {lab_pin.sym} 1560 -200 0 0 {name=l119 lab=QA}
C {lab_pin.sym} 1600 -200 0 1 {name=l120 lab=QS}
T {11 kohm sets 16 uA in each branch at tt, 0.53 uA per um of width as in the pair} 1700 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -300 0 0 {name=RQ W=1.41 L=29.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1700 -270 0 1 {name=l122 lab=QS}
C {lab_pin.sym} 1680 -300 0 0 {name=l123 lab=VSS}
T {NMOS side of the loop, three sink units each, L=4 so that the loop current moves less with VDD; MNQ3 feeds 4/3 of the
loop current into two diode units, so a VBQ unit carries about 10 uA at tt} 1100 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNQ1 L=4 W=8 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l124 lab=VBNQ}
C {lab_pin.sym} 1120 330 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l126 lab=VBNQ}
C {lab_pin.sym} 1120 300 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 0 {name=MNQ2 L=4 W=8 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 270 0 1 {name=l128 lab=QA}
C {lab_pin.sym} 1240 330 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1200 300 0 0 {name=l130 lab=VBNQ}
C {lab_pin.sym} 1240 300 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 300 0 0 {name=MNQ3 L=4 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 270 0 1 {name=l132 lab=VBQ}
C {lab_pin.sym} 1360 330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l134 lab=VBNQ}
C {lab_pin.sym} 1360 300 0 1 {name=l135 lab=VSS}
T {VBQ diode, two channel units (W=4 L=1), so the 10 pF on VBQ slews in well under 1 us} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MPQ L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1480 30 0 1 {name=l137 lab=VBQ}
C {lab_pin.sym} 1440 0 0 0 {name=l138 lab=VBQ}
C {lab_pin.sym} 1480 0 0 1 {name=l139 lab=VDD}
T {VBQ decap, 1200 um2 of gate to VDD, as on VBP} 1580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MCQ L=20 W=20 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l142 lab=VBQ}
C {lab_pin.sym} 1620 0 0 1 {name=l143 lab=VDD}
T {own start-up branch for the second loop, as MS1 to MS3: MSQ1 pulls QA low
while VBNQ is low, then MSQ2 holds STQ low} 1100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 300 0 0 {name=MSQ3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1480 330 0 1 {name=l145 lab=STQ}
C {lab_pin.sym} 1440 300 0 0 {name=l146 lab=VBNQ}
C {lab_pin.sym} 1480 300 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 300 0 0 {name=MSQ2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l148 lab=STQ}
C {lab_pin.sym} 1600 330 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1560 300 0 0 {name=l150 lab=VBNQ}
C {lab_pin.sym} 1600 300 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MSQ1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l152 lab=QA}
C {lab_pin.sym} 1720 330 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l154 lab=STQ}
C {lab_pin.sym} 1720 300 0 1 {name=l155 lab=VSS}
T {constant-gm reference for the cfd_gain tails: MG1 and MG2A, MG2B are
pfet_01v8_lvt units of the gain pair's type and length (W=7 L=0.35, bodies on
their sources), so the pair's gm follows 1/RG and each stage's gain is the ratio
of its res_high_po loads to RG. K = 2 keeps gm times RG nearly the same from weak
to moderate inversion. The pair runs at 0.88 of the units' current density,
which balances the gain at ss_cold against ff_hot} 2000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MG1 L=0.35 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2020 -170 0 1 {name=l202 lab=GA}
C {lab_pin.sym} 1980 -200 0 0 {name=l203 lab=GA}
C {lab_pin.sym} 2020 -200 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -200 0 0 {name=MG2A L=0.35 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 -230 0 1 {name=l205 lab=GS}
C {lab_pin.sym} 2140 -170 0 1 {name=l206 lab=VBNG}
C {lab_pin.sym} 2100 -200 0 0 {name=l207 lab=GA}
C {lab_pin.sym} 2140 -200 0 1 {name=l208 lab=GS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -200 0 0 {name=MG2B L=0.35 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l209 lab=GS}
C {lab_pin.sym} 2260 -170 0 1 {name=l210 lab=VBNG}
C {lab_pin.sym} 2220 -200 0 0 {name=l211 lab=GA}
C {lab_pin.sym} 2260 -200 0 1 {name=l212 lab=GS}
T {11.9 kohm, W=4 as the gain loads, sets
8.9 uA a branch and a stage gain
near 3.45 at tt} 2340 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 -300 0 0 {name=RG W=4 L=145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2360 -330 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2360 -270 0 1 {name=l214 lab=GS}
C {lab_pin.sym} 2340 -300 0 0 {name=l215 lab=VSS}
T {NMOS side of the loop, two sink units each (W=8 L=4, as in the VBQ loop);
MNG3 copies the branch current into the VBG diode} 2000 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNG1 L=4 W=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l216 lab=VBNG}
C {lab_pin.sym} 2020 330 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l218 lab=VBNG}
C {lab_pin.sym} 2020 300 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 300 0 0 {name=MNG2 L=4 W=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 270 0 1 {name=l220 lab=GA}
C {lab_pin.sym} 2140 330 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2100 300 0 0 {name=l222 lab=VBNG}
C {lab_pin.sym} 2140 300 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MNG3 L=4 W=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l224 lab=VBG}
C {lab_pin.sym} 2260 330 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 2220 300 0 0 {name=l226 lab=VBNG}
C {lab_pin.sym} 2260 300 0 1 {name=l227 lab=VSS}
T {VBG diode, one channel unit (W=4 L=1) at the branch current;
the 125 tail units of the five stages load VBG with about 4 pF of gate} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 0 0 0 {name=MPG L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 2380 30 0 1 {name=l229 lab=VBG}
C {lab_pin.sym} 2340 0 0 0 {name=l230 lab=VBG}
C {lab_pin.sym} 2380 0 0 1 {name=l231 lab=VDD}
T {own start-up branch for the gain loop, as MS1 to MS3: MSG1 pulls GA low
while VBNG is low, then MSG2 holds STG low} 2000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 300 0 0 {name=MSG3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 270 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 2380 330 0 1 {name=l233 lab=STG}
C {lab_pin.sym} 2340 300 0 0 {name=l234 lab=VBNG}
C {lab_pin.sym} 2380 300 0 1 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=MSG2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l236 lab=STG}
C {lab_pin.sym} 2500 330 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2460 300 0 0 {name=l238 lab=VBNG}
C {lab_pin.sym} 2500 300 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MSG1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l240 lab=GA}
C {lab_pin.sym} 2620 330 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l242 lab=STG}
C {lab_pin.sym} 2620 300 0 1 {name=l243 lab=VSS}
