# Output stage of the arming path

cfd_arm_d2s is cfd_d2s with larger devices: a pfet_01v8_lvt pair of W=40 L=0.35 and an nfet_01v8_lvt mirror of W=24 L=0.5 a side, on the same 130 µA tail, 40 µA load and VBP filter. The mirror sits near 0.5 V instead of 0.62 V, which keeps the pair in saturation at ff_hot, and its share of the threshold spread falls below 0.01 mV (arming mismatch note). The zero-crossing chain keeps cfd_d2s, so its walk does not move.

## First cut

The first cut also gave the common-source nfet M6 the mirror's current density at the trip point (W=14.8 L=0.5 for 40 µA against 65 µA in W=24 L=0.5), so that the stage had no systematic offset. It failed on two counts.

- The larger gate of M6 on the mirror output slowed the stage. At ff_hot ARM rose 1.4 ns after the last gain stage's output crossed zero, against 0.5 ns with cfd_d2s, and a 5 mV pulse armed at 9.9 ns with a threshold of 2.48 mV, against 9.4 ns at 2.55 mV with cfd_d2s.
- With no offset left in the stage, the threshold at ff_hot came out 12 % above tt (2.85 against 2.54 mV). cfd_d2s had hidden that: its own offset at ff_hot (−32 mV at its input) lowered the arming threshold there by about 0.5 mV.

## Fix

M6 is short again (L=0.15), and its width sets a small designed offset of the stage that grows at ff_hot, where the gain ahead is lowest, so it cancels the rise of I/gm and of the pin fraction there. On the nominal chip:

| M6 | tt | ss_cold | ff_hot | 5 mV to ARM, ff_hot |
|---|---|---|---|---|
| W=14.8 L=0.5 | 2.32 mV | 2.29 mV | 2.48 mV | 9.91 ns |
| W=3.7 L=0.15 | 2.53 mV | 2.46 mV | 2.80 mV | 9.93 ns |
| W=7.4 L=0.15 | 2.37 mV | | 2.16 mV | 9.05 ns |
| W=6 L=0.15, kept | 2.41 mV | 2.39 mV | 2.38 mV | 9.33 ns |

The first line is with the cascode gate lowered and the offset source at W=12.1, as kept. The table was run with the earlier neutralization capacitors of the gain stages. With the smaller ones of the arming ringing note the kept design reads 2.41, 2.40 and 2.39 mV and arms at 9.58 ns at ff_hot. Unlike the offset of cfd_d2s, this one comes from the stage's geometry and not from a pair in the linear region, and the mismatch of the short M6 stays below 0.01 mV in pulse terms at ff_hot.

The thresholds come from `signoff sim signoff/cfd.toml arming --samples 0` at each corner, on the schematic, and the delays from a transient of the arming bench's circuit with one 5 mV pulse (5 ns fall, 15 ns return), outside the project's configurations.

## Output pfet on the drawn arming path

With every leaf drawn and the channel simulated from their extractions, the arming lead at the high edge at ff_hot (arm_edge_lead at edge = 1) read 0.28 ns against its 0.3 ns limit, with the arming edges taken again from the spread of the drawn arming path (make arming-edges SEEDS=60 on ec028b3). The drawn arming gain stages had taken about 0.6 ns of lead and the drawn cfd_arm_d2s about 0.3 ns (their layout notes), and the drawn latch and delay gave some of it back. ARM rises through the output inverter's pfet M7 into the latch, the logic and the estimated wire between them, and at W=2 µm that edge was the slowest part left.

M7 is now W=4 µm (L=0.15) in the schematic and in the layout of cfd_arm_d2s, while cfd_d2s keeps W=2 µm. With the arming edges taken again on the new stage (make arming-edges SEEDS=60 on 4c1bf06), arm_edge_lead reads 0.68 ns at ff_hot and edge = 1 (`signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot` on 5e17b52), and every arm_edge row is met. The larger M7 moves the stage's trip point, so the threshold's centre at ff_hot falls from 2.31 to 2.25 mV and its sigma stays at 0.34 mV on 60 seeds; the lowest seed reads 1.48 mV and the release 0.96 mV.
