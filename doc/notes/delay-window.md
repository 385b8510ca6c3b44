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
