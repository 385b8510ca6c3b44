# The kit's analog pad with ESD, extracted from its own layout into the current folder. Its
# netlist in the kit cannot be used, because it gives each diode 1e12 times its area.
set pad_cell sky130_ef_io__analog_esd_pad

drc off
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/mag
load $pad_cell -silent
select top cell

# EXTRACTION
# The diodes come out in the units of .option scale, which the generator reads
extract path [pwd]
extract all
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice scale on
ext2spice -o [pwd]/$pad_cell.spice
quit -noprompt
