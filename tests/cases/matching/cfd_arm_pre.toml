# Matched groups of cfd_arm_pre, with the tolerances of the arming layout note
[[group]]
name = "input pair"
tolerance_um = 0.05
devices = {ma = {instances = ["pair_*"], gate = "IN"}, mb = {instances = ["pair_*"], gate = "VBL"}}

[[group]]
name = "loads"
tolerance_um = 0.05
devices = {rp = ["rpa", "rpb"], rn = ["rna", "rnb"]}

[[group]]
name = "offset sinks about the mirror"
tolerance_um = 0.05
miss = "the row of small devices moves a device on where its landing would meet a column from above, which leaves the sinks' centroid 0.40 um from the mirror's"
devices = {msp = ["mspa", "mspb"], msn = ["msna", "msnb"], md = ["md"]}

[[group]]
name = "cascodes"
kind = "mirror"
axis = "vertical"
at_um = 0.0
tolerance_um = 0.05
devices = {mcp = ["mcp"], mcn = ["mcn"]}
