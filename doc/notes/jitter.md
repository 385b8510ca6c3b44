# Jitter at 5 mV

The jitter bench balances the code, centres the last resistor-loaded stage with a small baseline shift of its own, integrates the .noise output there from 10 kHz to 10 GHz and divides it by the slope at the crossing of a 5 mV pulse. The first cut gave 370 ps at tt, against 300 ps at every corner. A noise breakdown by device put about half of the output noise in the ladder, a third in the preamplifier and a tenth in the divider.

## Attempts

Each figure is jitter_ps from `signoff sim signoff/cfd.toml jitter` on the schematic at the corners named.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut: ladder 1.3 kΩ, 4.1 pF; preamplifier 0.8 mA, pole 150 MHz | 370 | | |
| preamplifier pole near 250 MHz | 327 | | |
| preamplifier 1.2 mA, fast cfd_gain stages, ladder R/2 and C×2, divider 75 Ω with 1.6 pF at FRAC | 229 | | |
| fifth gain stage, jitter taken at its output | 269 | 257 | 427 |
| last stage centred before .noise | 272 | 256 | 429 |
| preamplifier loads 800 Ω | 272 | 305 | 380 |
| ladder R/3 and C×3 | 264 | 240 | 373 |
| cfd_gain pair W=200 | 311 | 363 | 432 |
| preamplifier pole near 420 MHz (32 fF across) | 252 | 233 | 351 |
| preamplifier loads 1 kΩ | 251 | 265 | 367 |
| cfd_gain pair W=60 | 247 | 210 | 363 |
| preamplifier 1.5 mA, cfd_gain 200 µA | 259 | 257 | 362 |
| preamplifier pair of 1200 µm² a side | 260 | 414 | 367 |
| preamplifier loads 1 kΩ, no capacitors to VSS | 250 | 264 | 366 |
| jitter slope over ±5 mV instead of ±20 mV at the last stage | | | 334 |
| ladder R/4 and C×4 | 252 | 221 | 336 |
| divider units of 50 Ω, 3.2 pF at FRAC | 216 | 199 | 279 |
| the same with the ladder shortened to cross at 3.3 ns at tt | 230 | 215 | 301 |
| 0.29 pF at FRAC, ladder retuned to cross at 3.2 ns at tt, kept | 208 | 197 | 270 |

A narrower band always lost more slope at the last stage than it saved in noise, so the preamplifier pole moved up from the 150 MHz of the architecture document. The same held at FRAC: a small capacitor there keeps the fraction fast and the crossing steep. At ff_hot kT is 19 % higher, gm/I of the weak-inversion pairs is lower and the low resistor corner cuts every stage gain, so that corner sets the design. The ±20 mV secant that the bench first used spanned 1 ns of a curving waveform at ff_hot and read the slope low, so the bench now times ±5 mV. The figures of the kept design in the signoff run named in the README are given there.

## Arming load

Until commit 7cce5d3 the jitter bench held the shaper, the zero-crossing comparator, the DAC and the bias, but not the arming comparator, whose pair loads IN and VBL with about 10 pF. The channel's crossing therefore sat at 3.95 ns at tt while the bench's lay near 3.2 ns, and the bench read the slope at 5 mV as 0.229 mV/ns where the channel has about 0.26 mV/ns. The bench now carries cfd_arm on IN and VBL, as the channel does. At tt it gives 154 ps, with σv of 40.2 µV and a slope of 0.261 mV/ns (`signoff sim signoff/cfd.toml jitter --corner tt`, and the same in the whole signoff run of commit cae7943), against 204 ps, 46.7 µV and 0.229 mV/ns without that load in the signoff run of commit 541aaae. The capacitance on IN also filters the source's and the divider's noise, which lowers σv.
