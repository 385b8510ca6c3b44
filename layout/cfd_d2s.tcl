# SIZES
array set size {
    pair_w 10   pair_l 0.35  pair_nf 1
    mirror_w 3  mirror_l 0.15  mirror_nf 1
    m7_w 2
    m6_w 3.7
    res_l 30
}
set ring_w 0.6

source layout/device_procs.tcl
source layout/stage_procs.tcl

cellname rename (UNNAMED) cfd_d2s
load cfd_d2s
units microns
drc off
snap internal

d2s_stage size

select top cell
gds write build/layout/cfd_d2s.gds
lef write build/layout/cfd_d2s.lef -hide
quit -noprompt
