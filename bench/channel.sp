Whole channel: test-mode search, fused code, amplitude sweep
* Pulses 100 ns apart: the channel is back at its baseline well within 100 ns of the 500 mV
* pulse. The first comes 0.5 us after TEST falls and the found code reaches the DAC, because
* the DAC's switching kicks VBP, which then settles for about 0.4 us (bench CPU time note).
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include bench/sweep.spice
.control
.include bench/search.control
.include bench/sweep.control
let code = $found
print code
.endc
.end
