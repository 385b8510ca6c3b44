# The channel on mismatch seeds

The seeds bench is the channel deck on 20 mismatch seeds at each corner. The search runs at 27 °C and 1.8 V as the tester runs it, and the sweep at the corner's temperature and supply with the code that the tester read from SDO. Its rows hold every seed to no pulse error, a walk within ±300 ps, an arming lead of at least 0.3 ns and a ZC lobe of at least 0.5 ns before the 5 mV crossing.

## Attempts

| Attempt | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | first cut, search at each corner's own temperature (review runs) | 6 of 20 seeds fail: 5 miss the 5 mV pulse, one walks 436 ps; others up to 234 ps | | 8 of 12 seeds fail; one walks 382 ps |
| 2 | constant-gm first-stage tail, first-stage loads at 350 Ω, search at 27 °C and 1.8 V, first-cut arming | of 9 seeds, 4 miss the 5 mV pulse and one walks 1503 ps with the lead at −1.59 ns; others 31 to 203 ps | | |
| 3 | arming redesigned in pulse terms, Δ for the slower arming, extracted ladder, divider and first stage | every seed met: walk 82 to 240 ps, lead 3.4 to 4.9 ns, lobe 4.1 to 7.0 ns | seed 17 gives a second OUT pulse after each of the five largest pulses; the others walk 23 to 192 ps | walk up to 485 ps (seed 3) and 352 ps (seed 2), lead down to 0.007 ns (seed 4) |

Attempt 2 was stopped after 9 seeds at tt, because the arming comparator was still the first cut's. The figures of attempt 3 come from `signoff sim signoff/cfd.toml seeds --corner tt,ss_cold,ff_hot` on the extracted core, and the whole signoff run named in the README repeats them.

## Seed 17 at ss_cold

After the 500 mV pulse ARM falls at 35.3 ns, when IN is back within 0.1 mV of the baseline, and rises again at 45.4 ns for 2 ns while IN is within 5 µV of it. ZC and ZCD are still high at that moment, because the ladder's tail keeps FRAC − DEL a few tens of microvolts positive, so the latch sets a second time. The re-arm comes as FRAC − DEL passes through zero and the comparator chain switches. The most likely path is a kick through the shared VBP and VBQ, which set the arming comparator's designed offset, but this has not been checked. A local R-C on the arming comparator's bias, as cfd_d2s has on VBP, is the next step.

## Walk and lead at ff_hot

On the nominal chip the comparator's dispersion at ff_hot is 141 ps. A seed's residual r then moves the 5 mV edge by about r/K, and the residual at ff_hot spreads with σ 0.069 mV on the extracted core (−0.142 to +0.107 mV), against the 0.06 mV that ±300 ps leaves. Seed 3 crosses early: ZC idles high, falls only 3.8 ns into the 5 mV pulse and rises again at 5.3 ns, so its residual sits near the bottom of the 0.25 mV lobe and the 5 mV edge comes 0.5 ns before the others. On seed 4 ZC idles low and rises at 6.2 ns, but ARM_D rises at 11.0 ns, together with ZCD, because that seed's arming threshold is high. The lead falls on seeds whose arming threshold is high, because the arming comparator at ff_hot has the widest spread (σ 0.46 mV) and is slowest there (9.4 ns to ARM at 5 mV). Both need a smaller residual drift behind the first stage (residual drift note) and a faster arming path, and stay open.
