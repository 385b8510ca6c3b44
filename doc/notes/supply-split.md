# Supply split

A readout chip shares its supply bonds between channels, so the channel's supplies are split by what their currents do. The quiet pair, VDDA and VSSA, feeds the stages whose currents stay steady through a pulse. The switching pair, VDDD and VSSD, feeds what drives its load rail to rail. SGND stays the shaper's own ground, one bond a channel (real supply note).

| Pin pair | Blocks |
|---|---|
| VDDA, VSSA | cfd_bias, cfd_testsw, cfd_trimdac, cfd_zcc_pre, the five cfd_gain stages, the arming preamplifier's VDD, both cfd_arm_gain stages, and in cfd_d2s and cfd_arm_d2s the pair, the mirror and the second stage |
| VDDD, VSSD | the output inverters of cfd_d2s and cfd_arm_d2s (pins VDDO and VSSO of those leaves), cfd_delay, cfd_latch, cfd_logic |
| SGND | cfd_ladder, cfd_divider, the arming pair of cfd_arm_pre |

No bias line crosses into the switching domain. The d2s output inverters take only the logic swing of their own second stage, and the delay, the latch and the logic take no bias at all. Every bench's package (bench/package.spice) feeds each of the five pins through 1 nH and 0.2 Ω from the board. The array bench (bench/array.sp) shares each supply pair between four channels (cfd_shared_bonds) and gives every channel its own SGND bond and baseline source.

## The array bench

Four nominal channels from the leaves' merged extractions hold code 32 from the operating point with TEST low. Channel 1, the victim, takes a 5 mV pulse in every window, and channels 2 to 4 take 500 mV pulses at one offset a window. A reference window before the offsets and one after them carry the neighbours' sources with every offset's breakpoints at zero amplitude, and each window of an offset carries the other offsets' breakpoints too, so every window has the same breakpoints. The shift is the victim's OUT delay in a window less the mean of the two references, read with a 100 ps step from 5 ns before the victim's pulse to 27 ns after it. The two references agree within 4 ps in every run below, which is also about the reading's resolution.

bench/array_logic.spice stands in for the logic. Four d_cosim instances of one library share one model, so that only the last instance's outputs follow its inputs (checked with four copies of cfd_logic at ranks 1 to 4, where copies of the library under four file names did follow their own TRIM). d_cosim's outputs also start at 0 at the operating point, so the code would reach the DAC during the run. With CLK stopped and TEST low the logic holds its outputs, and the stand-in drives them from TRIM at the logic's own levels.

## Why the split is where it is

{RESULTS}
