Fixed delay's supply push: the shift of ZCD for a 10 mV, 1 ns dip of VDD - VSS at each phase
* cfd_delay as the core drives it: ZC from an ideal edge through 4.7 kOhm with 46 fF, and ZCD
* into 19 fF, the drawn wires of the core macro (core layout note). The supply comes through the
* package with the channel's two decoupling cells across VDDD and VSSD, as their 82 pF behind
* 4.65 ohm (decoupling note), and the dips are sources in series between them and the delay's
* pins, one a run (bench/delay_push.control).
.options reltol=1e-5
.csparam push_vdd={vdd}
.csparam push_half={vdd / 2}

* SUPPLY, WITH THE DIPS IN SERIES
Vsup vddb 0 {vdd}
.include bench/package.spice
xpackage vddb vdda vssa vddd vssd sgnd cfd_package
Rdecap vddd decap 4.65
Cdecap decap vssd 82p
Edd vdd vddd udd 0 0
Ess vss vssd uss 0 0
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
