.subckt cfd_core IN VBL SGND OUT ZC ARM TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD
* The analog core: everything of the channel but the trim logic, whose nets CODE[5:0], RND,
* WADJ, TEST, ZC and ARM are its pins (the core needs no KEEP, which only the logic reads).
* Supplies split by what switches (supply split note): VDDA and VSSA feed the quiet stages,
* whose currents stay steady through a pulse (bias, test switches, DAC, first stage, gain stages,
* both comparators' output stages up to their inverters, and the arming path); VDDD and VSSD feed
* what switches its load rail to rail (the inverters that drive ZC and ARM, delay, latch).
* SGND returns the ladder, the divider and the arming pair. No bias line reaches the switching
* domain: the inverters take only the logic swing of their d2s stage (d2s split note).
* The instances keep the channel's order, since mismatch is drawn in netlist order.
xbias VBP VBN VBQ VBG VBT VDDA VSSA cfd_bias
xshaper IN VBL FRAC DEL TEST VDDA VSSA SGND cfd_shaper
xzcc FRAC DEL ZC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VBP VBQ VBG VBT VDDA VSSA VDDD VSSD cfd_zcc
xarm IN VBL ARM VBP VBQ VBT VDDA VSSA VDDD VSSD SGND cfd_arm
xdelay ZC ZCD VDDD VSSD cfd_delay
xlatch ARM ZC ZCD TEST OUT VDDD VSSD cfd_latch

* DECOUPLING
* Two damped cells across each pair, 41 pF behind 9.3 ohm each, near the characteristic
* impedance of the capacitors against the pair's two bonds, so that they do not ring with them;
* one cell a pair left 34 ps of crosstalk at ff_hot on the array bench (supply split and
* decoupling notes)
xdecap_a1 VDDA VSSA cfd_decap
xdecap_a2 VDDA VSSA cfd_decap
xdecap_d1 VDDD VSSD cfd_decap
xdecap_d2 VDDD VSSD cfd_decap

* ESTIMATED WIRE LOADS
* Wires between the blocks, until the core's macro draws them: the bias lines over the quiet
* domain's ground, the logic nets over the switching domain's
CW_core_vbp VBP VSSA 100f
CW_core_vbt VBT VSSA 100f
CW_core_vbq VBQ VSSA 60f
CW_core_vbg VBG VSSA 60f
CW_core_zc ZC VSSD 40f
CW_core_zcd ZCD VSSD 20f
CW_core_arm ARM VSSD 40f
CW_core_out OUT VSSD 30f
.ends cfd_core
