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
C {opin.sym} -300 -100 0 0 {name=p7 lab=VBT}
C {iopin.sym} -300 -110 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
T {VBP diode, four channel units (W=4 L=1,
10 uA each) as separate instances for matching;
four units give the gm that settles
the 10 pF of gate load on VBP} 0 -170 0 0 0.2 0.2 {}
T {VBP decap, 1200 um2 of gate to VDD (about 10 pF), against the DAC's switching kicks;
the d2s kick, which once made the comparator chatter at balance, now lands on VBT} -700 -420 0 0 0.2 0.2 {}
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
T {constant-gm reference for the first-stage tail: MQ1 and MQ2 to MQ5 are
pair fingers of the ZCC input (pfet_01v8_lvt W=30 L=0.5, bodies on their sources)
at the pair's own current density, so the pair's gm follows 1/RQ, and the DAC
unit from VBP (threshold step over R1) over that gm holds within 2 % from -20 to 85 C} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MQ1 L=2 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l102 lab=QA}
C {lab_pin.sym} 1080 -200 0 0 {name=l103 lab=QA}
C {lab_pin.sym} 1120 -200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -200 0 0 {name=MQ2 L=2 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -230 0 1 {name=l105 lab=QS}
C {lab_pin.sym} 1240 -170 0 1 {name=l106 lab=VBNQ}
C {lab_pin.sym} 1200 -200 0 0 {name=l107 lab=QA}
C {lab_pin.sym} 1240 -200 0 1 {name=l108 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -200 0 0 {name=MQ3 L=2 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -230 0 1 {name=l109 lab=QS}
C {lab_pin.sym} 1360 -170 0 1 {name=l110 lab=VBNQ}
C {lab_pin.sym} 1320 -200 0 0 {name=l111 lab=QA}
C {lab_pin.sym} 1360 -200 0 1 {name=l112 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -200 0 0 {name=MQ4 L=2 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 1 {name=l113 lab=QS}
C {lab_pin.sym} 1480 -170 0 1 {name=l114 lab=VBNQ}
C {lab_pin.sym} 1440 -200 0 0 {name=l115 lab=QA}
C {lab_pin.sym} 1480 -200 0 1 {name=l116 lab=QS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -200 0 0 {name=MQ5 L=2 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l117 lab=QS}
C {lab_pin.sym} 1600 -170 0 1 {name=l118 lab=VBNQ}
C {lab_pin.sym} 1560 -200 0 0 {name=l119 lab=QA}
C {lab_pin.sym} 1600 -200 0 1 {name=l120 lab=QS}
T {11 kohm sets 16 uA in each branch at tt, 0.53 uA per um of width as in the pair} 1700 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -300 0 0 {name=RQ W=1.41 L=23.1 model=res_high_po spiceprefix=X mult=1}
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
T {bandgap core, current mode: the lvt nfet pair holds EA and EB at one voltage,
so each branch carries VBE/R2 plus UT ln 8 / R1, a flat voltage over res_high_po
of RQ's width; the VBQ loop makes the first-stage gm follow 1/RQ, so the code step
holds over temperature. One flavour a mirror, so no global threshold shift sets it} 0 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPA1 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=lb1 lab=VDD}
C {lab_pin.sym} 20 730 0 1 {name=lb2 lab=DA}
C {lab_pin.sym} -20 700 0 0 {name=lb3 lab=PG}
C {lab_pin.sym} 20 700 0 1 {name=lb4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 700 0 0 {name=MPA2 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 670 0 1 {name=lb5 lab=VDD}
C {lab_pin.sym} 140 730 0 1 {name=lb6 lab=DA}
C {lab_pin.sym} 100 700 0 0 {name=lb7 lab=PG}
C {lab_pin.sym} 140 700 0 1 {name=lb8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 700 0 0 {name=MPB1 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=lb9 lab=VDD}
C {lab_pin.sym} 260 730 0 1 {name=lb10 lab=PG}
C {lab_pin.sym} 220 700 0 0 {name=lb11 lab=PG}
C {lab_pin.sym} 260 700 0 1 {name=lb12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 700 0 0 {name=MPB2 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=lb13 lab=VDD}
C {lab_pin.sym} 380 730 0 1 {name=lb14 lab=PG}
C {lab_pin.sym} 340 700 0 0 {name=lb15 lab=PG}
C {lab_pin.sym} 380 700 0 1 {name=lb16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 700 0 0 {name=MPO1 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=lb17 lab=VDD}
C {lab_pin.sym} 500 730 0 1 {name=lb18 lab=VBN}
C {lab_pin.sym} 460 700 0 0 {name=lb19 lab=PG}
C {lab_pin.sym} 500 700 0 1 {name=lb20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MPO2 L=4 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=lb21 lab=VDD}
C {lab_pin.sym} 620 730 0 1 {name=lb22 lab=VBN}
C {lab_pin.sym} 580 700 0 0 {name=lb23 lab=PG}
C {lab_pin.sym} 620 700 0 1 {name=lb24 lab=VDD}
T {MPO1 and MPO2 copy one branch into the VBN diode} 720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNA1 L=4 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lb25 lab=DA}
C {lab_pin.sym} 20 930 0 1 {name=lb26 lab=EA}
C {lab_pin.sym} -20 900 0 0 {name=lb27 lab=DA}
C {lab_pin.sym} 20 900 0 1 {name=lb28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 900 0 0 {name=MNA2 L=4 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 870 0 1 {name=lb29 lab=DA}
C {lab_pin.sym} 140 930 0 1 {name=lb30 lab=EA}
C {lab_pin.sym} 100 900 0 0 {name=lb31 lab=DA}
C {lab_pin.sym} 140 900 0 1 {name=lb32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 900 0 0 {name=MNB1 L=4 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=lb33 lab=PG}
C {lab_pin.sym} 260 930 0 1 {name=lb34 lab=EB}
C {lab_pin.sym} 220 900 0 0 {name=lb35 lab=DA}
C {lab_pin.sym} 260 900 0 1 {name=lb36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 900 0 0 {name=MNB2 L=4 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=lb37 lab=PG}
C {lab_pin.sym} 380 930 0 1 {name=lb38 lab=EB}
C {lab_pin.sym} 340 900 0 0 {name=lb39 lab=DA}
C {lab_pin.sym} 380 900 0 1 {name=lb40 lab=VSS}
T {pair in weak inversion, so MNB1 and MNB2 can
sit with their drains below their gates at ss_cold} 500 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1100 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=lb41 lab=EA}
C {lab_pin.sym} 20 1130 0 1 {name=lb42 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=lb43 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 120 1100 0 0 {name=QB1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=lb44 lab=EB1}
C {lab_pin.sym} 140 1130 0 1 {name=lb45 lab=VSS}
C {lab_pin.sym} 100 1100 0 0 {name=lb46 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 240 1100 0 0 {name=QB2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=lb47 lab=EB1}
C {lab_pin.sym} 260 1130 0 1 {name=lb48 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=lb49 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 1100 0 0 {name=QB3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=lb50 lab=EB1}
C {lab_pin.sym} 380 1130 0 1 {name=lb51 lab=VSS}
C {lab_pin.sym} 340 1100 0 0 {name=lb52 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 480 1100 0 0 {name=QB4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=lb53 lab=EB1}
C {lab_pin.sym} 500 1130 0 1 {name=lb54 lab=VSS}
C {lab_pin.sym} 460 1100 0 0 {name=lb55 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 1100 0 0 {name=QB5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=lb56 lab=EB1}
C {lab_pin.sym} 620 1130 0 1 {name=lb57 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=lb58 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 720 1100 0 0 {name=QB6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=lb59 lab=EB1}
C {lab_pin.sym} 740 1130 0 1 {name=lb60 lab=VSS}
C {lab_pin.sym} 700 1100 0 0 {name=lb61 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 840 1100 0 0 {name=QB7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=lb62 lab=EB1}
C {lab_pin.sym} 860 1130 0 1 {name=lb63 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=lb64 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 1100 0 0 {name=QB8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=lb65 lab=EB1}
C {lab_pin.sym} 980 1130 0 1 {name=lb66 lab=VSS}
C {lab_pin.sym} 940 1100 0 0 {name=lb67 lab=VSS}
T {vertical PNPs W=L=3.4 um, one against eight, collector and base on VSS} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R1 W=1.41 L=76.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=lb68 lab=EB}
C {lab_pin.sym} 0 1330 0 1 {name=lb69 lab=EB1}
C {lab_pin.sym} -20 1300 0 0 {name=lb70 lab=VSS}
T {R1 sets UT ln 8 in the N branch} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=R2A1 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 1 {name=lb71 lab=EA}
C {lab_pin.sym} 200 1330 0 1 {name=lb72 lab=RA1}
C {lab_pin.sym} 180 1300 0 0 {name=lb73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=R2A2 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1270 0 1 {name=lb74 lab=RA1}
C {lab_pin.sym} 300 1330 0 1 {name=lb75 lab=RA2}
C {lab_pin.sym} 280 1300 0 0 {name=lb76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=R2A3 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 1 {name=lb77 lab=RA2}
C {lab_pin.sym} 400 1330 0 1 {name=lb78 lab=RA3}
C {lab_pin.sym} 380 1300 0 0 {name=lb79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 1300 0 0 {name=R2A4 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1270 0 1 {name=lb80 lab=RA3}
C {lab_pin.sym} 500 1330 0 1 {name=lb81 lab=RA4}
C {lab_pin.sym} 480 1300 0 0 {name=lb82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=R2A5 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 1 {name=lb83 lab=RA4}
C {lab_pin.sym} 600 1330 0 1 {name=lb84 lab=RA5}
C {lab_pin.sym} 580 1300 0 0 {name=lb85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1300 0 0 {name=R2A6 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1270 0 1 {name=lb86 lab=RA5}
C {lab_pin.sym} 700 1330 0 1 {name=lb87 lab=RA6}
C {lab_pin.sym} 680 1300 0 0 {name=lb88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=R2A7 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1270 0 1 {name=lb89 lab=RA6}
C {lab_pin.sym} 800 1330 0 1 {name=lb90 lab=RA7}
C {lab_pin.sym} 780 1300 0 0 {name=lb91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R2A8 W=1.41 L=48.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1270 0 1 {name=lb92 lab=RA7}
C {lab_pin.sym} 900 1330 0 1 {name=lb93 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=lb94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1450 0 0 {name=R2B1 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1420 0 1 {name=lb95 lab=EB}
C {lab_pin.sym} 200 1480 0 1 {name=lb96 lab=RB1}
C {lab_pin.sym} 180 1450 0 0 {name=lb97 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1450 0 0 {name=R2B2 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 1 {name=lb98 lab=RB1}
C {lab_pin.sym} 300 1480 0 1 {name=lb99 lab=RB2}
C {lab_pin.sym} 280 1450 0 0 {name=lb100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1450 0 0 {name=R2B3 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1420 0 1 {name=lb101 lab=RB2}
C {lab_pin.sym} 400 1480 0 1 {name=lb102 lab=RB3}
C {lab_pin.sym} 380 1450 0 0 {name=lb103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 1450 0 0 {name=R2B4 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1420 0 1 {name=lb104 lab=RB3}
C {lab_pin.sym} 500 1480 0 1 {name=lb105 lab=RB4}
C {lab_pin.sym} 480 1450 0 0 {name=lb106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=R2B5 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 1 {name=lb107 lab=RB4}
C {lab_pin.sym} 600 1480 0 1 {name=lb108 lab=RB5}
C {lab_pin.sym} 580 1450 0 0 {name=lb109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1450 0 0 {name=R2B6 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1420 0 1 {name=lb110 lab=RB5}
C {lab_pin.sym} 700 1480 0 1 {name=lb111 lab=RB6}
C {lab_pin.sym} 680 1450 0 0 {name=lb112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1450 0 0 {name=R2B7 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1420 0 1 {name=lb113 lab=RB6}
C {lab_pin.sym} 800 1480 0 1 {name=lb114 lab=RB7}
C {lab_pin.sym} 780 1450 0 0 {name=lb115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1450 0 0 {name=R2B8 W=1.41 L=46.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1420 0 1 {name=lb116 lab=RB7}
C {lab_pin.sym} 900 1480 0 1 {name=lb117 lab=VSS}
C {lab_pin.sym} 880 1450 0 0 {name=lb118 lab=VSS}
T {R2A and R2B, 8 segments each; R2B is 4 % shorter, which keeps
the loop regenerative below its working point, so no low state with the
PNPs off can hold} 1050 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=lb119 lab=VBN}
C {lab_pin.sym} 20 1730 0 1 {name=lb120 lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=lb121 lab=VBN}
C {lab_pin.sym} 20 1700 0 1 {name=lb122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1700 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1670 0 1 {name=lb123 lab=VBP}
C {lab_pin.sym} 140 1730 0 1 {name=lb124 lab=VSS}
C {lab_pin.sym} 100 1700 0 0 {name=lb125 lab=VBN}
C {lab_pin.sym} 140 1700 0 1 {name=lb126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 1700 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1670 0 1 {name=lb127 lab=VBP}
C {lab_pin.sym} 260 1730 0 1 {name=lb128 lab=VSS}
C {lab_pin.sym} 220 1700 0 0 {name=lb129 lab=VBN}
C {lab_pin.sym} 260 1700 0 1 {name=lb130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1700 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1670 0 1 {name=lb131 lab=VBP}
C {lab_pin.sym} 380 1730 0 1 {name=lb132 lab=VSS}
C {lab_pin.sym} 340 1700 0 0 {name=lb133 lab=VBN}
C {lab_pin.sym} 380 1700 0 1 {name=lb134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 1700 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=lb135 lab=VBP}
C {lab_pin.sym} 500 1730 0 1 {name=lb136 lab=VSS}
C {lab_pin.sym} 460 1700 0 0 {name=lb137 lab=VBN}
C {lab_pin.sym} 500 1700 0 1 {name=lb138 lab=VSS}
T {VBN diode MN1 and the VBP sinks MN2 to MN5, one flavour, 10 uA a unit at tt} 0 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MNT1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=lb139 lab=VBT}
C {lab_pin.sym} 620 1730 0 1 {name=lb140 lab=VSS}
C {lab_pin.sym} 580 1700 0 0 {name=lb141 lab=VBN}
C {lab_pin.sym} 620 1700 0 1 {name=lb142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MNT2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=lb143 lab=VBT}
C {lab_pin.sym} 740 1730 0 1 {name=lb144 lab=VSS}
C {lab_pin.sym} 700 1700 0 0 {name=lb145 lab=VBN}
C {lab_pin.sym} 740 1700 0 1 {name=lb146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MNT3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=lb147 lab=VBT}
C {lab_pin.sym} 860 1730 0 1 {name=lb148 lab=VSS}
C {lab_pin.sym} 820 1700 0 0 {name=lb149 lab=VBN}
C {lab_pin.sym} 860 1700 0 1 {name=lb150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=MNT4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=lb151 lab=VBT}
C {lab_pin.sym} 980 1730 0 1 {name=lb152 lab=VSS}
C {lab_pin.sym} 940 1700 0 0 {name=lb153 lab=VBN}
C {lab_pin.sym} 980 1700 0 1 {name=lb154 lab=VSS}
T {VBT sinks, as MN2 to MN5} 600 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=lb155 lab=VDD}
C {lab_pin.sym} 620 1930 0 1 {name=lb156 lab=VBT}
C {lab_pin.sym} 580 1900 0 0 {name=lb157 lab=VBT}
C {lab_pin.sym} 620 1900 0 1 {name=lb158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1900 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=lb159 lab=VDD}
C {lab_pin.sym} 740 1930 0 1 {name=lb160 lab=VBT}
C {lab_pin.sym} 700 1900 0 0 {name=lb161 lab=VBT}
C {lab_pin.sym} 740 1900 0 1 {name=lb162 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1900 0 0 {name=MT3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1870 0 1 {name=lb163 lab=VDD}
C {lab_pin.sym} 860 1930 0 1 {name=lb164 lab=VBT}
C {lab_pin.sym} 820 1900 0 0 {name=lb165 lab=VBT}
C {lab_pin.sym} 860 1900 0 1 {name=lb166 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1900 0 0 {name=MT4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1870 0 1 {name=lb167 lab=VDD}
C {lab_pin.sym} 980 1930 0 1 {name=lb168 lab=VBT}
C {lab_pin.sym} 940 1900 0 0 {name=lb169 lab=VBT}
C {lab_pin.sym} 980 1900 0 1 {name=lb170 lab=VDD}
T {VBT diode for the tails of cfd_arm_gain, cfd_d2s and cfd_arm_d2s,
four units as on VBP} 600 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MCT L=20 W=20 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=lb171 lab=VDD}
C {lab_pin.sym} 1220 1930 0 1 {name=lb172 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=lb173 lab=VBT}
C {lab_pin.sym} 1220 1900 0 1 {name=lb174 lab=VDD}
T {VBT decap, 1200 um2 of gate as on VBP,
against the d2s kick} 1200 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lb175 lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=lb176 lab=ST}
C {lab_pin.sym} -20 2200 0 0 {name=lb177 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=lb178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 2200 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2170 0 1 {name=lb179 lab=ST}
C {lab_pin.sym} 140 2230 0 1 {name=lb180 lab=VSS}
C {lab_pin.sym} 100 2200 0 0 {name=lb181 lab=EA}
C {lab_pin.sym} 140 2200 0 1 {name=lb182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 2200 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 1 {name=lb183 lab=PG}
C {lab_pin.sym} 260 2230 0 1 {name=lb184 lab=VSS}
C {lab_pin.sym} 220 2200 0 0 {name=lb185 lab=ST}
C {lab_pin.sym} 260 2200 0 1 {name=lb186 lab=VSS}
T {start-up: MS3 is a weak pull-up (about 1 uA); MS2 holds ST low once EA
carries a VBE, and until then MS1 pulls PG low and turns the core on} 0 2260 0 0 0.2 0.2 {}
