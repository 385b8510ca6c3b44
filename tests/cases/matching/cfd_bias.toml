# Matched groups of cfd_bias, with the tolerance from the layout note
[[group]]
name = "bandgap mirror"
kind = "centroid"
tolerance_um = 0.05
devices = {mpa = ["mpa1", "mpa2"], mpb = ["mpb1", "mpb2"], mpo = ["mpo1", "mpo2"]}

[[group]]
name = "bandgap pair"
kind = "centroid"
tolerance_um = 0.05
devices = {mna = ["mna1", "mna2"], mnb = ["mnb1", "mnb2"]}

[[group]]
name = "VBP and VBT sinks"
kind = "centroid"
tolerance_um = 0.05
devices = {mn1 = ["mn1"], vbp = ["mn2", "mn3", "mn4", "mn5"], vbt = ["mnt1", "mnt2", "mnt3", "mnt4"]}

[[group]]
name = "QA and QS loop"
kind = "centroid"
tolerance_um = 0.05
devices = {mq1 = ["mq1"], pair = ["mq2", "mq3", "mq4", "mq5"]}

[[group]]
name = "VBNQ sinks"
kind = "centroid"
tolerance_um = 0.05
devices = {mnq1 = ["mnq1_*"], mnq2 = ["mnq2_*"], mnq3 = ["mnq3_*"]}

[[group]]
name = "gain loop"
kind = "centroid"
tolerance_um = 0.05
devices = {mg1 = ["mg1"], pair = ["mg2a", "mg2b"]}

[[group]]
name = "VBNG sinks"
kind = "centroid"
tolerance_um = 0.05
devices = {mng1 = ["mng1_*"], mng2 = ["mng2_*"], mng3 = ["mng3_*"]}
