# Matched groups of cfd_gain, with the tolerance from the layout note
[[group]]
name = "input pair"
kind = "centroid"
tolerance_um = 0.05
devices = {m1 = ["m1a", "m1b"], m2 = ["m2a", "m2b"]}

[[group]]
name = "loads"
kind = "mirror"
axis = "horizontal"
at_um = 7.8            # midway between the two load rows
tolerance_um = 0.05
devices = {r1 = ["r1"], r2 = ["r2"]}
