# Matched groups of cfd_d2s, with the tolerance from the layout note
[[group]]
name = "input pair"
kind = "centroid"
tolerance_um = 0.05
devices = {m1 = ["m1a", "m1b"], m2 = ["m2a", "m2b"]}

[[group]]
name = "mirror"
kind = "centroid"
tolerance_um = 0.05
devices = {m3 = ["m3a", "m3b"], m4 = ["m4a", "m4b"]}
