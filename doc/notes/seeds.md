# The channel on mismatch seeds

The seeds rows read the trim bench, the channel deck with the residual ramps added, on 20 mismatch seeds at each corner; before 62378b3 a seeds bench of its own ran the channel deck alone. The search runs at 27 °C and 1.8 V as the tester runs it, and the sweep at the corner's temperature and supply with the code that the tester read from SDO. Its rows hold every seed to no pulse error, a walk within ±300 ps, an arming lead of at least 0.3 ns and a ZC lobe of at least 0.5 ns before the 5 mV crossing.

## Attempts

| Attempt | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | first cut, search at each corner's own temperature (review runs) | 6 of 20 seeds fail: 5 miss the 5 mV pulse, one walks 436 ps; others up to 234 ps | | 8 of 12 seeds fail; one walks 382 ps |
| 2 | constant-gm first-stage tail, first-stage loads at 350 Ω, search at 27 °C and 1.8 V, first-cut arming | of 9 seeds, 4 miss the 5 mV pulse and one walks 1503 ps with the lead at −1.59 ns; others 31 to 203 ps | | |
| 3 | arming redesigned in pulse terms, Δ for the slower arming, extracted ladder, divider and first stage | every seed met: walk 82 to 240 ps, lead 3.4 to 4.9 ns, lobe 4.1 to 7.0 ns | seed 17 gives a second OUT pulse after each of the five largest pulses; the others walk 23 to 192 ps | walk up to 485 ps (seed 3) and 352 ps (seed 2), lead down to 0.007 ns (seed 4) |
| 4 | code step 0.125 mV, arming output stage of its own, neutralization capacitors at 0.11 pF, Δ a fifth longer | every seed met: walk 33 to 240 ps, lead at least 3.58 ns, lobe at least 3.50 ns | every seed met: walk 39 to 220 ps, lead at least 6.57 ns, lobe at least 3.64 ns | no pulse errors, lead at least 1.43 ns (seed 4), lobe at least 2.48 ns; 6 seeds walk 329 to 541 ps (seed 19) |
| 5 | gain stages on a constant-gm reference of their own with flat gains, walk adjustment of −0.025 mV in normal operation | every seed met: walk 26 to 190 ps, lead at least 3.20 ns, lobe at least 3.19 ns | every seed met: walk 60 to 204 ps, lead at least 6.65 ns, lobe at least 3.62 ns | every seed met: walk 33 to 290 ps (seed 7), lead at least 0.56 ns (seed 3), lobe at least 2.36 ns |
| 6 | final design: the first stage with an L = 0.7 µm pair, walk adjustment −0.0126 mV | every seed met: walk 24 to 177 ps, lead at least 3.33 ns, lobe at least 3.45 ns | every seed met: walk 65 to 180 ps, lead at least 6.40 ns, lobe at least 3.47 ns | seed 13 walks 398 ps, the others 34 to 258 ps; lead at least 0.48 ns (seed 3), lobe at least 2.56 ns |

Attempt 2 was stopped after 9 seeds at tt, because the arming comparator was still the first cut's. The figures of attempt 3 come from `signoff sim signoff/cfd.toml seeds --corner tt,ss_cold,ff_hot` on the extracted core and the whole signoff run of commit cae7943. Those of attempt 4 come from the whole signoff run of 8203289, and those of attempt 5 from `signoff sim signoff/cfd.toml seeds --corner tt,ss_cold,ff_hot --samples 20` on the circuits of commit e0e1080 (the final figures are in the README).

## Seed 17 at ss_cold

After the 500 mV pulse ARM fell 34.9 ns after the pulse start, when IN was back within 0.15 mV of the baseline, and rose again at 45.0 ns for 1.9 ns while IN was within 5 µV of it. ZC and ZCD were still high, because the ladder's tail keeps FRAC − DEL about 15 µV positive, so the latch set a second time and OUT rose again at 45.9 ns. The same happened after the 281, 158, 88.9 and 50 mV pulses, with the second OUT edge 44.0, 42.1, 40.2 and 38.7 ns after their start.

