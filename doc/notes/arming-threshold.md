# Arming threshold from the finger ratio

The built-in threshold of cfd_arm_pre is the balance of a pair whose two sides differ only in their number of fingers, so in weak inversion it is n kT/q ln(ratio). With 14 and 13 fingers of W=250 L=0.5 the architecture document expected 2.6 mV, and the arming bench gave 4.2 mV at tt. The pair runs at about 0.08 µA/µm, which is near but not inside weak inversion, and n came out near 2.2 instead of 1.3.

## Fix

We kept the area of at least 1600 µm² a side and moved to 25 and 24 fingers of W=160 L=0.5, which gave 2.42 mV at tt, 2.13 mV at ss_cold and 2.20 mV at ff_hot in the arming bench without mismatch, and 1.19 to 3.60 mV over the 20 seeds at tt, in the signoff run on commit b7e9f8e. The ff_hot figure sits below tt against the kT/q trend, because the ff devices and the bias move the current density. The figures of the present design are in the README. Fingers of L=1 or L=2 at the same area raised the threshold to 3.2 and 4.2 mV and slowed the stage through their larger drain and overlap capacitance, so they were dropped.

The hysteresis source started at 3.7 µA and gave 1.1 mV. It is now W=0.5 L=1, about 1.2 µA.
