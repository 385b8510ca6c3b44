Fixed delay's supply push: the shift of ZCD for a 10 mV, 1 ns dip of VDD - VSS at each phase
* cfd_delay as the core drives it: ZC from an ideal edge through 4.7 kOhm with 46 fF, and ZCD
* into 19 fF, the drawn wires of the core macro (core layout note). Each rail comes from its
* source through 2.35 ohm, so that the pair sees the 4.7 ohm of the channel's two decoupling
* cells across VDDD and VSSD (decoupling note). The dips are sources in series with the supply,
* one a run (bench/delay_push.control).
.options reltol=1e-5
.csparam push_vdd={vdd}
.csparam push_half={vdd / 2}

* SUPPLY, WITH THE DIPS IN SERIES
Vsup sup 0 {vdd}
Edd vdd_source sup udd 0 0
Rdd vdd_source vdd 2.35
Ess vss_source 0 uss 0 0
Rss vss_source vss 2.35
Vdd_dips udd 0 pwl(0 0 1 0)
Vss_dips uss 0 pwl(0 0 1 0)

* INPUT AND LOADS
Ein zc_source 0 uin 0 {vdd}
Vinput uin 0 pwl(0 0 1 0)
Rin zc_source zc 4.7k
Czc zc vss 46f
xdut zc zcd vdd vss cfd_delay
Czcd zcd vss 19f

.save v(zcd)
.control
.include bench/delay_push.control
.endc
.end
