Whole channel with the arming threshold at an edge of its spread
* The held-code channel deck on the nominal chip, with a source in series with the arming pair's
* input that puts the threshold at the centre plus (edge = 1) or minus (edge = -1) three sigma of
* the corner's spread on many seeds (bench/arm_edges.spice, make arming-edges). The source is in
* this bench's copy of the channel level only, written from spice/cfd_channel.spice by make
* netlists, and moves nothing but the arming threshold. The arming bench reads the threshold
* that the same source gives. The search finds code 32 at both edges of every corner, so TRIM
* holds it and no search runs (process spread note).
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include bench/arm_edges.spice
.include build/bench/cfd_channel_edge.spice
.include bench/sweep.spice
.param b5=1
.control
.include bench/held.control
.include bench/sweep.control
.endc
.end
