# Matched groups of cfd_trimdac, with the tolerance of the DAC layout note. The cell is drawn
# flat, so a group's units are the VBP-gated fingers that share an inner drain net with the
# steering switch of their bit.
[[group]]
name = "binary groups about the centre unit"
tolerance_um = 0.2
devices = {bit5 = {gate = "VBP", next_to = "CODE5"}, bit4 = {gate = "VBP", next_to = "CODE4"}, bit3 = {gate = "VBP", next_to = "CODE3"}, bit2 = {gate = "VBP", next_to = "CODE2"}, bit1 = {gate = "VBP", next_to = "CODE1"}, bit0 = {gate = "VBP", next_to = "CODE0"}}
