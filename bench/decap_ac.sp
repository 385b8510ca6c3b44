cfd_decap impedance from VDD to VSS
.options num_threads=1

Vdd vdd 0 dc {vdd} ac 1
xdut vdd 0 cfd_decap

.control
ac lin 1 10meg 10meg
let cap_pf = 1e12 * imag(-i(vdd)) / (2 * pi * 10e6)
print cap_pf
ac lin 1 300meg 300meg
let res_ohm = real(-1 / i(vdd))
print res_ohm
.endc
.end
