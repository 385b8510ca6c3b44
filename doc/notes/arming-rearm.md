# Arming re-arm after large pulses

Each cfd_arm_gain stage ties each input to the output that moves with it by a MIM capacitor. The pair's own gate-drain capacitance is only its overlap, about 12 fF for W = 600 µm (cgdo of the lvt pfet is 0.02 fF/µm), so the capacitor does not cancel a Miller load. It feeds each output back in phase to its input, which gives the preamplifier's output node and the first stage's output node a negative capacitance and makes the arming path faster. It also takes damping out of the chain, and how much depends on the stage gains, which are highest at ss_cold.

## Failure

On the seeds bench at ss_cold, seed 17 gave a second OUT pulse after each of the five largest pulses (5 pulse errors), and the other 19 seeds gave none. After the 500 mV pulse ARM fell 34.9 ns after the pulse start and rose again at 45.0 ns for 1.9 ns, while V(IN) − V(VBL) was −3.5 µV. ZC and ZCD were still high (until 47.6 and 48.7 ns), because the ladder's tail keeps FRAC − DEL about 15 µV positive, so the latch set again and OUT rose at 45.9 ns.

## Cause

The capacitors were drawn at 10.4 × 10.4 µm, 0.22 pF (0.24 pF at the high capacitor corner), against the 0.15 pF of the arming speed note. With that much positive feedback the outputs of the preamplifier and of the two gain stages had a pair of lightly damped complex poles. The recovery from the overload of a large pulse excited it, and the second lobe of the ring moved the chain towards arming by about as much as seed 17's threshold.

A copy of the seeds run of seed 17 that also saved the arming comparator's inner nodes gave the following differential outputs, taken from their settled values (the 500 mV pulse starts at 0 ns).

| Node | Settled | First lobe | Second lobe | Third lobe |
|---|---|---|---|---|
| a1p − a1n (cfd_arm_pre) | −10.4 mV | −21.2 mV at 35.1 ns | +9.0 mV at 42.1 ns | −5.1 mV at 49.3 ns |
| a2p − a2n (first cfd_arm_gain) | −41.9 mV | −99 mV at 36 ns | +49.6 mV at 43.9 ns | −26 mV at 50 ns |
| a3p − a3n (second cfd_arm_gain) | −182 mV | −287 mV at 38 ns | +191 mV at 44.8 ns, where cfd_d2s trips | after the re-arm |

The ring has a period of 14 ns (72 MHz). Its later lobes fall by 0.55 every half period, which is an envelope time constant near 12 ns and a damping ratio near 0.19. The second lobe at a1 is 9.0 mV over a preamplifier gain of about 7.7, so it is about 1.2 mV at the pins. ARM falls on the first lobe, which pulls against arming, and HYS then moves the hysteresis current to OUTN, but the second lobe reaches the whole threshold.

Nothing else moved by that much. Until the re-arm, VBP stayed within 0.9 mV and VBQ within 1.8 mV of their settled values. The arming pair's tail was back within 0.5 mV by 30 ns, the cascode gate VC stayed 4 mV high, and the sink gate SB 8 mV high, both decaying over about 100 ns. Those last two are common to both sides of the preamplifier. With VBP and VBQ of the arming comparator held by ideal sources at their settled values, the ring was unchanged (second lobe +189 mV at a3) and ARM re-armed at 45.1 ns, so the suspected kick through the shared bias is not the cause.

## Why only seed 17

Seed 1 rings too. Its second lobe was +6.2 mV at a1 and +107 mV at a3, against the +196 mV that would take its a3 to the trip. Seed 17 rings a little more (damping ratio near 0.19 against 0.26 on seed 1) and arms earliest. Its threshold, read by applying the arming bench's ramp (5 mV/µs to 6 mV below the baseline) to the channel deck of that seed, is 1.77 mV in pulse terms (1.22 mV at the pins), with a release of 1.21 mV and 0.57 mV of hysteresis. Seed 1 reads 2.67 mV, 2.08 mV and 0.60 mV there. The second lobe therefore reaches seed 17's threshold and stops short of seed 1's.

Note that the arming bench's sample 17 is a different draw of the comparator. The arming bench reads 2.54 mV, 1.95 mV and 0.59 mV on its sample 17, because the mismatch of each instance is drawn in netlist order and the channel places the zero-crossing comparator ahead of the arming comparator. The bias cell comes first in both decks and draws the same values in both (VBP of seed 17 and seed 1 sits 2.2 and 2.1 mV lower in the channel, where it carries more load).

## Fix

The first fix drew the capacitors at 8.66 × 8.66 µm, 0.15 pF (0.17 pF at the high corner), in commit f87e7bd. The design now draws them at 7.4 × 7.4 µm, about 0.11 pF, where the ring has no second lobe, together with the arming path's own output stage and a longer fixed delay that win the speed back (ringing, arming output stage and delay notes). The cells keep their instance order, so every seed draws the same chip as before. On seed 17 at ss_cold:

| Capacitor | Second lobe at a3 | ARM falls | Re-arm | ARM at 5 mV |
|---|---|---|---|---|
| 0.22 pF (10.4 µm), before | +191 mV | 34.9 ns | 45.0 ns | 7.72 ns |
| 0.16 pF (9.0 µm) | +51 mV | 35.2 ns | none | 7.89 ns |
| 0.15 pF (8.66 µm), fix | +34 mV | 35.4 ns | none | 7.93 ns |
| 0.13 pF (8.2 µm) | +19 mV | 35.5 ns | none | 7.98 ns |
| 0.11 pF (7.35 µm) | no second lobe | 35.9 ns | none | 8.08 ns |
| 2 fF (1 µm) | no second lobe | 39.3 ns | none | 8.56 ns |

