# Delay after the ZCC over the corners

The architecture document (lightpulse-cfd architecture, section Blocks) holds Δ at 1.4 to 2.0 ns at every corner. In a development deck, a single R-C of res_high_po and MIM between inverters, with R dominant, moved from 1.35 ns at ff_hot to 2.5 ns at ss_cold, a ratio of 1.85, because the inverters slow down at ss_cold together with the R-C. A ratio of 1.43 cannot be met this way, and a delay starved from the bias moves the same way.

## History dependence

At ss_cold the search left a residual so small that ZC idled between the rails. ZC then fell only a few nanoseconds before the crossing, the R-C had not recovered, and ZCD came up to 0.5 ns late on the 8.89 mV and 15.8 mV pulses (walk 475 ps in a channel run during design). cfd_delay now delays only the rising edge: a pfet recharges the capacitor node as soon as A falls, so every rising edge starts from the same state, and ZCD falls within 0.7 to 1.2 ns of ZC.

## Bounds on Δ

The architecture also bounds Δ by the crossing time less 0.5 ns. That bound keeps a ZCD that replays a high baseline from still being high when ZC rises at the crossing. With the rising-edge delay, ZCD falls about 1 ns after the negative lobe pulls ZC low, whatever Δ is, so the bound no longer applies. What remains is the arming lead of at least 0.3 ns at 5 mV, and a positive lobe that keeps ZC high until ZCD rises. When the divider was halved for noise, the input node carried more load, arming at 5 mV slowed, and the lead fell to 0.07 ns at tt and 0.005 ns at ff_hot. Δ was lengthened to 2.7 ns at tt, 3.8 ns at ss_cold and 2.1 ns at ff_hot.

The figures come from development decks and `signoff sim` channel runs on the schematic during design. Those of the present design are in the README.

## Sizing for the slower arming comparator

The arming comparator of the real-chip redesign holds its threshold in pulse terms with a pair of 7200 µm² a side, and it is 1.4 to 3.0 ns slower at 5 mV than the first cut (arming speed note). With Δ left at 2.1 ns at ff_hot, the channel bench on the extracted core gave an arming lead of −0.81 ns and a walk of 819 ps there, because ARM_D then timed the 5 mV edge. The capacitor of cfd_delay went from 12 × 12 to 19 × 19 µm.

That exposed a history dependence. At ss_cold the 5 mV pulse holds ZC low for only 5.6 ns, and MB (W = 2) had not refilled the larger capacitor by the crossing, so that edge came 1.2 ns earlier than the 8.89 mV one, whose ZC had been low since the 500 mV pulse before it (walk 811 ps). MB is now W = 10 and refills N2 within the lobe.

| cfd_delay | Δ ss_cold | Δ ff_hot | lead ss_cold | lead ff_hot | walk ss_cold | walk ff_hot |
|---|---|---|---|---|---|---|
| 12 × 12 µm, MB W = 2 | 3.85 ns | 2.75 ns | | −0.81 ns | | 819 ps |
| 19 × 19 µm, MB W = 2 | 7.21 ns | 4.35 ns | 5.43 ns | 0.79 ns | 811 ps | 57 ps |
| 19 × 19 µm, MB W = 10 | 8.49 ns | 4.88 ns | 6.77 ns | 1.35 ns | 29 ps | 141 ps |

Each line comes from `signoff sim signoff/cfd.toml channel --corner ss_cold,ff_hot` on the nominal chip, with the ladder, the divider and the first stage extracted and the rest on the schematic. The first line with Δ 2.75 ns is from the ff_hot run alone. At ss_cold the 5 mV OUT edge now comes 16.3 ns after the pulse starts, which leaves ARM high long enough on the nominal chip; the seeds bench checks every seed.

## Sizing for the lead on every seed

With the 19 × 19 µm capacitor and R1 at L=31, seeds 4 and 11 of the seeds bench led ZCD by only 0.012 and 0.064 ns at ff_hot. Their arming thresholds were high, and the arming comparator at ff_hot is slowest exactly where Δ is shortest. A smaller threshold spread (arming mismatch note) lowers the worst seeds, but a seed at three sigma still arms about 1.8 ns later than the nominal chip at ff_hot (a 5 mV pulse armed at 9.3 ns with the nominal 2.38 mV and at 11.1 ns with 3.5 mV, from transients of the arming path with the pulse scaled to the same overdrive, before the smaller neutralization capacitors of the arming ringing note added 0.25 ns).

Δ is therefore longer by about a fifth: R1 is now L=37 (about 12.5 kΩ), and the capacitor and MB are unchanged, so the refill within the lobe is as before. The limit on the other side is ss_cold, where Δ grows most and the 5 mV OUT edge must still come while ARM is high. On the nominal chip at ss_cold ZCD now rises 17.2 ns after the 5 mV pulse starts and ARM_D falls at 22.0 ns. A seed whose threshold sits at three sigma above the mean releases about 0.8 ns earlier, which still leaves about 4 ns.

| R1 | Δ ss_cold | Δ ff_hot | lead ss_cold | lead ff_hot | walk ss_cold | walk ff_hot |
|---|---|---|---|---|---|---|
| L=31, cfd_d2s in the arming path | 8.49 ns | 4.88 ns | 6.77 ns | 1.35 ns | 29 ps | 141 ps |
| L=37, cfd_arm_d2s, gain stages neutralized with 0.11 pF | 9.87 ns | 5.69 ns | 7.45 ns | 2.01 ns | 30 ps | 138 ps |

The second line comes from `signoff sim signoff/cfd.toml channel --corner ss_cold,ff_hot` on the nominal chip, with the ladder, the divider and the first stage extracted, on the working tree of this change. Every OUT edge at ss_cold comes 17.7 ns after its pulse, and every pulse from 5 to 500 mV gives exactly one OUT pulse at both corners. The tt figures are in the arming lead note.
