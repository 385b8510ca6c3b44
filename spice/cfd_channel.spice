.subckt cfd_channel IN VBL OUT CLK TEST KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SDO VDD VSS SGND
xbias VBP VBN VBQ VBG VBT VDD VSS cfd_bias
xshaper IN VBL FRAC DEL TEST VDD VSS SGND cfd_shaper
xzcc FRAC DEL ZC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VBP VBQ VBG VBT VDD VSS cfd_zcc
xarm IN VBL ARM VBP VBQ VBT VDD VSS SGND cfd_arm
xdelay ZC ZCD VDD VSS cfd_delay
xlatch ARM ZC ZCD TEST OUT VDD VSS cfd_latch
xlogic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDD VSS cfd_logic

* ESTIMATED WIRE LOADS
* Wires between the blocks, until the core's macro draws them
CW_channel_vbp VBP VSS 100f
CW_channel_vbt VBT VSS 100f
CW_channel_vbq VBQ VSS 60f
CW_channel_vbg VBG VSS 60f
CW_channel_zc ZC VSS 40f
CW_channel_zcd ZCD VSS 20f
CW_channel_arm ARM VSS 40f
CW_channel_out OUT VSS 30f
.ends cfd_channel
