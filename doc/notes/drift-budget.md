# Drift budget of a fused code

The tester finds the code at 27 °C and 1.8 V, and the chip keeps it at every temperature and supply. What the trimmed balance does between there and the corner is its drift, and the project row drift holds it within ±0.035 mV on each of 20 seeds at ss_cold and ff_hot. The trim bench reads it directly: after the search it reads the balance with the found code at 27 °C and 1.8 V and again at the corner, both ways on the same ramp, and prints the difference as drift_mv.

ngspice's reset puts the circuit back at the deck's own temperature, so the bench sets 27 °C again after the reset that starts the reference reading. Without it the reference ran at the corner's temperature and 1.8 V, and the drift at ff_hot read σ 0.0075 mV, a tenth of the real one.

## Terms

Every matched device of the chain adds its own term, and the terms are independent, so the drift's sigma is their root sum of squares.

- A threshold shift of the first stage's pair is cancelled by the DAC at 27 °C. It stays nearly constant over temperature, while the DAC's correction follows the code step, so the term is the step's change times the correction (R32).
- The loads' mismatch refers to the input as (ΔR/R)·I/gm. With the constant-gm tail that scales with the tail current, so it moves with temperature whatever the DAC does (R29).
- Offsets behind the first stage are divided by the gains ahead of them, and they drift with those gains.
- The bias, the DAC units and the test switches are left out. Their mismatch moves every stage's current alike or sets the DAC's step error, which the budget of the walk window counts on its own.

## Method

