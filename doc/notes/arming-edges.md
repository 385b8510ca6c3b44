# Arming at the edges of its spread

A real chip's arming threshold lies anywhere in its spread, and the 20 seeds that CI draws do not reach the edges of it. The 5 mV pulse carries only 0.55 to 0.59 of its step at the pins at its peak, against two thirds on the arming bench's slow ramp, so a chip whose threshold is high sees little overdrive from it. Such a chip arms late and, where ARM is high only briefly, not at all (review finding R34).

## The bench

`make arming-edges` runs the arming bench on 60 seeds and on the nominal chip at every corner. It writes bench/arm_edges.spice, a generated file: the voltage at the pins that moves the nominal chip's threshold to the centre plus or minus three sigma of that corner's spread. The threshold is linear in a source in series with the arming input, at the slow ramp's pin ratio, so the shift is the distance to the edge in pulse terms times the nominal chip's threshold_pin_mv over threshold_mv. The bench's parameter edge selects the side: 1 is the high edge, −1 the low edge, and other values scale the distance to the edge on their side.

The source sits in the benches only: in the arming bench's own netlist, and in the arming-edge bench's copy of the channel level, which `make netlists` writes from spice/cfd_channel.spice (`python3 -m cfdmeas.armedge channel`). The arming-edge bench is the channel deck on the nominal chip with that copy.

The rows of the project's own hold at every corner, with edge = −1 and 1:

- arm_edge_threshold: both edges within the specification's 1 to 4 mV;
- arm_edge_release: the release at least 0.5 mV below the baseline;
- arm_edge_function: no pulse error over the sweep and the steady baseline;
- arm_edge_lead: at least 0.3 ns of lead at 5 mV;
- arm_edge_armd: ARM_D, and the held arming that the latch's set takes with it, still high at least 1 ns after ZCD rises at 5 mV (armd_hold_ns, the time from ZCD's rise to the first of their falls). The margin is for the spread of Δ and of the hold over real chips, which the nominal chip at the edge does not carry;
- arm_edge_walk: walk within ±300 ps.

The spread of the 60 seeds (`make arming-edges SEEDS=60`, the run that bench/arm_edges.spice names):

| Corner | Centre | σ | Low edge | High edge | Nominal chip |
|---|---|---|---|---|---|
| tt | 2.389 mV | 0.314 mV | 1.447 mV | 3.331 mV | 2.413 mV |
| ss_cold | 2.369 mV | 0.318 mV | 1.416 mV | 3.322 mV | 2.399 mV |
| ff_hot | 2.357 mV | 0.363 mV | 1.269 mV | 3.445 mV | 2.385 mV |

The sigma at ff_hot is 0.363 mV, within the arming budget's 0.4 mV. The 0.409 mV of the earlier 60-seed run came before the gain stages' own reference was added. The arming bench with the source reads the edges to within 0.004 mV of these targets.

## Attempts

Each attempt ran `signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot --at edge=-1,1`. The lead and the time from ZCD's rise to ARM_D's fall are at 5 mV. Where a cell holds no lead or walk, a pulse was missed.

| Attempt | Design | Where it failed |
|---|---|---|
| 0 | the design before: Δ of R1 L = 37 µm (7.39 ns at tt, 5.69 ns at ff_hot, 9.87 ns at ss_cold) | ff_hot, high edge: lead −0.40 ns, walk 365 ps; ss_cold, high edge: ARM_D falls only 2.30 ns after ZCD rises |
| 1 | Δ alone longer, R1 L = 45 µm (6.78 ns at ff_hot, 11.69 ns at ss_cold) | ff_hot now leads by 0.68 ns, but at ss_cold on the high edge the 5 mV pulse is missed. ARM_D is still high 0.48 ns after ZCD, but ARM, which the set also takes and which leads ARM_D by about 0.3 ns, has fallen, and ARM low clears the latch |
| 2 | with it, an arming hold in cfd_latch: RH (res_high_po W = 1, L = 45 µm) into CH (11 × 11 µm MIM) | nothing: ff_hot leads by 0.44 ns on the high edge, ss_cold holds ARM_D 5.21 ns past ZCD. The hold's NAND delays ARM_D by about 0.24 ns, so the lead at ff_hot is thin |
| 3 | Δ of R1 L = 50 µm (9.68, 7.45 and 12.83 ns at tt, ff_hot and ss_cold) with the hold, the final design | nothing: see the table below |

In attempts 0 to 2 the time to ARM_D's fall was read on ARM_D alone. From attempt 3 on it is read on the first fall of ARM_D or the held arming ARMS, which falls about 0.3 ns before ARM_D, because the latch's set takes both.

That is the trade that the review named: a longer Δ buys ff_hot at the price of ss_cold. The hold removes the price, so Δ can be set by ff_hot alone.

### The arming hold

ARMS is ARM with its falling edge delayed, and it takes ARM's place at the latch's set, its reset and its ARM_D delay. A node charged at once while ARM is high (MBH, W = 10 µm, as in cfd_delay) discharges through RH into CH after ARM falls. ARMS = NAND(ARMB, NOT node) is ARM or the node above its inverter's threshold. ARMS therefore rises two gates after ARM and falls about 3 ns after it at tt. The model bench fits a hold time constant of 4.65 ns, whose crossing of mid-supply comes 0.69 of it later. A ZCD that comes after a late, short ARM still sets the latch, and the end of the pulse still clears it, a hold time later than before.

