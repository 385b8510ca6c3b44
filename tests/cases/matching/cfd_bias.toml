# Matched groups of cfd_bias, with the tolerance from the layout note
[[group]]
name = "VBP mirror"
kind = "centroid"
tolerance_um = 0.05
devices = {mp5 = ["mp5"], diodes = ["mp1", "mp2", "mp3", "mp4"]}

[[group]]
name = "VBN sinks"
kind = "centroid"
tolerance_um = 0.05
devices = {mn1 = ["mn1"], sinks = ["mn2", "mn3", "mn4", "mn5"]}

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
