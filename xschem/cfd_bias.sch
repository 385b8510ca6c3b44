v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 -160 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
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
