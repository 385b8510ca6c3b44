.subckt cfd_channel IN VBL OUT CLK TEST KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SDO VDDA VSSA VDDD VSSD SGND
* The analog core and the trim logic beside it; the logic runs on the switching pair.
xcore IN VBL SGND OUT ZC ARM TEST CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ VDDA VSSA VDDD VSSD cfd_core
xlogic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDDD VSSD cfd_logic
.ends cfd_channel
