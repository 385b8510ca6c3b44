# Matched groups of cfd_testsw, with the tolerance from the layout note
[[group]]
name = "FRAC and DEL nfet switches"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {m3 = ["m3"], m5 = ["m5"]}

[[group]]
name = "FRAC and DEL pfet switches"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {m4 = ["m4"], m6 = ["m6"]}
