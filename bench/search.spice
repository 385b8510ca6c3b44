* Supply, test clock, TEST, fused code and tester for a search at 27 C and 1.8 V followed
* by a second analysis at the corner. The tester reads the code from SDO onto its own pins,
* and the bench fuses it onto TRIM through b5 to b0. A tester waits the 2 us that the start-up
* rows allow after power-up, so the search starts from the settled operating point and
* TEST rises at 0.2 us. CLK stops in the second analysis once the code is fused.
.param search=1 vsup=1.8 test_on=0.2u test_off=4.1u ttrim=350n tclock=5n
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
* KEEP, low for the fused code; d_cosim takes a static input only after an event, so it steps
.param keep=0 tkeep=10n
* the search analysis ends 50 ns before TEST falls, when the tester holds the code
.csparam tsearch={test_off-50n}
.csparam vcorner={vdd}
.include bench/cfd_tester.spice

* SUPPLY
Vsup vsup 0 {vsup}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package

* TEST CLOCK AND MODE
Vclk sclk 0 pulse(0 {vdd} {tclock} 1n 1n 49n 100n)
Rclk sclk clk 50
Vtest stest 0 pwl(0 0 {test_on} 0 {test_on+1n} {vdd} {test_off} {vdd} {test_off+1n} 0)
Rtest stest test 50
Vkeep skeep 0 pwl(0 0 {tkeep} 0 {tkeep+1n} {keep*vsup})
Rkeep skeep keep 50

* FUSED CODE
Vt5 trim5 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b5*vdd})
Vt4 trim4 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b4*vdd})
Vt3 trim3 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b3*vdd})
Vt2 trim2 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b2*vdd})
Vt1 trim1 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b1*vdd})
Vt0 trim0 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {b0*vdd})

* TESTER
xtester clk test sdo fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 vddb 0 cfd_tester