The stage outputs of the arming comparator show a damped ring with a period of 14 ns (72 MHz) and an envelope time constant near 12 ns. Taken from their settled values, a1p − a1n of cfd_arm_pre swings to −21.2 mV at 35.1 ns, +9.0 mV at 42.1 ns and −5.1 mV at 49.3 ns, and the second lobe grows to +49.6 mV at a2 (43.9 ns) and +191 mV at a3 (44.8 ns), where cfd_d2s trips. The second lobe is about 1.2 mV at the pins, and seed 17's threshold in the channel is only 1.22 mV at the pins (1.77 mV in pulse terms, release 1.21 mV, read with the arming bench's ramp on the channel deck of that seed). Seed 1 rings with a second lobe of +6.2 mV at a1 against a threshold of 2.67 mV in pulse terms and stays low. VBP and VBQ move by under 2 mV, and with both held by ideal sources the re-arm came at the same time, so the shared bias is not the path.

The ring comes from the cross-coupled capacitors of cfd_arm_gain, which were 0.22 pF against a gate-drain capacitance of about 12 fF and so acted as positive feedback (re-arm note). At 0.15 pF the second lobe at a3 falls to +34 mV, seed 17 gives no pulse error, and arming at 5 mV is about 0.2 ns slower. The design now draws them at 0.11 pF, where the ring has no second lobe (ringing note), and the arming output stage and the longer fixed delay of attempt 4 win the speed back. In the README's run seed 17 gives one OUT pulse per input pulse, and after the 500 mV pulse ARM_D falls 36.5 ns after its start and stays low.

| Seeds at ss_cold, 0.15 pF | Pulse errors | Walk | Arming lead | Lobe |
|---|---|---|---|---|
| 20 seeds | 0 on every seed | 23 to 190 ps (seed 13) | 5.39 ns (seed 2) to 7.43 ns | 3.61 ns (seed 1) to 7.46 ns |
| seed 17 | 0 | 75 ps | 7.42 ns | 7.36 ns |

On a second draw of 20 seeds at ss_cold (`--seed 2`) the old capacitors gave a second OUT pulse on samples 20004 and 20018 (6 and 5 pulse errors), two of the four earliest-arming seeds of that draw, and the 0.15 pF capacitors give none. With the same capacitors every seed at tt and at ff_hot gives no pulse error either. The tt seeds walk 82 to 240 ps (seed 9) and lead by at least 3.04 ns (seed 2). At ff_hot the slower arming costs seeds 4 and 11 their lead, which falls from 0.012 and 0.064 ns to −0.46 and −0.32 ns, and seed 4 then walks 631 ps, so 8 of 20 seeds at ff_hot walk over 300 ps (323 to 631 ps).

The waveforms come from copies of sample 17 and sample 1 of `signoff sim signoff/cfd.toml seeds --corner ss_cold --samples 17 -j 2 --out build/sim-seeds-ss` at commit 884fd2a, with the arming comparator's nodes saved (re-arm note, section Runs). The table and the figures at tt and ff_hot come from `signoff sim signoff/cfd.toml seeds --corner CORNER --samples 20 -j 2` at each corner with the 0.15 pF capacitors.

## Walk and lead at ff_hot

In attempt 3 the lead fell on seeds whose arming threshold is high, because the arming comparator at ff_hot had the widest spread (σ 0.46 mV) and was slowest there (9.4 ns to ARM at 5 mV). On seed 4 ZC idled low and rose at 6.2 ns, but ARM_D rose at 11.0 ns, together with ZCD. With the arming output stage the spread at ff_hot is σ 0.32 mV on the arming bench's 20 seeds, and with Δ a fifth longer (5.4 to 6.3 ns at ff_hot) seed 4 now leads by 1.43 ns. In the README's run ARM_D rises 10.1 ns into its 5 mV pulse and ZCD 11.6 ns.

The walk at ff_hot still misses on six seeds. On the nominal chip the comparator's dispersion at ff_hot is 137 ps, and a seed's residual r moves the 5 mV edge by about r/K. All six keep a positive residual at ff_hot (trim span note), and the worst, seed 19, keeps +0.127 mV and walks 541 ps. Its ZC idles low and rises about 0.7 ns later into the 5 mV pulse than on seed 4, while ARM_D leads ZCD by 3.4 ns, so the residual and not the arming sets that edge. The residual at a corner and the comparator's dispersion belong to the work on walk on trimmed chips (architecture, section Walk on trimmed chips), and the row stood pending after attempt 4.

## Attempt 5

