* The readout chip's analog pad with ESD, cfd_pad from Magic's extraction of the kit's layout
* (make pad), for IN and VBL. Its diodes return to the IO ring's own supplies, VDDIO at 3.3 V and
* VSSIO on the board's ground, both quiet at the pad's frequencies (pad capacitance note).
.include build/pad/cfd_pad.spice
.param vddio=3.3
Vddio vddio 0 {vddio}
