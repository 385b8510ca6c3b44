# Matched groups of cfd_zcc_pre, with the tolerances of its layout note
[[group]]
name = "input pair"
tolerance_um = 0.05
devices = {m1 = {instances = ["pair_*"], gate = "INP"}, m2 = {instances = ["pair_*"], gate = "INN"}}

[[group]]
name = "loads with their DAC taps"
tolerance_um = 0.05
devices = {r1 = ["r1a", "r1b"], r2 = ["r2a", "r2b"]}

[[group]]
name = "output capacitors to ground"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {c2 = ["c2"], c3 = ["c3"]}
