cfd_lumped current from VSS with every port at the baseline
* OUT is held through 50 Ohm as well, as the test switches hold DEL to the
* driven VBL in test mode
.options num_threads=1

* BASELINE
Vbase base 0 0.6
Rin base in 50
Rout base out 50
Vss vss 0 0

xdut in out vss cfd_lumped

.op
.control
run
let supply_na = abs(i(vss)) * 1e9
print supply_na
.endc
.end
