Whole channel with code 32 held on TRIM: amplitude sweep from the operating point
* The channel bench's sweep with no search before it: TRIM carries code 32 from 20 ns, TEST
* clears the latch, and the nine pulses follow from 0.6 us, as in the channel bench after its
* search. On the nominal chip, where the search finds 32, it gives the channel bench's figures
* (process spread note).
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice
.param b5=1
.control
.include bench/held.control
.include bench/sweep.control
.endc
.end
