shaper
Vin in 0 0.6
Vbl vbl 0 0.6
xd in frac vbl 0 cfd_divider
.control
op
print v(frac)
.endc
.end
