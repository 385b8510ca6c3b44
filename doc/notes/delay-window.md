# Delay after the ZCC over the corners

The architecture document (lightpulse-cfd architecture, section Blocks) holds Δ at 1.4 to 2.0 ns at every corner. In a development deck, a single R-C of res_high_po and MIM between inverters, with R dominant, moved from 1.35 ns at ff_hot to 2.5 ns at ss_cold, a ratio of 1.85, because the inverters slow down at ss_cold together with the R-C. A ratio of 1.43 cannot be met this way, and a delay starved from the bias moves the same way.

## History dependence

At ss_cold the search left a residual so small that ZC idled between the rails. ZC then fell only a few nanoseconds before the crossing, the R-C had not recovered, and ZCD came up to 0.5 ns late on the 8.89 mV and 15.8 mV pulses (walk 475 ps in a channel run during design). cfd_delay now delays only the rising edge: a pfet recharges the capacitor node as soon as A falls, so every rising edge starts from the same state, and ZCD falls within 0.7 to 1.2 ns of ZC.

## Bounds on Δ

The architecture also bounds Δ by the crossing time less 0.5 ns. That bound keeps a ZCD that replays a high baseline from still being high when ZC rises at the crossing. With the rising-edge delay, ZCD falls about 1 ns after the negative lobe pulls ZC low, whatever Δ is, so the bound no longer applies. What remains is the arming lead of at least 0.3 ns at 5 mV, and a positive lobe that keeps ZC high until ZCD rises. When the divider was halved for noise, the input node carried more load, arming at 5 mV slowed, and the lead fell to 0.07 ns at tt and 0.005 ns at ff_hot. Δ was lengthened to 2.7 ns at tt, 3.8 ns at ss_cold and 2.1 ns at ff_hot.

The figures come from development decks and `signoff sim` channel runs on the schematic during design. Those of the present design are in the README.
