# Ringing of the arming chain after a large pulse

With the arming output stage and the longer fixed delay in place, seed 3 of the seeds bench at ss_cold gave two pulse errors, a second OUT pulse after the 158 mV and the 88.9 mV pulses. ARM fell about 12 ns after the pulse ended and rose again 10.7 to 10.9 ns later, for about 1 ns, while IN was within 6 µV of the baseline. ZC and ZCD were still high, because the ladder's tail holds FRAC − DEL a little positive, so the latch set again. Seed 17 at ss_cold fails the same way after the five largest pulses (seeds note).

## Cause

The outputs of both cfd_arm_gain stages rang after every large pulse, with a period near 12 ns and for about 30 ns. On the nominal chip at ss_cold, after a 158 mV pulse, the last gain stage's output fell to −485 mV against its resting −200 mV when ARM fell and then swung back to −42 mV, a quarter of the way to the trip point. On seed 3 the same swing crossed it. The ringing needs no mismatch and no shared bias: VBP and VBQ moved by less than 1 mV, and the arming bench's circuit on the nominal chip rings alike.

Each cfd_arm_gain input is tied to the output that moves with it by a MIM capacitor, which cancels the Miller load of the pair's gate-drain capacitance. At 10.4 × 10.4 µm (about 0.22 pF) it was larger than that capacitance once the pair came out of overload, so the two stages formed a loop of positive capacitive feedback. Without the capacitors the chain settled without overshoot.

| Capacitor | 5 mV to ARM, ff_hot | 5 mV to ARM, ss_cold | swing back after 158 mV, ss_cold | after 500 mV, ss_cold |
|---|---|---|---|---|
| none | 9.89 ns | 10.07 ns | none | |
| 7.4 × 7.4 µm, kept | 9.58 ns | 9.30 ns | 4 mV past the resting level | 3 mV |
| 8.5 × 8.5 µm | 9.49 ns | 9.10 ns | 24 mV | |
| 10.4 × 10.4 µm | 9.33 ns | 8.78 ns | 152 mV | 149 mV |

## Fix

The neutralization capacitors are 7.4 × 7.4 µm (about 0.11 pF). The chain now settles within a few millivolts of its resting level at every corner, and the 5 mV pulse arms 0.25 ns later at ff_hot, which the longer fixed delay covers.

The swing figures come from transients of the arming bench's circuit with one pulse on the nominal chip, with the capacitors changed in the netlist, outside the project's configurations. The seeds come from `signoff sim signoff/cfd.toml seeds --corner ss_cold --samples 20` on the extracted core; the waveforms of seed 3 were read from a copy of its deck that also saved the arming stages, VBP, VBQ and the nodes of cfd_arm_d2s.
