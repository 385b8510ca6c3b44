Ten fingers of the trim DAC's unit source, separate and merged
* One unit is pfet_01v8 W = 1.585 um, L = 4 um. The ten fingers are written three ways: ten
* instances, one instance of W = 15.85 um with nf = 10, and one of W = 1.585 um with m = 10.
* A unit of its own, diode-connected on 0.5 uA, sets the gate, and the drains sit at the
* first stage's taps. Each case is one operating point at 1.8 V, and the last one is the
* corner's own supply and temperature.
.options num_threads=1
.csparam vcorner={vdd}

Vdd vdd 0 1.8
Iref vbp 0 0.5u
Xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
Vsep dsep 0 0.01
Vnf dnf 0 0.01
Vmult dmult 0 0.01

* TEN INSTANCES
X1 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X2 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X3 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X4 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X5 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X6 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X7 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X8 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X9 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445
X10 dsep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445

* SUMMED WIDTH WITH nf, AND ONE FINGER WITH m
Xnf dnf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.85 l=4 nf=10 ad=4.5965 as=6.8155 pd=37.5 ps=24.45
Xmult dmult vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.585 l=4 ad=0.45965 as=0.68155 pd=3.75 ps=2.445 mult=10 m=10

* signoff runs a bench only around a cell of its configuration, so the DAC sits here
* switched off
xdac 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 cfd_trimdac

.control
set corner_temp = $temp
let corner_vdd = vcorner
set corner_supply = "$&corner_vdd"
let index = 0
foreach temperature -20 27 85 $corner_temp
  option temp=$temperature
  if index = 3
    alter vdd dc = $corner_supply
  end
  op
  let unit_ua = i(vsep) / 10 * 1e6
  let nf_pct = (i(vnf) / i(vsep) - 1) * 100
  let mult_pct = (i(vmult) / i(vsep) - 1) * 100
  echo "case $&index at $temperature C"
  print unit_ua nf_pct mult_pct
  destroy
  let index = index + 1
end
.endc
.end