`make drift-budget` runs bench/drift_budget.toml, a configuration of its own outside CI that holds the command bench cfdmeas/driftbudget.py. On the nominal chip's schematic at code 32 it moves each MOSFET of cfd_zcc_pre, the five cfd_gain stages and cfd_d2s by a threshold step of 0.1 mV, and each poly load by 0.1 %, one at a time, through the device's delvto or the body's resistance. It reads the balance both ways on a slow ramp at 27 °C and 1.8 V and at the corner, as the trim bench does, and a step of code 33 gives the step's ratio between the two. Each device's shift scaled to its sigma from the kit's coefficients (10.89 mV·µm for pfet_01v8_lvt, 2.06 % over the root of the body's area for res_high_po) is its share of the offset at 27 °C. The share at the corner less the share at 27 °C times the step ratio is its share of the drift. The bench writes drift_budget.csv with every device and prints the sums of each stage.

A first version read the balances on DC sweeps. At ss_cold its per-device shifts at the corner disagreed with a trim bench run of the nominal chip with one device moved by three sigma (a threshold step of 5.5 mV on one side of the first cfd_gain pair drifted +0.003 mV in the trim bench and +0.104 mV by the DC sweeps), and its sum (0.070 mV) was three times the 20 seeds' 0.022 mV. The transient reading agrees with the seeds at both corners.

## Budget of the design

Each figure is the root sum of squares of the group's devices, at one sigma, from `signoff sim bench/drift_budget.toml drift_budget --corner ss_cold,ff_hot --schematic` on the circuits of commit e0e1080 (flat gain stages and walk adjustment).

| Group | offset at 27 °C, ss | drift to ss_cold | offset at 27 °C, ff | drift to ff_hot |
|---|---|---|---|---|
| first stage pair, four halves of 300 µm² | 0.565 mV | 0.0175 mV | 0.551 mV | 0.0106 mV |
| first stage loads, four of 277 µm² | 0.086 mV | 0.0134 mV | 0.098 mV | 0.0139 mV |
| first cfd_gain pair | 0.526 mV | 0.0016 mV | 0.517 mV | 0.0105 mV |
| first cfd_gain loads | 0.035 mV | 0.0056 mV | 0.042 mV | 0.0096 mV |
| second cfd_gain | 0.149 mV | 0.0091 mV | 0.151 mV | 0.0075 mV |
| third to fifth cfd_gain | 0.046 mV | 0.0066 mV | 0.046 mV | 0.0046 mV |
| cfd_d2s | 0.006 mV | 0.0027 mV | 0.009 mV | 0.0011 mV |
| every device | 0.793 mV | 0.0255 mV | 0.779 mV | 0.0242 mV |
| step ratio, code 32 to 33 | | 1.0384 | | 1.0130 |

The final design adds the first stage's L = 0.7 µm pair (first-stage gain note). `make drift-budget` on commit 0296bd9 gives:

| Group | offset at 27 °C, ss | drift to ss_cold | offset at 27 °C, ff | drift to ff_hot |
|---|---|---|---|---|
| first stage pair, four halves of 462 µm² | 0.457 mV | 0.0098 mV | 0.442 mV | 0.0089 mV |
| first stage loads, four of 263 µm² | 0.092 mV | 0.0141 mV | 0.106 mV | 0.0151 mV |
| first cfd_gain pair | 0.507 mV | 0.0093 mV | 0.496 mV | 0.0054 mV |
| first cfd_gain loads | 0.033 mV | 0.0044 mV | 0.041 mV | 0.0077 mV |
| second cfd_gain | 0.149 mV | 0.0072 mV | 0.145 mV | 0.0032 mV |
| third to fifth cfd_gain | 0.044 mV | 0.0062 mV | 0.045 mV | 0.0019 mV |
| cfd_d2s | 0.010 mV | 0.0017 mV | 0.008 mV | 0.0010 mV |
| every device | 0.707 mV | 0.0222 mV | 0.691 mV | 0.0203 mV |
| step ratio, code 32 to 33 | | 1.0260 | | 1.0128 |

In the README's run of e9814d8 the trim bench gives σ 0.023 mV at ss_cold (−0.054 to +0.044 mV) and σ 0.025 mV at ff_hot (−0.052 to +0.049 mV) on 20 seeds, 3 of 20 outside ±0.035 mV at each. The first stage's loads are now the largest term at both corners.

On 20 seeds the trim bench gives a drift of σ 0.024 mV at ss_cold (−0.035 to +0.075 mV) and σ 0.023 mV at ff_hot (−0.063 to +0.026 mV) on the same circuits (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20`), so 6 of 40 values lie outside ±0.035 mV. Before the gain stages were made flat, the same bench gave σ 0.022 mV at ss_cold and σ 0.055 mV at ff_hot (−0.104 to +0.082 mV, 11 of 40 outside) on the circuits of 98bfa73.

## Sizing

A sigma of 0.0175 mV would put two sigma at the row's 0.035 mV, which is about what 20 seeds need. The budget shows where that must come from.

- The pair's term is the step ratio times the correction. At ss_cold the step was 3.8 % above its 27 °C value, which with the offset's 0.57 mV gave most of the 0.0175 mV; with the longer pair it is 2.6 % of 0.46 mV, 0.0098 mV. The step drift note gives three attempts on that ratio, and the best of them still leaves +1.2 % at one end and +2.9 % at the other.
- The loads' term falls as the root of their area. Four times today's 263 µm² a resistor would halve it to about 0.007 mV, but the loads' capacitance to the substrate is part of the first stage's 1.08 pF node, so that growth costs the pole or current.
- The first cfd_gain stage's term at ff_hot comes from the first stage's gain, which falls 4.4 % from ff at 27 °C to ff_hot (stage gains note). A first stage flat within 1 % would take it to about 0.003 mV.
- The later stages are small once their gains are flat.

With the step held within 1 %, the first stage flat and the loads at four times their area, the sum would be near 0.012 mV at both corners. Each of those three is a change of the drawn first stage or of the references, and only the first stage's gain was attempted here (first-stage gain note). A code fused at 27 °C therefore keeps a drift of about σ 0.02 mV, and the chips beyond ±0.035 mV are the calibration mode's, which searches at the operating temperature.

## With a flat reference

The bandgap core of the flat reference note holds the code step within +0.59 % at ss_cold and +0.63 % at ff_hot of its 27 °C, 1.8 V value, against +2.72 % and +1.26 % with the threshold-step reference. The pair's term scales with that change, so on the codes of the 20 seeds above it would fall from σ 0.029 to about 0.006 mV at ss_cold and from 0.010 to about 0.005 mV at ff_hot (the old share scaled by the ratio of the step's changes, not run on its own). On that branch's trim bench (commit 626d543, other chips than above, because the larger cell changes the mismatch draw) the drift is −0.065 to +0.044 mV at ss_cold, 5 of 20 seeds beyond ±0.035 mV, and −0.033 to +0.021 mV at ff_hot, every seed within. The loads' and the first gain stage's terms are untouched, so the drift row at ss_cold still misses with the flat step alone.

The seeds do not show the fall at ss_cold. There the drift follows the chip's code, by +0.0024 mV a code with the threshold-step reference and +0.0039 to +0.0042 mV a code with the bandgap (flat reference note, section What sets the drift at ss_cold). Taking out the step's own change leaves about +0.005 mV a code with either reference, about 4 % of each chip's offset, which is the size and sign of the first stage's gain falling from 27 °C to −20 °C (the VBQ loop's gm·RQ, first-stage gain note) under the offsets of the stages behind it. The threshold-step reference's rising step cancelled most of that term, so the pair's term above and this one are not independent, and the budget's root sum of squares misses their cancellation. The first stage's loads at four times their area (commit 0802783) did not lower the drift at ss_cold on their draw (σ 0.030 mV), which agrees with that term setting it.

The VBQ loop's units at L = 2 µm take that term's cause out of the first stage's gain (flat reference note, section In the channel). On the trim bench's committed draw the drift at ss_cold then follows the code by +0.0024 mV a code, with σ 0.018 mV and one seed of 40 at −0.0352 mV against the row's 0.035 mV, and on another draw σ 0.021 and 0.018 mV at ss_cold and ff_hot with two seeds of 40 beyond the row (commit d778b8e).
