cfd_trim with TEST low, fused code on TRIM
.include case.spice
.include cfd_logic.spice
.options num_threads=1

* SUPPLY AND STIMULUS
* CLK stays low until 300 ns, so the first TRIM value is read before any clock edge.
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 300n 1n 1n 49n 100n)
Vtest test 0 0
Vzc zc 0 pwl(0 0 500n 0 501n {vdd})
Vtrim5 trim5 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Vtrim4 trim4 0 pwl(0 0 600n 0 601n {vdd})
Vtrim3 trim3 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Vtrim2 trim2 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Vtrim1 trim1 0 pwl(0 0 600n 0 601n {vdd})
Vtrim0 trim0 0 pwl(0 {vdd} 600n {vdd} 601n 0)

* LOGIC
Vkeep keep 0 0
Varm arm 0 0
Xlogic clk test keep zc arm trim5 trim4 trim3 trim2 trim1 trim0
+ code5 code4 code3 code2 code1 code0 rnd wadj sdo vdd 0 cfd_logic

.save v(clk) v(test) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rnd) v(wadj) v(sdo) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set wr_singlescale
set wr_vecnames
tran 1n 1000n
wrdata waves.txt v(clk) v(test) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rnd) v(wadj) v(sdo) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
