# A conb_1 beside some cells leaves an npc gap under the 0.27 um spacing, so it
# is kept one site clear on each side before every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
