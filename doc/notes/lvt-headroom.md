# Headroom of the lvt pairs at the pfet flavour step

Every pair of the zero-crossing chain and of the arming path is pfet_01v8_lvt on a pfet_01v8 tail. The pfet flavour step (flavour 3 and 4 of the process spread note) moves the lvt devices' |VT| by about +110 and −110 mV against the tails. At ff_hot with flavour 4 the loop units of cfd_bias, whose bodies sit on their sources, read a threshold of −0.017 V, and the gain pairs, whose bodies sit on VDD, 0.16 V. This note gives what that does to the stage gains and to the arming threshold, three attempts at a fix on the schematics, and what limits the stage gains.

Every figure here is from the schematic of every leaf (`signoff sim ... --schematic`), so it differs from the extracted figures of the other notes. The design before is commit d27790f, the bandgap-biased channel of the flat reference note. The attempts are on branch h_gain (commit 3c2cd73), which is recorded in the history of main without its tree, so none of them is in the channel today.

## Stage gains

In a chain of DC-coupled stages each pair's source sits one VSG above its input, and its drain sits at the next stage's input level. The pair's VSD is therefore VSG plus the input level less the output level, and along the five cfd_gain stages, whose levels are equal, it is VSG itself. The pair's margin over VDSsat is then about its own |VT|, whatever its overdrive, and a lower |VT| takes the output resistance with it. The first stage's pair sees the 0.6 V baseline, so its VSD is 0.6 V + VSG less its output level, and that output level is also the first cfd_gain pair's input. The two VSDs add to 0.6 V + VSG(first stage) + VSG(gain stage) less the gain stages' level, so lowering the first stage's loads only moves VSD from one pair to the other.

Operating points of the nominal chip in the gains bench (scratch decks on the runs of the commands below, d27790f):

| Figure | tt | ss_cold | ss_cold, flavour 3 | ff_hot | ff_hot, flavour 4 |
|---|---|---|---|---|---|
| first-stage pair VSD / VDSsat | 0.687 / 0.117 V | 0.920 / 0.080 V | 1.060 / 0.070 V | 0.429 / 0.171 V | 0.274 / 0.199 V |
| first-stage tail VSD / VDSsat | 0.659 / 0.262 V | 0.434 / 0.206 V | 0.323 / 0.199 V | 0.888 / 0.335 V | 0.979 / 0.352 V |
| third gain pair VSD / VDSsat / \|VT\| | 0.540 / 0.100 / 0.509 V | 0.673 / 0.063 / 0.694 V | 0.774 / 0.056 / 0.819 V | 0.406 / 0.163 / 0.297 V | 0.318 / 0.201 / 0.159 V |
| third gain pair gm / gds | 1.376 mS / 118 µS | 1.068 mS / 71 µS | 0.958 mS / 57 µS | 1.685 mS / 188 µS | 1.750 mS / 258 µS |
| first gain stage tail VSD / VDSsat | 0.817 / 0.232 V | 0.696 / 0.172 V | 0.625 / 0.161 V | 0.914 / 0.313 V | 0.930 / 0.339 V |
| VBG diode current (MG1) | 8.91 µA | 5.56 µA | 4.77 µA | 14.22 µA | 16.96 µA |

The two misses have different causes.

- At ff_hot with flavour 4 every pair runs near the edge of saturation. The gain pairs keep 0.32 V against 0.20 V, their gds rises by 37 % and the later stages lose 9 % of gain against flavour 0 (12 % against tt). The first stage keeps 0.27 V against 0.20 V and loses 21 %. The loop currents rise at the same time (below), which lifts every output level.
- At ss_cold with flavour 3 there is headroom to spare: the gain pair keeps 0.77 V and its tail 0.63 V. The gain falls because the current of the VBG loop falls by 14 %, and the pair's gm by 10 % with it. The VBQ loop falls by 8 %, which takes 5 % from the first stage, whose tail also keeps only 0.12 V over VDSsat there.

A constant-gm loop should not follow a threshold shift. The VBG loop follows it because its short units see different drain voltages: MG1 is a diode at VSD = VSG, near 0.5 V, while MG2A and MG2B sit near 1 V, so their drain-induced threshold shift enters the loop's VSG difference, and that difference moves with VSG. In a scratch copy of the gains bench with MG1, MG2A and MG2B at W = 20 L = 1 in place of W = 7 L = 0.35 (not committed), the gain stages' output level moved by −5.9 and +6.5 % at ss_cold with flavour 3 and 4, against −13.8 and +15.4 % on d27790f, and by +9.3 % at ff_hot with flavour 4 against +18.8 %. The VBQ loop (L = 0.5 units) moves by −8.1 and +11.0 % in the same cases. cfd_bias was left as it is here.

