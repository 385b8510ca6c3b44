cfd_divider current from VSS with every port at the baseline
* FRAC is held through 50 Ohm as well, as the test switches hold it to the
* driven VBL in test mode
.options num_threads=1

* BASELINE
Vbase base 0 0.6
Rin base in 50
Rbl base vbl 50
Rfrac base frac 50
Vss vss 0 0

xdut in frac vbl vss cfd_divider

.op
.control
run
let supply_na = abs(i(vss)) * 1e9
print supply_na
.endc
.end
