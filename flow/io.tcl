# PINS OF CFD_TRIM
# The pins that face the core sit on the west edge in the order of the core's
# east-edge group, north first, at the core's 3 um pitch as near as the met3
# tracks allow, so that the wires between the two blocks run straight or jog
# by less than a track. The rest face the readout chip's digital side on the
# east edge. The flow sources this file inside a procedure, so nothing here is
# global.
proc cfd_place_column {pins x pitch} {
  set middle 38.42 ;# a met3 track near the die's middle
  set top [expr {$middle + ([llength $pins] - 1) / 2 * $pitch}]
  set index 0
  foreach pin $pins {
    place_pin -pin_name $pin -layer met3 -pin_size {1.0 0.3} \
      -location [list $x [expr {$top - $index * $pitch}]] -force_to_die_boundary
    incr index
  }
}

set cfd_die [ord::get_die_area]
cfd_place_column {WADJ RND CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] ZC ARM TEST} [lindex $cfd_die 0] 3.0
cfd_place_column {SDO CLK KEEP TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]} [lindex $cfd_die 2] 2.72
