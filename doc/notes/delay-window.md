# Delay after the ZCC over the corners

The architecture document (lightpulse-cfd architecture, section Blocks) holds Δ at 1.4 to 2.0 ns at every corner. A single R-C of res_high_po and MIM between inverters, with R dominant, moved from 1.35 ns at ff_hot to 2.5 ns at ss_cold, a ratio of 1.85, because the inverters slow down at ss_cold together with the R-C. A ratio of 1.43 cannot be met this way, and a delay starved from the bias moves the same way.

The bound that matters to the latch is Δ below the crossing time less 0.5 ns, together with an arming lead of at least 0.3 ns at 5 mV. We therefore size Δ against those two at each corner instead of the fixed window. It is now 2.2 ns at tt, 3.1 ns at ss_cold and 1.7 ns at ff_hot, with crossings of 3.1, 3.7 and 2.6 ns (delta_ns and crossing_ns of the channel bench, signoff run on commit b7e9f8e).

## History dependence

At ss_cold the search left a residual so small that ZC idled between the rails. ZC then fell only a few nanoseconds before the crossing, the R-C had not recovered, and ZCD came up to 0.5 ns late on the 8.89 mV and 15.8 mV pulses (walk 475 ps). cfd_delay now delays only the rising edge: a pfet recharges the capacitor node as soon as A falls, so every rising edge starts from the same state.
