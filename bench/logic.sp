cfd_trim and the bench tester around the comparator and DAC model
* case.spice holds the chip (vos), the fused code, the TEST, KEEP and ARM waveforms, and the
* input noise or the balance steps and pulses at INP.
.include case.spice
.include cfd_logic.spice
.include cfd_tester.spice
.param vdd=1.8 lsb=0.125m
.csparam stop_time={stop}
.options num_threads=1

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* TEST CLOCK AND MODE
Vclk sclk 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
Rclk sclk clk 50
Rtest stest test 50
Rkeep skeep keep 50
Rarm sarm arm 50

* FUSED CODE
* d_cosim follows a static input only after an event, so TRIM steps to its code at 2 ns.
.func fused(bit) {floor(trim_code / 2**bit) - 2 * floor(trim_code / 2**(bit + 1))}
Vt5 st5 0 pwl(0 0 2n 0 3n {fused(5)*vdd})
Vt4 st4 0 pwl(0 0 2n 0 3n {fused(4)*vdd})
Vt3 st3 0 pwl(0 0 2n 0 3n {fused(3)*vdd})
Vt2 st2 0 pwl(0 0 2n 0 3n {fused(2)*vdd})
Vt1 st1 0 pwl(0 0 2n 0 3n {fused(1)*vdd})
Vt0 st0 0 pwl(0 0 2n 0 3n {fused(0)*vdd})
Rt5 st5 trim5 50
Rt4 st4 trim4 50
Rt3 st3 trim3 50
Rt2 st2 trim2 50
Rt1 st1 trim1 50
Rt0 st0 trim0 50

* COMPARATOR INPUTS AT THE BASELINE
* In test mode both inputs are shorted to VBL, and the noise source sits in series with INP.
* Without noise it carries the balance steps and the pulses that come with ARM.
Vbl sbl 0 0.6
Rinp sbl noisy 50
Rinn sbl inn 50

* COMPARATOR AND DAC MODEL
Nzcc inp inn code5 code4 code3 code2 code1 code0 rnd wadj zc vdd 0 zcc
.model zcc cfd_zcc_model lsb={lsb} vos={vos}

* LOGIC AND TESTER
xlogic clk test keep zc arm trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 rnd wadj
+ sdo vdd 0 cfd_logic
xtester clk test sdo fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 vdd 0 cfd_tester

.save v(clk) v(test) v(keep) v(arm) v(zc) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rnd) v(wadj) v(sdo) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0)
.control
pre_osdi $ROOT/build/model/cfd_zcc.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n $&stop_time
wrdata waves.dat v(clk) v(test) v(keep) v(arm) v(zc) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(rnd) v(wadj) v(sdo) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0)
quit
.endc
.end
