Supply current of the whole channel at a steady baseline
* Probe units copy VBP, VBQ and VBG through followers of the bench's own, so the current is
* only reported when every reference is within 20 % of its design value.
.include bench/flavour.spice
.options num_threads=1
.include build/core/cfd_core.leaves.spice
.include spice/cfd_channel.spice
.include spice/cfd_logic.spice
.include bench/supply.spice
.end
