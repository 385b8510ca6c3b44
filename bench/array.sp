Four channels on shared supply bonds: the shift of a 5 mV edge by three neighbours' 500 mV pulses
* Four nominal channels, every leaf from its merged extraction, with code 32 held on TRIM from
* the operating point and TEST low, so that no search runs (bench/array_logic.spice stands in
* for the logic, for the reason written there). The four share each supply bond pair
* (cfd_shared_bonds), and each has its own IN and VBL sources, SGND bond and 0.2 pF on OUT.
* Channel 1 takes a 5 mV pulse in every window and channels 2 to 4 take 500 mV pulses at one
* offset a window, between two reference windows whose neighbour source carries the same
* breakpoints at zero amplitude (bench/array_pulses.spice).
.include bench/array_pulses.spice
.include bench/array.spice
.end
