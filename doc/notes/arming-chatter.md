# Arming chatter on mismatch seeds

In the arming bench on 20 mismatch seeds at tt, two seeds gave a release equal to the threshold (3.596 and 3.597 mV on seed 1). ARM had toggled four or five times within 20 ns of its first rise on the slow ramp, so the first falling edge came from the chatter and not from the release. On the trailing edge of a pulse the same chatter could set the latch a second time.

## Cause

The hysteresis current was parked on VSS while HYS was low, so the node between the source and its two switches sat at 0 V. When HYS rose, that node was charged from OUTP through the switch before the source could do it, and OUTP dipped for a moment against the direction of the hysteresis. ARM fell, HYS fell, and the cycle repeated until the ramp had moved past the dip.

## Fix

The current is now moved between OUTN and OUTP instead of being switched on and off, so the node stays at the output level. Since moving it counts twice, the source was halved to about 0.6 µA, which keeps the hysteresis near 0.5 mV (0.47 mV at tt without mismatch). The 20 seeds now rise once each, with thresholds of 1.30 to 3.70 mV.

The figures come from `signoff sim signoff/cfd.toml arming --corner tt` on the schematic, before the fix and on the tree of commit 3dc929f after it.
