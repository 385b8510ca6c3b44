# Arming threshold at ff_hot and the output levels of the gain stages

Lowering the load resistors of the gain stages made the arming path faster at ff_hot, but the threshold there fell to 1.7 to 2.1 mV while tt stayed near 2.5 mV. In one case ARM idled high at ff_hot.

## Cause

cfd_d2s has a systematic offset that grows as its input common mode falls, most at ff_hot. Swept alone at a fixed common mode, its output switched at these input differences:

| Common mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 V | −18 mV | −3.6 mV | −55 mV |
| 0.3 V | −8.9 mV | −2.1 mV | −32 mV |
| 0.4 V | −5.4 mV | −1.7 mV | −18 mV |
| 0.5 V | −4.3 mV | −1.5 mV | −12 mV |

A lower load in front of it lowers its common mode and moves the arming threshold by that offset over the gain ahead of it, which is lowest at ff_hot.

At the same time the preamplifier cascodes were close to the linear region at ff_hot (VSD 0.14 V against a VDSsat of 0.17 V) with their gate at 0.40 V, which cut the first pole there to 70 MHz.

## Fix

The cfd_arm_gain loads are W=4 L=30, which keeps the gain-stage outputs near 0.3 V, and the threshold at the three corners within 0.1 mV of 2.5 mV. The cascode gate rose to about 0.49 V and the preamplifier's load drop fell, which leaves the cascodes 0.27 V at ff_hot against a VDSsat of 0.15 V.

The sweep comes from ngspice DC runs of cfd_d2s alone with the project's corner models, and the thresholds from the arming bench at each corner on the schematic.

## Own output stage

That offset of cfd_d2s also lowered the arming threshold at ff_hot by about 0.5 mV, and its 0.9 µm² mirror gave the largest share of the threshold spread there (arming mismatch note). The arming path now ends in its own cfd_arm_d2s, whose pair stays in saturation at a 0.3 V input common mode, and whose small designed offset holds the threshold within 0.03 mV of 2.4 mV over the corners (arming output stage note). The gain-stage loads and output levels above are unchanged.