Exactly one OUT pulse comes per input pulse. The latch is reset-dominant and is cleared only when ARMS falls. An ARM that falls and rises again within the hold therefore keeps ARMS high, and OUT makes no second rising edge. The hold draws no static current. It adds twelve transistors, a 45 µm resistor and an 11 × 11 µm capacitor.

The planted fault tests/faults/arm_hold_short.patch shortens RH to 0.5 µm. With the arming stage from its schematic, the 5 mV pulse at ss_cold on the high edge is then missed. With the drawn stage it is still timed, by 0.26 ns of ARM_D after ZCD against 4.0 ns with the hold, so the fault is judged by the arm_edge_armd row's 1 ns.

## The final design

Nominal chip with the threshold moved by the arming-edge source, `make arming-sweep JOBS=8` on d99d140, with cfd_arm_pre, cfd_zcc_pre and cfd_trimdac from their merged extraction (EDGES = −1, 0, 1, 1.25, 1.5, 1.75, 2; the edges of bench/arm_edges.spice from `make arming-edges SEEDS=60` on 61340c9). ARM_D after ZCD is the time from ZCD's rise to the first fall of ARM_D or ARMS. An empty cell means that the 5 mV pulse was missed.

| Corner | Threshold | Lead at 5 mV | ARM_D after ZCD | Walk | Pulse errors |
|---|---|---|---|---|---|
| tt | 1.43 mV (−3σ) | 7.43 ns | 12.44 ns | 45 ps | 0 |
| tt | 2.42 mV (nominal) | 5.93 ns | 9.34 ns | 43 ps | 0 |
| tt | 3.34 mV (+3σ) | 4.20 ns | 6.45 ns | 45 ps | 0 |
| tt | 3.57 mV | 3.53 ns | 5.52 ns | 45 ps | 0 |
| tt | 3.80 mV | 2.40 ns | 3.88 ns | 45 ps | 0 |
| tt | 4.03 mV | | | | 1 |
| ss_cold | 1.41 mV (−3σ) | 11.07 ns | 9.95 ns | 94 ps | 0 |
| ss_cold | 2.40 mV (nominal) | 9.58 ns | 6.87 ns | 93 ps | 0 |
| ss_cold | 3.35 mV (+3σ) | 7.96 ns | 4.01 ns | 93 ps | 0 |
| ss_cold | 3.58 mV | 7.40 ns | 3.10 ns | 92 ps | 0 |
| ss_cold | 3.81 mV | 6.64 ns | 1.72 ns | 91 ps | 0 |
| ss_cold | 4.05 mV | | | | 1 |
| ff_hot | 1.25 mV (−3σ) | 4.76 ns | 15.67 ns | 46 ps | 0 |
| ff_hot | 2.39 mV (nominal) | 2.94 ns | 11.80 ns | 47 ps | 0 |
| ff_hot | 3.44 mV (+3σ) | 0.46 ns | 8.33 ns | 47 ps | 0 |
| ff_hot | 3.70 mV | −1.49 ns | (ARM_D rises after ZCD) | 1321 ps | 0 |
| ff_hot | 3.96 mV | | | | 1 |

The largest threshold at which the 5 mV pulse is still timed with 0.3 ns of lead is 3.80 mV at tt and 3.81 mV at ss_cold, where the next run, 0.23 mV higher, misses it. At ff_hot it is 3.46 mV, interpolated between 3.44 and 3.70 mV, 3.0 sigma above the centre of 2.35 mV. At 3.70 mV the 5 mV pulse arms 1.49 ns after ZCD, the latch still sets on ARM_D and OUT comes late, so the walk grows to 1.3 ns although no pulse is missed. The sweep of 798f6d9, with the arming stage from its schematic, gave 3.61 mV at ff_hot. The drawn stage arms later there, so the high edge at ff_hot keeps only 0.16 ns of margin on the lead row.

On the 20 seeds of the trim bench at every corner (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20`), the least lead at 5 mV is now 2.01 ns at ff_hot, where it was 0.48 ns. It is 5.34 ns at tt and 9.02 ns at ss_cold. No seed gives a pulse error. The walk of every seed moved by at most 3.2 ps, the lobe by less than 0.1 ps. The model bench fits the hold and gives an error of 36.4 ps, against 34.9 ps, and a model arming lead of 6.47 ns.

What the change costs:
- OUT comes 2.3 ns later at tt, because Δ is longer.
- OUT falls about 3 ns later after each pulse, because of the hold.
- The delay's R grows from 37 to 50 µm, and the hold adds its R-C.
- The jitter row's estimate (σv/K at the last resistor-loaded stage) does not include Δ's own jitter. A longer R-C edge into the delay's inverter adds some. That term has not been computed.

The supply current does not change, because the latch and the delay are static CMOS.

The clean-clone run of 5a2c16e (`.ci/run` with an empty HOME, 8 cores) gives the same edge figures, with every planted fault caught, arm_hold_short among them, in 20.5 minutes of wall time and 96.5 minutes of user CPU time.

## On the package

With every supply pin through 1 nH and 0.2 Ω (real supply note), the nominal chip with its threshold at the high edge at ff_hot leads by 0.32 ns, against 0.46 ns on the ideal supply, so the row keeps 0.02 ns of margin there (`signoff sim signoff/cfd.toml arm_edge --corner ff_hot` on aa9b6b7, and the README's run). The other edges move by less than 0.1 ns. The edges of bench/arm_edges.spice and the sweep above were taken on the ideal supply and were not repeated, so the largest threshold timed with 0.3 ns of lead at ff_hot now lies just above the +3σ edge of 3.44 mV rather than at 3.46 mV.
