v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one R-C low-pass, about 202 Ohm and 12.4 pF (tau near 2.5 ns); the ladder's C, with R tuned to the ladder's crossing in the channel} 0 -300 0 0 0.3 0.3 {}
T {W=36 as in the ladder, so the two heads stay near 12 Ohm of the 202; L=21.1 sets the crossing} 0 -260 0 0 0.3 0.3 {}
T {eight 27.7 x 27.7 MIM units in parallel, the ladder's 12.4 pF, so kT/C at DEL and the load on IN match the ladder's} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=36 L=21.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C1 model=cap_mim_m3_1 W=27.7 L=27.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l4 lab=OUT}
C {lab_pin.sym} 200 180 0 0 {name=l5 lab=VSS}
