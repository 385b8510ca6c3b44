v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fraction f = 0.25 from four equal units, three above FRAC and one below} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=FRAC}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VBL}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=22.92 L=2.24 model=res_high_po spiceprefix=X mult=1}
T {unit of 50 Ohm, wide so the heads match and FRAC sees only 37.5 Ohm of thermal noise} 20 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2 W=22.92 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 lab=A1}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=22.92 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=A2}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=FRAC}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4 W=22.92 L=2.24 model=res_high_po spiceprefix=X mult=1}
T {bottom unit, returned to the baseline, not to VSS} 320 40 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=VBL}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=FRAC}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {12 x 12 MIM, 0.29 pF at FRAC: the fraction stays fast, which steepens the crossing at 5 mV; a 3 pF cap here lost more slope than it saved in noise} 420 40 0 0 0.25 0.25 {}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=FRAC}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=VSS}
