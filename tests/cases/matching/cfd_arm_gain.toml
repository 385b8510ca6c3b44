# Matched groups of cfd_arm_gain, with the tolerance from the layout note
[[group]]
name = "input pair"
kind = "centroid"
tolerance_um = 0.05
devices = {ma = ["ma_*"], mb = ["mb_*"]}

[[group]]
name = "loads"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {rp = ["rp"], rn = ["rn"]}

[[group]]
name = "neutralization capacitors"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {cnp = ["cnp"], cnn = ["cnn"]}
