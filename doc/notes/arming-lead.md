# Arming lead at 5 mV

With ARM_D set about 1.9 ns behind ARM, ARM_D rose after ZCD at 5 mV and OUT followed ARM_D (lead −0.01 ns at tt, −0.84 ns at ff_hot), which adds walk at the smallest pulse. The limit on the other side is a large pulse with ZC high at baseline: ARM_D must rise after the negative lobe has pulled ZC low.

## Fix

Once the comparator chain was made faster, ZC fell 1.1 to 1.8 ns after the start of a large pulse while ARM rose after 2 ns or more, so ARM_D needs very little extra delay. It is now about 0.3 ns behind ARM and the arming threshold was lowered to about 2.4 mV at tt. A later halving of the divider slowed arming again, which the longer Δ of the delay note made up. The lead at 5 mV is given in the README.

The figures before the fix come from `signoff sim` channel runs on the schematic during design, at states that were not committed.