### Attempt 1: gain stages on the VBQ loop, longer pair

Commit 5f2ac0b, reverted in 537d6ae. The five cfd_gain tails take VBQ in place of VBG at the cfd_zcc level (the cell's pin keeps its name), so that the stages' current moves as little with the step as the first stage's. The pair is W = 90 L = 0.4 µm (36 µm², as before) for more output resistance at ff_hot, the tail 18 units and the loads W = 4 L = 40 µm, and the bench's design values of stages 2 to 6 are the new tt gains (3.288 and 3.260). Sizes came from a sweep of the gains bench at flavour 0, 3 and 4. With the pair kept at W = 100 L = 0.35 on VBQ, ss_cold held within +2.5 to +3.9 %, but ff_hot read −8.0 % at flavour 0 and −16.1 % at flavour 4. L = 0.45 held ff_hot to −7.4 % at flavour 4 with the stage's bandwidth at 332 MHz, and L = 0.5 to −5.0 % (−5.7 % at ss_cold with flavour 3) at 268 MHz.

### Attempt 2: first stage with a longer pair and lower loads

Commit 0b17cd1, reverted in e641ad9. Attempt 1 with cfd_zcc_pre's pair at W = 660 L = 1 µm a half, 139 tail units so that the DAC step stays (0.1275 mV at tt against 0.1264 mV before, 0.1368 mV with 126 units) and loads of W = 17.2 L = 11.6 µm. The gain stages of attempt 1 sit at 0.47 V at ff_hot with flavour 4, against 0.65 V on VBG, so the first stage's output can come down (0.54 against 0.63 V) while the first gain pair keeps 0.43 V. On the gain stages of d27790f the same first stage with 14.3 µm loads held its own gain to −9.9 % at ff_hot with flavour 4, but the first gain stage fell to −30.5 % there. The bench's design values are the attempt's tt gains (3.940, 3.272 and 3.260). At ff_hot the bench's first-stage bandwidth measure finds no −3 dB point below 20 GHz (the gain at 10 GHz is still 3.58 against 3.86 at 100 kHz), so signoff prints no gain there, and the ff_hot figures below are read from the run logs against the same design values.

### Gains, largest deviation from the design value

`signoff sim signoff/cfd.toml gains --schematic --corner tt,ss_cold,ff_hot --samples 0 --at flavour=0,1,2,3,4 -j 2`, the stage in parentheses. Flavour 0 is the row gain_flat, flavour 1 to 4 the row flavour_gain, both ±5 %.

| Design | Corner | flavour 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|
| before (d27790f) | tt | −0.6 (1) | +0.3 (3) | −1.0 (1) | −3.1 (1) | +0.5 (3) |
| | ss_cold | −4.5 (2) | −3.9 (2) | −5.1 (2) | −10.4 (2) | −0.6 (1) |
| | ff_hot | −4.3 (2) | −4.1 (2) | −4.4 (2) | −2.3 (2) | −23.9 (1) |
| attempt 1 (5f2ac0b) | tt | −0.6 (1) | +0.3 (2) | −1.0 (1) | −3.1 (1) | +0.3 (1) |
| | ss_cold | −3.9 (1) | −3.4 (1) | −4.3 (1) | −8.5 (1) | +2.8 (4) |
| | ff_hot | −4.8 (3) | −4.6 (3) | −5.0 (3) | −3.6 (3) | −23.9 (1) |
| attempt 2 (0b17cd1) | tt | 0.0 (2) | +0.3 (1) | −0.3 (1) | −1.8 (1) | +0.4 (1) |
| | ss_cold | −1.4 (1) | +1.4 (4) | −1.9 (1) | −5.9 (1) | +2.8 (4) |
| | ff_hot | −4.8 (3) | −4.6 (3) | −5.0 (3) | −3.6 (3) | −8.5 (3) |

The first stage of d27790f on the schematic reads 4.684 at tt against the design value 4.714 of its extraction, which is the −0.6 % at tt. In attempt 1 the gain stages alone read +1.0, +1.4, +0.6, −2.4 and +2.8 % at ss_cold, and −4.8, −4.6, −5.0, −3.6 and −8.5 % at ff_hot, so the VBQ loop takes the ss_cold miss away and the ff_hot one stays. Attempt 2 is the best figure of these runs, −8.5 % at ff_hot with flavour 4 in the later gain stages, with the first stage within −5.9 and +0.7 %.

### What the attempts cost

Nominal chip, flavour 0: `signoff sim signoff/cfd.toml channel --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 2`, the same for jitter, and supply at tt.

| Figure | before | attempt 1 | attempt 2 |
|---|---|---|---|
| walk, tt / ss_cold / ff_hot | 28.4 / 95.2 / 35.8 ps | 115.5 / 111.2 / 43.4 ps | 121.2 / 108.4 / 53.0 ps |
| arming lead at 5 mV | 6.08 / 9.90 / 3.47 ns | 6.19 / 9.89 / 3.65 ns | 6.31 / 10.00 / 3.76 ns |
| crossing | 3.57 / 4.19 / 3.22 ns | 3.61 / 4.17 / 3.41 ns | 3.75 / 4.27 / 3.56 ns |
| pulse errors | 0 | 0 | 0 |
| jitter | 178.0 / 142.2 / 204.6 ps | 177.5 / 143.1 / 205.6 ps | 197.5 / 155.1 / 230.4 ps |
| supply current, tt | 4.159 mA | 4.096 mA | 4.236 mA |
| gain-stage bandwidth, tt | 433 MHz | 416 MHz | 416 MHz |
| flavour cases 1 to 4 (channel_held): largest walk | 93.4 ps | 127.5 ps | 126.3 ps |
| flavour cases 1 to 4: smallest lead | 3.26 ns | 3.44 ns | 3.55 ns |

Both attempts take the walk at tt from 28 to more than 110 ps, past the 60 ps of dispersion_tt, which is met today. Five stages of 3.26 give 0.74 of the chain's gain before, and attempt 2's first stage another 0.84. Neither was kept.

### What limits it

- At ff_hot with flavour 4 the gain pairs' VSD is their VSG, 0.32 V, against 0.20 V of VDSsat. No sizing of the pair raises that margin, since it is about |VT|. Only a longer channel keeps the output resistance there: on VBQ, L = 0.5 µm holds the gain stages to −5.0 % there (−5.7 % at ss_cold with flavour 3), but the stage's bandwidth falls from 433 to 268 MHz at tt, and the gain-bandwidth back at that length needs about twice the current or more, over 1 mA for five stages, against 0.24 mA left below 4.4 mA (an estimate from gm against current in moderate inversion, not run).
- A level shift between stages would give VSD more than VSG. By estimate, a 0.1 V drop on a resistor fed by its own current source needs about 660 Ω to keep its pole with the next gate (about 120 fF) near 2 GHz, so 150 µA a side a stage, and a bypass capacitor across a larger resistor leaves a doublet with a tail of about 12 ns at a tenth of the step.
- A pfet_01v8 pair, the tails' own flavour, needs about 1.2 V of VSG (architecture), and its gm then follows the loop's current. In a sweep of the gains bench the gain stages moved by −8.6 and +8.6 % at tt with flavour 3 and 4 on VBG and by −4.6 and +4.9 % on VBQ, with the stage's bandwidth near 170 MHz.
- The first stage's headroom at ss_cold with flavour 3 is 0.6 V + 0.78 V of VSG + 0.32 V on the tail (VDSsat 0.20 V) = 1.70 V of 1.71 V, and at ff_hot with flavour 4 its pair keeps 0.27 V. Its VSD and the first gain pair's add to a fixed sum, so only a lower level of the whole gain chain at ff_hot helps both, which attempt 2 used.
- At ss_cold with flavour 3 the miss is the VBG loop's current, not headroom. Longer loop units would halve that move, but they change the loop's tracking of the gain pair over the corners, and the loop is cfd_bias's.

## Arming threshold

At ff_hot with flavour 4 the nominal chip's arming threshold is 1.107 mV, and the arming bench's low three-sigma edge gives no crossing at all. The cfd_arm_d2s pair's source sits a VSG above its input, and the drain on the diode side a mirror VGS above VSS. In the arming bench's operating point at rest that device keeps 0.089 V of VSD at ff_hot with flavour 4, against 0.113 V at flavour 0, and the other side 0.133 V against 0.563 V, with the pair's threshold at −0.015 V. The stage's offset then grows, as in the arming d2s level note, and lowers the threshold.

### Attempt 3: arming d2s pair with its bodies on VDD

Commit 9896cad put the bodies of the cfd_arm_gain and cfd_arm_d2s pairs on VDD, and 354b05e took the cfd_arm_gain pairs back to their tails. The body effect raises the arming d2s pair's threshold by about 0.2 V at ff_hot (0.197 against −0.015 V with flavour 4), so the diode-side device keeps 0.163 V and the other side 0.460 V, while the tail keeps 1.16 V there and 0.60 V at ss_cold with flavour 3 (VDSsat 0.22 V). With both cells changed the thresholds were 2.30 to 2.42 mV at every corner and case, but the nominal chip walked 66.0 against 35.8 ps at ff_hot (67.4 ps with cfd_arm_gain alone, 35.6 ps with cfd_arm_d2s alone), with the arming lead at 5 mV at 4.24 against 3.47 ns, so only cfd_arm_d2s keeps the change.

Arming threshold and release on the nominal chip, `signoff sim signoff/cfd.toml arming --schematic --corner tt,ss_cold,ff_hot --samples 0 --at flavour=0,1,2,3,4 -j 2`:

| Design | Corner | flavour 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|
| before (d27790f) | tt | 2.39 / 1.86 | 2.43 / 1.90 | 2.37 / 1.83 | 2.42 / 1.86 | 2.51 / 2.01 |
| | ss_cold | 2.43 / 1.83 | 2.44 / 1.84 | 2.43 / 1.82 | 2.44 / 1.81 | 2.42 / 1.84 |
| | ff_hot | 2.12 / 1.63 | 2.21 / 1.72 | 2.07 / 1.57 | 2.30 / 1.78 | 1.11 / 0.71 |
| attempt 3 (354b05e) | tt | 2.36 / 1.82 | 2.38 / 1.84 | 2.35 / 1.81 | 2.41 / 1.85 | 2.35 / 1.83 |
| | ss_cold | 2.42 / 1.82 | 2.42 / 1.82 | 2.42 / 1.82 | 2.43 / 1.81 | 2.36 / 1.79 |
| | ff_hot | 2.30 / 1.80 | 2.33 / 1.83 | 2.28 / 1.77 | 2.34 / 1.81 | 2.19 / 1.69 |

Every other figure that the arming path reaches, on the nominal chip and on the arming bench's 20 seeds, `signoff sim signoff/cfd.toml BENCH --schematic -j 2` with the corners and samples given:

| Figure | Bench, corners | before | attempt 3 |
|---|---|---|---|
| lowest threshold / release of 20 seeds | arming, all three, 20 samples | 1.52 / 1.06 mV | 1.69 / 1.21 mV |
| sigma of the threshold (row arming_sigma, 0.4 mV) | arming, all three, 20 samples | 0.427 to 0.450 mV | 0.428 to 0.450 mV |
| threshold / release at the low edge, ff_hot | arming, all three, 0 samples | 1.02 / 0.53 mV | 1.20 / 0.69 mV |
| smallest lead at the edges (ff_hot, high edge) | arm_edge, all three | 1.82 ns | 1.52 ns |
| smallest ARM_D hold (ss_cold, high edge) | arm_edge, all three | 3.97 ns | 4.00 ns |
| largest walk at the edges | arm_edge, all three | 100.1 ps | 98.4 ps |
| walk, tt / ss_cold / ff_hot | channel | 28.4 / 95.2 / 35.8 ps | 39.0 / 93.5 / 35.6 ps |
| arming lead at 5 mV | channel | 6.08 / 9.90 / 3.47 ns | 6.20 / 9.96 / 3.27 ns |
| crossing | channel | 3.57 / 4.19 / 3.22 ns | 3.57 / 4.18 / 3.23 ns |
| pulse errors | channel, channel_held, keep, noise | 0 | 0 |
| flavour cases 1 to 4: largest walk / smallest lead | channel_held, all three | 93.4 ps / 3.26 ns | 92.7 ps / 3.02 ns |
| walk / lead, ss_cold and ff_hot | keep | 96.1, 35.7 ps / 9.90, 3.47 ns | 96.4, 35.6 ps / 9.96, 3.28 ns |
| walk with noise, tt / ss_cold / ff_hot | noise | 112.3 / 142.7 / 60.0 ps | 107.3 / 134.2 / 67.4 ps |
| jitter | jitter | 178.0 / 142.2 / 204.6 ps | 178.0 / 142.2 / 204.6 ps |
| supply current, tt | supply | 4.159 mA | 4.158 mA |

The trim bench on 20 seeds at every corner (`signoff sim signoff/cfd.toml trim --schematic --corner tt,ss_cold,ff_hot --samples 20 -j 2`, 1702 s of user CPU time before and 1741 s after) gives the same chips, since the netlist order does not change. The worst walk is 220, 262 and 378 ps at tt, ss_cold and ff_hot before and 218, 261 and 378 ps after, the smallest lead 5.00, 8.84 and 2.11 ns before and 5.12, 8.90 and 1.95 ns after, and the residuals and drifts agree to 0.001 mV. Seed 5 at ff_hot misses seeds_walk on the schematic in both, with a residual of −0.118 mV below the lobe's edge, and the row drift misses on 11 of 40 values in both.

The stage gains do not move. On the schematic the row arming_sigma misses before and after, so its extracted figure is the one to judge. The arming pair's margin of the channel bench (vsd_arm_mv, 40 mV at ff_hot with flavour 4) belongs to cfd_arm_pre and does not move either. In the arming bench's operating point at rest the preamplifier's cascodes keep 0.11 V against 0.21 V of VDSsat there, and that stage was not changed.

Attempt 3 stays in the branch, on the schematic only. Three things follow from it.

- The drawn cfd_arm_d2s still has the pair's n-well on TAIL, so its own configuration fails LVS until the layout ties that well to VDD, and the channel's extracted runs still carry the old cell.
- The threshold's centre at ff_hot rises from 2.12 to 2.30 mV, nearer the 2.4 mV of tt and ss_cold, and the lead at the high edge falls by 0.30 ns there. The arming output stage note read 0.68 ns at that edge on the extracted channel, so the extracted figure must be read again with the arming edges taken from the new spread (make arming-edges).
- The walk at tt rises by 10.6 ps from one step (28.1 mV, 12 ps earlier), the only delay that moved by more than 2 ps. It stays within the 60 ps of dispersion_tt.

## Flavour cases on the channel

Walk and arming lead at 5 mV of the nominal chip with code 32 held, `signoff sim signoff/cfd.toml channel_held --schematic --corner tt,ss_cold,ff_hot --samples 0 --at flavour=1,2,3,4 -j 2`. No case has a pulse error.

| Design | Corner | flavour 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| before (d27790f) | tt | 32 ps / 6.41 ns | 27 ps / 5.75 ns | 85 ps / 6.06 ns | 42 ps / 5.80 ns |
|  | ss_cold | 93 ps / 10.24 ns | 92 ps / 9.60 ns | 84 ps / 9.63 ns | 86 ps / 10.10 ns |
|  | ff_hot | 35 ps / 3.61 ns | 36 ps / 3.26 ns | 51 ps / 3.38 ns | 23 ps / 4.65 ns |
| attempt 1 (5f2ac0b) | tt | 118 ps / 6.53 ns | 115 ps / 5.86 ns | 123 ps / 6.11 ns | 73 ps / 5.97 ns |
|  | ss_cold | 111 ps / 10.24 ns | 112 ps / 9.60 ns | 95 ps / 9.58 ns | 127 ps / 10.16 ns |
|  | ff_hot | 45 ps / 3.80 ns | 41 ps / 3.44 ns | 60 ps / 3.52 ns | 30 ps / 4.91 ns |
| attempt 2 (0b17cd1) | tt | 123 ps / 6.65 ns | 122 ps / 5.98 ns | 126 ps / 6.23 ns | 76 ps / 6.10 ns |
|  | ss_cold | 107 ps / 10.35 ns | 108 ps / 9.71 ns | 94 ps / 9.68 ns | 123 ps / 10.28 ns |
|  | ff_hot | 56 ps / 3.92 ns | 50 ps / 3.55 ns | 67 ps / 3.62 ns | 37 ps / 5.00 ns |
| attempt 3 (354b05e) | tt | 37 ps / 6.57 ns | 38 ps / 5.85 ns | 84 ps / 6.12 ns | 39 ps / 6.20 ns |
|  | ss_cold | 92 ps / 10.31 ns | 93 ps / 9.66 ns | 84 ps / 9.67 ns | 87 ps / 10.27 ns |
|  | ff_hot | 34 ps / 3.53 ns | 36 ps / 3.02 ns | 51 ps / 3.39 ns | 25 ps / 3.12 ns |

Attempts 1 and 2 leave the arming path as it was, and their arming figures are those before.

## Runs

Every run is on the schematic of every leaf, -j 2, on a machine shared with other work. User CPU time of each command on d27790f: gains 14.5 s (15 runs), channel 69.8 s (3), arming 77.0 s (30, the edge runs included), supply 7.0 s, jitter 32.0 s (3), channel_held 211.6 s (12), arming with 20 samples 164.6 s, arm_edge 93.2 s (6), keep 40.2 s (2) and noise 92.8 s (3). No bench, row or fault of the configuration changed, so CI runs what it ran before, but the drawn cfd_arm_d2s fails LVS in its own configuration until its layout follows attempt 3. The operating points come from scratch copies of the run decks with a control block that prints the devices' figures, on signoff's .spiceinit. The sizing sweeps ran the gains bench on netlists edited in build/xschem, which `make netlists` then rebuilt from the schematics.
