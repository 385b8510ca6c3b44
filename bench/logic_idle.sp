Routed trim logic alone in normal operation: mean supply current with CLK running
* KLU factors the extraction's coupled matrix in a fifth of the default solver's time
.options num_threads=1 klu

* SUPPLY THROUGH THE PACKAGE
* Only the switching pair feeds the logic, so the quiet pins and SGND end at their leads
Vsup vddb 0 {vdd}
.include bench/package.spice
xpackage vddb vdda vssa vddd vssd sgnd cfd_package

* NORMAL OPERATION
* TEST and KEEP low, code 32 fused, the comparator and the arming at rest, and the tester's
* 10 MHz clock still running
Vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Vtest test 0 0
Vkeep keep 0 0
Vzc zc 0 0
Varm arm 0 0
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

xdut clk test keep zc arm trim5 trim4 trim3 trim2 trim1 trim0
+ code5 code4 code3 code2 code1 code0 rnd wadj sdo vddd vssd cfd_logic

* DAC SWITCHES AND PAD
Ccode5 code5 0 20f
Ccode4 code4 0 20f
Ccode3 code3 0 20f
Ccode2 code2 0 20f
Ccode1 code1 0 20f
Ccode0 code0 0 20f
Crnd rnd 0 20f
Cwadj wadj 0 20f
Csdo sdo 0 50f

* Two whole periods after one to settle. The steps are left to the clock's edges, since
* between them only leakage flows.
.tran 1n 320n 0 5n
.save i(vsup)
.control
run
meas tran supply_mean avg i(vsup) from=120n to=320n
let supply_ua = -1e6 * supply_mean
print supply_ua
.endc
.end
