Four channels on shared supply bonds: the neighbours' offset scanned about the victim's edge
* The array bench with the offsets of build/bench/array_scan_pulses.spice (make array-scan).
.include build/bench/array_scan_pulses.spice
.include bench/array.spice
.end
