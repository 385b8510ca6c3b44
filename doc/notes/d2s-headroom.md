# d2s input pair in triode

The first cfd_d2s had an nfet_01v8 mirror of W=4 L=0.5. At its 65 µA a side the mirror needed a VGS of 0.87 V, while the lvt pair sat on a 0.25 V input common mode with its source near 0.93 V. The pair on the diode side was left with a VSD of 57 mV against a VDSsat of 0.29 V, so the stage had little gain and a slow, offset-prone output.

## Fix

The mirror became nfet_01v8_lvt, which puts the diode near 0.6 V and leaves the pair about 0.18 V of VSD at tt. Later, for speed, the pair was cut to W=20 L=0.35 and the mirror to W=6 L=0.15, since the offset of this stage is divided by the whole gain ahead of it.

The figures are operating points from a development deck of the comparator chain on the schematic at tt, at a state that was not committed.
