cfd_trim search against a behavioural comparator
.include case.spice
.include cfd_logic.spice
.include cfd_tester.spice
.options num_threads=1

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vtest test 0 pwl(0 0 250n 0 251n {vdd} 4150n {vdd} 4151n 0)

* LOGIC AND TESTER
Vkeep keep 0 0
Varm arm 0 0
Xlogic clk test keep zc arm trim5 trim4 trim3 trim2 trim1 trim0
+ code5 code4 code3 code2 code1 code0 rnd wadj sdo vdd 0 cfd_logic
Xtester clk test sdo trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cfd_tester

* CHAIN STAND-IN
* The balance is in units of u, half an LSB, and goes through a matched line
* so that the comparator sees it chain_delay after CODE and RND change.
.func bit(node) {u(node - 0.5*vdd)}
Bbalance balance_source 0 V = 2*(offset_units - 64 - bit(v(rnd))
+ + 2*(32*bit(v(code5)) + 16*bit(v(code4)) + 8*bit(v(code3))
+ + 4*bit(v(code2)) + 2*bit(v(code1)) + bit(v(code0))))
Rsource balance_source balance_line 50
Tchain balance_line 0 balance 0 Z0=50 TD={chain_delay}
Rload balance 0 50

* FLIPPED SAMPLES
* ZC is inverted during two windows, so that single samples of a bit can be flipped.
Vflip flip 0 pwl(0 0 {flip1_start} 0 {flip1_start+1n} {vdd} {flip1_end} {vdd} {flip1_end+1n} 0
+ {flip2_start} 0 {flip2_start+1n} {vdd} {flip2_end} {vdd} {flip2_end+1n} 0)
Bzc zc 0 V = abs(u(v(balance)) - u(v(flip) - 0.5*vdd)) * vdd

.save v(clk) v(test) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rnd) v(wadj) v(sdo) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set wr_singlescale
set wr_vecnames
tran 1n 4300n
wrdata waves.txt v(clk) v(test) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rnd) v(wadj) v(sdo) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
