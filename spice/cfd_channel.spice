.subckt cfd_channel IN VBL OUT CLK TEST KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SDO VDDA VSSA VDDD VSSD SGND
* Supplies split by what switches (supply split note): VDDA and VSSA feed the quiet stages,
* whose currents stay steady through a pulse (bias, test switches, DAC, first stage, gain stages,
* both comparators' output stages up to their inverters, and the arming path); VDDD and VSSD feed
* what switches its load rail to rail (the inverters that drive ZC and ARM, delay, latch, logic).
* SGND returns the ladder, the divider and the arming pair. No bias line reaches the switching
* domain: the inverters take only the logic swing of their d2s stage (d2s split note).
xbias VBP VBN VBQ VBG VBT VDDA VSSA cfd_bias
xshaper IN VBL FRAC DEL TEST VDDA VSSA SGND cfd_shaper
xzcc FRAC DEL ZC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VBP VBQ VBG VBT VDDA VSSA VDDD VSSD cfd_zcc
xarm IN VBL ARM VBP VBQ VBT VDDA VSSA VDDD VSSD SGND cfd_arm
xdelay ZC ZCD VDDD VSSD cfd_delay
xlatch ARM ZC ZCD TEST OUT VDDD VSSD cfd_latch
xlogic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDDD VSSD cfd_logic

* DECOUPLING
* Two damped cells across each pair, 82 pF behind 4.7 ohm, near the characteristic impedance of
* the capacitor against the pair's two bonds, so that it does not ring with them; one cell a pair
* left 34 ps of crosstalk at ff_hot on the array bench (supply split and decoupling notes)
xdecap_a1 VDDA VSSA cfd_decap
xdecap_a2 VDDA VSSA cfd_decap
xdecap_d1 VDDD VSSD cfd_decap
xdecap_d2 VDDD VSSD cfd_decap

* ESTIMATED WIRE LOADS
* Wires between the blocks, until the core's macro draws them: the bias lines over the quiet
* domain's ground, the logic nets over the switching domain's
CW_channel_vbp VBP VSSA 100f
CW_channel_vbt VBT VSSA 100f
CW_channel_vbq VBQ VSSA 60f
CW_channel_vbg VBG VSSA 60f
CW_channel_zc ZC VSSD 40f
CW_channel_zcd ZCD VSSD 20f
CW_channel_arm ARM VSSD 40f
CW_channel_out OUT VSSD 30f
.ends cfd_channel
