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
T {input pair, 4800/1.5 um in 192 fingers of 25 um, 7200 um2 a side for about 0.18 mV} 0 -620 0 0 0.25 0.25 {}
T {of offset sigma at the pins; one instance a side, whose mismatch the kit scales by its whole area} 0 -595 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MA L=1.5 W=4800 nf=192 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 -450 0 0 {name=l7 lab=DP}
C {lab_pin.sym} 20 -480 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MB L=1.5 W=4800 nf=192 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=VBL}
C {lab_pin.sym} 20 90 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=TAIL}
T {cascodes keep the pair's drain capacitance off the outputs} 2000 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -480 0 0 {name=MCP L=0.35 W=400 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -480 0 0 {name=l13 lab=VC}
C {lab_pin.sym} 2020 -510 0 0 {name=l14 lab=DP}
C {lab_pin.sym} 2020 -450 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 2020 -480 0 0 {name=l16 lab=DP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -480 0 0 {name=MCN L=0.35 W=400 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 -480 0 0 {name=l17 lab=VC}
C {lab_pin.sym} 2180 -510 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 2180 -450 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 2180 -480 0 0 {name=l20 lab=DN}
T {cascode gate, one VBP unit into res_high_po, about 0.45 V; L=124 leaves the pair 0.2 V of VSD at ff_hot, where 0.16 V let the cascodes' mismatch reach the threshold} 2000 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=MV L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -260 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 2020 -290 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2020 -230 0 0 {name=l23 lab=VC}
C {lab_pin.sym} 2020 -260 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2160 -260 0 0 {name=RV W=1 L=124 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -290 0 0 {name=l25 lab=VC}
C {lab_pin.sym} 2160 -230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2140 -260 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -260 0 0 {name=MCV L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -260 0 0 {name=l28 lab=VC}
C {lab_pin.sym} 2340 -290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2340 -230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2340 -260 0 0 {name=l31 lab=VSS}
T {loads: res_high_po with nfet sinks that take part of the pair current, for a gain near 8} 2000 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RP W=17 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 2000 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=RN W=17 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 2160 30 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 2140 0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MQ L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 0 0 0 {name=l38 lab=VBQ}
C {lab_pin.sym} 2340 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2340 30 0 0 {name=l40 lab=SB}
C {lab_pin.sym} 2340 0 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=MD L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 2500 -30 0 0 {name=l43 lab=SB}
C {lab_pin.sym} 2500 30 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 2500 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MSP L=6 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 2020 130 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 2020 190 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2020 160 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MSN L=6 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 280 0 0 {name=l50 lab=SB}
C {lab_pin.sym} 2020 250 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 2020 310 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2020 280 0 0 {name=l53 lab=VSS}
T {designed offset: a VBP current into OUTN over the pair's gm, flat over the corners; W=12.1 centres the threshold near 2.4 mV with cfd_arm_d2s} 2000 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 520 0 0 {name=MO L=3.7 W=12.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 2020 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 550 0 0 {name=l56 lab=OUTN}
C {lab_pin.sym} 2020 520 0 0 {name=l57 lab=VDD}
T {hysteresis source, moved from OUTN to OUTP while HYS is high} 2000 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MH L=2.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 720 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2020 690 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2020 750 0 0 {name=l60 lab=HD}
C {lab_pin.sym} 2020 720 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 720 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 720 0 0 {name=l62 lab=HYS}
C {lab_pin.sym} 2180 690 0 0 {name=l63 lab=HD}
C {lab_pin.sym} 2180 750 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 2180 720 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 720 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 720 0 0 {name=l66 lab=HYSB}
C {lab_pin.sym} 2340 690 0 0 {name=l67 lab=HD}
C {lab_pin.sym} 2340 750 0 0 {name=l68 lab=OUTN}
C {lab_pin.sym} 2340 720 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2480 720 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 720 0 0 {name=l70 lab=HYS}
C {lab_pin.sym} 2500 690 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2500 750 0 0 {name=l72 lab=HYSB}
C {lab_pin.sym} 2500 720 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 720 0 0 {name=l74 lab=HYS}
C {lab_pin.sym} 2660 690 0 0 {name=l75 lab=HYSB}
C {lab_pin.sym} 2660 750 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2660 720 0 0 {name=l77 lab=VSS}