Two changes closed the walk at ff_hot. The cfd_gain stages hold their gain within 4.4 % of tt at every corner on a constant-gm reference of their own (stage gains note), which took the drift of a trimmed balance from 27 °C to ff_hot from σ 0.055 to 0.023 mV (drift budget note), and the walk adjustment moves every chip's balance by −0.025 mV in normal operation, into the middle of the walk window (walk adjustment and walk window notes). The nominal chip then walks 42, 97 and 45 ps at tt, ss_cold and ff_hot, and every seed at every corner stays within ±300 ps.

The margin is thin at ff_hot, where seed 7 walks 290 ps. Its lobe is the shortest of the 20 (2.36 ns), the mark of a negative residual near the window's lower edge. Seed 3 at ff_hot leads by 0.56 ns, the least of every seed, because its arming threshold is high. The new devices of cfd_bias and cfd_trimdac change the mismatch draw, so these are other chips than those of attempt 4, and the draw of an intermediate state (flat gains without the adjustment) had two seeds at ff_hot that led by −0.64 and 0.10 ns (stage gains note). Chips at the edges of the arming spread belong to the work on arming over its whole budget.

## Attempt 6

The first stage's longer pair (first-stage gain note) and the walk adjustment at −0.0126 mV (walk window note) make the final design. Its devices change the order of the extracted netlist, so the draw is new again. In the clean-clone run of 8b80585, seed 13 at ff_hot walks 398 ps and every other seed run stays within ±300 ps. On that seed the trim bench reads +0.099 mV at ff_hot, of which +0.054 mV is its residual at 27 °C and 1.8 V and +0.045 mV the drift of its fused code, and its 5 mV edge comes 0.4 ns late with the longest lobe of the 20 (6.43 ns). That is the case that the budget of the walk window predicts for a chip whose drift lies beyond about half a sigma of the terms after the rounding, so the row stays in signoff/pending. On the draw of attempt 5, with the old first stage and an adjustment of −0.0126 mV, every seed met the row (walk at most 275 ps, `signoff sim signoff/cfd.toml seeds --corner tt,ss_cold,ff_hot --samples 20` on the circuits of the commit that sets L = 19 µm for MUW).

## The DAC from its extraction

The channel benches now simulate the trim DAC from its merged extraction (merged fingers note). It holds its devices in another order than its schematic, so the draw is new once more. In the clean-clone run of ccf8180 named in the README, seed 6 at ff_hot walks 338 ps and every other seed run stays within ±300 ps (seed 12 at ff_hot next, at 276 ps). Seed 6 keeps −0.110 mV of residual at ff_hot, of which −0.075 mV is its residual at 27 °C and 1.8 V, at the lower edge of the search's rounding with the walk adjustment, and −0.035 mV the drift of its fused code. Its record (build/signoff/cfd/spec/trim/ff_hot_sample_6/channel.dat) shows a clean lobe of FRAC − DEL at 5 mV and a single ZC edge, which rises about 0.4 ns before that of seed 1, and the shortest lobe of the 20 (2.27 ns), the mark of a negative residual. It is the same case as seed 13 of attempt 6 on the other side of the window, so the row stays in signoff/pending.


## On the package

With each supply pin through 1 nH and 0.2 Ω and the shaper on its own ground pin (real supply note), the draw is the same as in the run of ccf8180, since the channel's devices keep their order. In the clean-clone run of 84914c4 named in the README every seed run, with its code found at 27 °C and 1.8 V, stays within ±300 ps, at most 204, 253 and 276 ps at tt, ss_cold and ff_hot, so seeds_walk is met and has left signoff/pending. Seed 6 at ff_hot keeps its residual of −0.110 mV and walks 264 ps, against 338 ps on the ideal supply. The nominal chip's walk at ff_hot fell from 47 to 34 ps, and the walk window, which is the band of residuals that that walk leaves within ±300 ps, moved with it.

The worst is now seed 12 at ff_hot, with 276 ps and a residual of +0.058 mV there. Its record (build/signoff/cfd/spec/trim/ff_hot_sample_12/channel.dat) shows ZC low from before the 5 mV pulse and one rise, 6.4 ns into it, after a clean lobe of FRAC − DEL, which is the mark of a positive residual near the window's upper edge. Nothing in the package changed the budget of the walk window, and the drift of 6 of the 40 seed runs at ss_cold and ff_hot still lies beyond ±0.035 mV, so a fused code keeps this walk only within about half a sigma of its drift (walk window and drift budget notes).
