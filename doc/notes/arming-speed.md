# Arming delay at 5 mV

The larger pair made the arming path slower. We measured the delay from the start of a 5 mV pulse to ARM at half the supply, with the shaper on the pins:

| Design | tt | ss_cold | ff_hot |
|---|---|---|---|
| finger-ratio pair, 1920 µm², two cfd_gain | 7.46 ns | 6.96 ns | 6.37 ns |
| 6000 µm² pair, resistor loads with sinks, no cascode | 12.0 ns | missed | 10.6 ns |
| 7200 µm² pair with cascodes, 48 instances a side | 8.89 ns | 8.74 ns | 9.39 ns |
| the same with cfd_arm_d2s, threshold 2.4 mV at every corner | 8.93 ns | 8.78 ns | 9.33 ns |
| the same with 0.11 pF neutralization in the gain stages (arming ringing note) | 9.34 ns | 9.30 ns | 9.58 ns |

## Cause

The pair's drains carry about 3 pF a side, and the 300 µm² gain stage behind the preamplifier adds its gate-drain capacitance times its gain. With sinks that took three quarters of the pair current (a gain of 19, no cascode) the first pole fell to 24 MHz, and a pole near 100 MHz or more is needed before a 5 mV pulse, which stays above the threshold for about 8 ns, is seen in time. At 0.55 mA the gain-bandwidth of the preamplifier is set by its current, and four times the old pair area brings four times its capacitance.

## Fix

- The pair's drains go to the outputs through lvt cascodes (W=400 L=0.35) whose gate sits at about 0.49 V from one VBP unit into res_high_po. The drain capacitance then sees about 440 Ω instead of the 2 kΩ load.
- Each input of cfd_arm_gain is tied to the output that moves with it by a MIM capacitor. The pair's own gate-drain capacitance is only its overlap (about 12 fF), so the capacitor gives positive feedback that speeds the preamplifier's output node. It was drawn at 0.22 pF, which made the chain ring after large pulses, and is now 0.11 pF (re-arm and ringing notes).
- The first pole is now 117 MHz at tt and 118 MHz at ff_hot, with a gain of 7.7 and 7.3.
- The pair, the gain-stage pairs and the sinks were later drawn as one instance a side each. The kit scales their threshold mismatch by the whole area, so the statistics are those of the separate units, and the channel deck runs in half the time.

The delay is still 1.4 to 3.0 ns longer than that of the finger-ratio design. The pair also loads IN with about 10 pF, which moves the 5 mV crossing of FRAC − DEL later by 0.52 ns at tt and 0.57 ns at ff_hot and raises its slope by 11 to 13 %. The lead of ARM_D over ZCD therefore fell, to −0.81 ns at ff_hot in the channel bench, and the fixed delay was lengthened to make it up (delay note).

The delays and the crossing come from transients of the arming path and shaper (and the zero-crossing comparator for the crossing) with one 5 mV pulse, run on the schematic netlists with the project's corner models outside the project's benches.

## Delay against threshold

At ff_hot the delay to ARM grows quickly with a seed's threshold, because a 5 mV pulse is then only just over it at its peak. Scaling the pulse of the nominal chip to the same overdrive gives the delay of a seed with a higher threshold:

| Threshold at ff_hot | 2.38 mV | 2.65 mV | 2.98 mV | 3.22 mV | 3.50 mV |
|---|---|---|---|---|---|
| 5 mV pulse to ARM | 9.33 ns | 9.70 ns | 10.19 ns | 10.58 ns | 11.10 ns |

With cfd_d2s the same path took 9.43, 9.83, 10.39 and 10.84 ns at 2.55, 2.83, 3.19 and 3.45 mV, so the larger output stage costs little in speed, and the smaller spread moves the worst seeds down this curve. The fixed delay covers the rest (delay note).

These delays come from transients of the arming bench's circuit with one pulse of 5, 4.5, 4, 3.7 and 3.4 mV, on the schematic, outside the project's configurations, with the earlier 0.22 pF neutralization of the gain stages. The smaller capacitors add about 0.25 ns at 2.38 mV.
