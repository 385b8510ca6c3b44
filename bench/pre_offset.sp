First-stage input offset, drawn cfd_zcc_pre loaded by one cfd_gain
* The inputs sweep differentially about the 0.6 V baseline through the shaper's
* 50 Ohm source impedance. The DAC taps carry no current at code 32, so TRP and TRN
* are left to the loads.
.include bench/flavour.spice
.options num_threads=1
.param vcm=0.6 rsource=50

* CELLS NOT DRAWN
* The gain stage and the bias are simulated from their schematic netlists.
.subckt cfd_gain INP INN OUTP OUTN VBG VDD VSS
.include build/xschem/cfd_gain.spice
.ends cfd_gain

.subckt cfd_bias VBP VBN VBQ VBG VBT VDD VSS
.include build/xschem/cfd_bias.spice
.ends cfd_bias

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vddb 1
.include bench/package.spice
xpackage vddb vdd vss vddd vssd sgnd cfd_package
xbias vbp vbn vbq vbg vbt vdd vss cfd_bias

* INPUTS
Vcm cm 0 {vcm}
Vdiff vd 0 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rp sp inp {rsource}
Rn sn inn {rsource}

* FIRST STAGE AND ITS LOAD
xpre inp inn o1p o1n trp trn vbq vdd vss cfd_zcc_pre
xgain o1p o1n o2p o2n vbg vdd vss cfd_gain

.control
* cfd_bias takes gmin stepping at every DC point, so the sweep is coarse. The
* stage is linear enough that interpolating 2 mV steps moves the offset by under 0.01 uV.
dc Vdiff -10m 10m 2m
let vin = v(inp) - v(inn)
let vout = v(o1p) - v(o1n)
meas dc vbal find vin when vout=0
let offset_mv = vbal * 1000
print offset_mv
.endc
.end
