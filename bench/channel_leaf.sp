Whole channel with one drawn leaf: test-mode search, fused code, amplitude sweep
* bench/channel.sp for the configuration of one drawn cell. signoff supplies that cell from
* its extraction and drops its copy below, and every other leaf is simulated from its schematic.
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include spice/cfd_shaper.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice

* LEAVES FROM THEIR SCHEMATICS
.subckt cfd_ladder IN OUT VSS
.include build/xschem/cfd_ladder.spice
.ends cfd_ladder

.subckt cfd_divider IN FRAC VBL VSS
.include build/xschem/cfd_divider.spice
.ends cfd_divider

.subckt cfd_testsw FRAC DEL VBL TEST VDD VSS
.include build/xschem/cfd_testsw.spice
.ends cfd_testsw

.subckt cfd_zcc_pre INP INN OUTP OUTN TRP TRN VBP VDD VSS
.include build/xschem/cfd_zcc_pre.spice
.ends cfd_zcc_pre

.subckt cfd_gain INP INN OUTP OUTN VBG VDD VSS
.include build/xschem/cfd_gain.spice
.ends cfd_gain

.subckt cfd_d2s INP INN OUT VBP VDD VSS
.include build/xschem/cfd_d2s.spice
.ends cfd_d2s

.subckt cfd_delay A Y VDD VSS
.include build/xschem/cfd_delay.spice
.ends cfd_delay

.subckt cfd_arm_pre IN VBL OUTP OUTN HYS VBP VBQ VDD VSS
.include build/xschem/cfd_arm_pre.spice
.ends cfd_arm_pre

.subckt cfd_arm_gain INP INN OUTP OUTN VBP VDD VSS
.include build/xschem/cfd_arm_gain.spice
.ends cfd_arm_gain

.subckt cfd_arm_d2s INP INN OUT VBP VDD VSS
.include build/xschem/cfd_arm_d2s.spice
.ends cfd_arm_d2s

.subckt cfd_latch ARM ZC ZCD TEST OUT VDD VSS
.include build/xschem/cfd_latch.spice
.ends cfd_latch

.subckt cfd_trimdac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ TRP TRN VBP VDD VSS
.include build/xschem/cfd_trimdac.spice
.ends cfd_trimdac

.subckt cfd_bias VBP VBN VBQ VBG VDD VSS
.include build/xschem/cfd_bias.spice
.ends cfd_bias

.control
.include bench/search.control
.include bench/sweep.control
let code = $found
print code
.endc
.end
