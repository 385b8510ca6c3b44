# Arming threshold spread on mismatch seeds

With the pair enlarged to 6000 µm² a side and the chain left as cfd_arm_pre, two cfd_gain stages and cfd_d2s, the arming bench gave a threshold sigma of 0.70 mV in pulse terms on 20 seeds at tt. The pair alone accounts for 0.30 mV.

## Cause

The pins keep only two thirds of the source step, so every offset counts 1.5 times in pulse terms. The cfd_gain pair is 35 µm² a side, which gives about 2.6 mV of offset, and the preamplifier had a gain of only 6.6 ahead of it. That stage alone added about 0.6 mV in pulse terms.

## Fix

- The first gain stage is now cfd_arm_gain, an lvt pair of 6 units of W=100 L=0.5 a side (300 µm²) on 25 VBP units, so it draws what cfd_gain drew. The second cfd_gain is a second cfd_arm_gain, because cfd_gain's offset still counted 0.1 mV behind a gain of only 3.5.
- The preamplifier loads are res_high_po (W=17 L=96) with six nfet sinks a side (W=8 L=6), biased from one VBQ unit, that take a quarter of the pair current. The resistors can then be larger for the same drop, and the gain is near 8 (7.7 at tt).
- The pair grew to 48 units of W=100 L=1.5 a side (7200 µm²). The offset source was made four times larger in area (W=13.3 L=4).

We measured the share of each part by making it 100 times larger in area, with the instance order kept so that every other draw stayed the same, on 20 seeds at tt. This was done on the step before the last one, with 4-unit gain stages, loads of W=12 L=68 and an offset source of W=2.2 L=1, whose sigma on those seeds was 0.32 mV. The loads, the offset source and the gain stages were then enlarged.

| Part | Share of the sigma, pulse terms |
|---|---|
| input pair, 7200 µm² | 0.23 mV |
| both cfd_arm_gain stages | 0.16 mV |
| preamplifier loads | 0.08 mV |
| offset source | 0.06 mV |
| sinks | 0.04 mV |
| rest (cfd_d2s, bias, hysteresis source) | 0.10 mV |

On the 20 seeds of the arming bench, with the pair still drawn as 48 separate instances a side:

| Corner | Mean | Sigma | Lowest | Highest | Lowest release |
|---|---|---|---|---|---|
| tt | 2.48 mV | 0.38 mV | 1.70 mV (sample 6) | 3.20 mV (sample 2) | 1.17 mV |
| ss_cold | 2.48 mV | 0.37 mV | 1.74 mV (sample 6) | 3.21 mV | 1.16 mV |
| ff_hot | 2.58 mV | 0.52 mV | 1.57 mV (sample 16) | 3.33 mV | 1.01 mV |

Every seed rises once and falls once, with ARM low at the start and at the end of the ramp. The sigma at ff_hot is larger because the parts that scale as I/gm grow with temperature. The sigma at tt is close to its 0.4 mV limit. A sample of 20 draws moves by about a sixth from one set of draws to another, so the margin is small.

The seed figures come from `signoff sim signoff/cfd.toml arming --samples 20` at each corner, at a state that was not committed. The committed design draws the pair, the gain-stage pairs and the sinks as one instance a side, which draws other seeds of the same statistics; its figures (σ 0.31 mV at tt, 0.29 mV at ss_cold and 0.46 mV at ff_hot, lowest release 1.34 mV) come from the signoff run named in the README. The share of each part comes from ngspice runs of a copy of the arming bench on netlists with one part scaled, outside the project's configurations.