At 0.15 pF the second lobe is 18 % of what seed 17 needs to re-arm. The ring grows fast with the capacitor. A capacitor near the pair's own 12 fF, which would remove the feedback, slows arming at 5 mV by 0.84 ns. At 0.15 pF arming at 5 mV is 0.2 ns slower, at ff_hot too (ARM_D at 9.63 ns before and 9.82 ns after on the nominal chip), so the arming lead at ff_hot falls from 1.35 to 1.16 ns on the nominal chip. Reducing only the second stage's capacitor to 0.13 pF left a second lobe of +69 mV, so both stages take part in the ring. Reducing only the first stage's capacitor to 0.11 pF left +59 mV and cost 0.08 ns at 5 mV on seed 17 and 0.10 ns of lead on the nominal chip at ff_hot, about half the cost of the fix for a little less damping, but it needs a cell of its own for the first stage.

## Results

With the 0.15 pF capacitors of commit f87e7bd, on the schematic of the arming comparator and the extracted ladder, divider and first stage:

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| seeds, 20 seeds: pulse errors | 0 on every seed | 0 on every seed | 0 on every seed |
| seeds: walk | 82 to 240 ps (seed 9) | 23 to 190 ps (seed 13) | 106 to 631 ps (seed 4), 8 of 20 over 300 ps |
| seeds: arming lead, lowest | 3.04 ns (seed 2) | 5.39 ns (seed 2) | −0.46 ns (seed 4) and −0.32 ns (seed 11) |
| arming, 20 seeds: threshold | 2.04 to 2.99 mV, σ 0.31 mV | 2.06 to 2.94 mV, σ 0.29 mV | 1.86 to 3.40 mV, σ 0.46 mV |
| arming: lowest release | 1.53 mV | 1.47 mV | 1.34 mV |
| arming, nominal: threshold and release | 2.46 and 1.91 mV | 2.47 and 1.86 mV | 2.55 and 2.00 mV |
| channel, nominal: pulse errors, walk, lead | 0, 109 ps, 3.71 ns | 0, 29 ps, 6.45 ns | 0, 140 ps, 1.16 ns |
| noise on the baseline, nominal: pulse errors | 0 | 0 | 0 |
| model against transistors, and the model's arming lead at 5 mV | 31.4 ps, 3.78 ns | | |
| supply at a steady baseline | 4.28 mA | | |

At ss_cold every seed's threshold and release moved by less than 0.01 mV against the arming run before the fix, and the ranges at tt and ff_hot lie within 0.01 mV of those of the README run, because the capacitors carry no current at rest. The arming lead on the nominal chip fell by 0.26, 0.32 and 0.18 ns (from 3.97, 6.77 and 1.35 ns).

A second draw of 20 seeds at ss_cold (`--seed 2`, samples 20001 to 20020) shows the same failure and the same cure. With the old 0.22 pF capacitors samples 20004 and 20018 gave 6 and 5 pulse errors, each with two OUT rises after the 500 mV pulse. They are two of the four earliest-arming seeds of that draw (lead 7.75 and 7.66 ns, against 7.75 and 7.67 ns on samples 20015 and 20008, which stayed clean). With 0.15 pF every seed of that draw gives no pulse error, with walks of 23 to 213 ps and leads of at least 5.15 ns.

The price is paid at ff_hot. Seeds 4 and 11, the slowest to arm, led by only 0.012 and 0.064 ns before the fix and now lag by 0.46 and 0.32 ns, so ARM_D times their 5 mV edge and seed 4 walks 631 ps (485 ps was the worst before, on seed 3). Those rows were already unmet (seeds note, section Walk and lead at ff_hot) and need a faster arming path in any case. The fix takes 0.18 ns of that path on the nominal chip and up to 0.48 ns on the slowest seeds.

## Runs

The waveforms come from copies of the seeds run of seed 17 (and seed 1) made by `signoff sim signoff/cfd.toml seeds --corner ss_cold --samples 17 -j 2 --out build/sim-seeds-ss` at commit 884fd2a. Each copy kept the run's deck and cells with the sample's `.option seed` (the decks of two samples differ only in that line), ran with signoff's own .spiceinit (`set ngbehavior=hsa`), saved the arming comparator's nodes and device currents, and stopped the sweep at 1.3 µs. The thresholds of seeds 17 and 1 in the channel come from the same copies with the pulses moved past the end of the sweep and the arming bench's ramp added to the IN source. The tables of the section Results come from `signoff sim signoff/cfd.toml seeds --corner CORNER --samples 20 -j 2`, `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 20 -j 2`, `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2`, `signoff sim signoff/cfd.toml noise --corner tt,ss_cold,ff_hot -j 2`, `signoff sim signoff/cfd.toml model --corner tt -j 2` and `signoff sim signoff/cfd.toml supply --corner tt` at commit f87e7bd. The second draw comes from `signoff sim signoff/cfd.toml seeds --corner ss_cold --samples 20 --seed 2 -j 2` at f87e7bd and, for the old capacitors, with the generated cfd_arm_gain netlist set back to 10.4 × 10.4 µm. The figures before the fix at tt and ff_hot are those of the README run of commit cae7943, whose schematics, SPICE levels and benches are those of 884fd2a. The capacitor variants changed only the capacitor size in that copy, the ideal-bias run moved only xarm's VBP and VBQ onto two sources, and the ff_hot figures come from a copy of `signoff sim signoff/cfd.toml channel --corner ff_hot` in the same way. The gate-drain capacitance comes from the kit's model card and an operating point of the arming bench at ss_cold.
