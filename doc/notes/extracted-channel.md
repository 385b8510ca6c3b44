# The channel from its leaves' extractions

Every leaf of xschem/ is drawn, each by its own script in layout/ (layout notes of each cell), and signoff/cfd.toml and signoff/cfd_lumped_channel.toml list all fourteen with their layouts, so every bench of the channel simulates the leaves from their merged extractions. The comparator levels no longer carry the estimated loads of the two drawn output stages' own nodes (CW_zcc_zc, 20 fF on ZC, and CW_arm_arm, 30 fF on ARM), since each stage's extraction holds its output node. The estimated wires between blocks stay until the core's macro draws them, each level saying so:

| Level | Estimated wire | Value |
|---|---|---|
| cfd_zcc | the stage outputs o2p to o6n | 15 fF each |
| cfd_arm | a1p and a1n, a2p to a3n | 30 fF and 15 fF each |
| cfd_channel | VBP, VBQ, VBG | 100, 60 and 60 fF |
| cfd_channel | ZC, ZCD, ARM, OUT | 40, 20, 40 and 30 fF |

## Nominal chip

The schematic column is the channel with the six cells drawn before (ladder, divider, first stage, arming preamplifier, DAC, lumped shaper) extracted and the eight others from their schematics, on df78dbb. The extracted column is every leaf extracted, on 9f32cb9, which also holds the two fixes below. Both come from `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot -j 3` for the channel, jitter, supply and gains benches, and the arming bench with `--samples 0`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk | 28.5 → 45.6 ps | 84.8 → 86.0 ps | 33.9 → 43.0 ps |
| jitter at 5 mV | 163.9 → 155.7 ps | 124.7 → 122.2 ps | 198.7 → 195.8 ps |
| first stage's bandwidth | 377 → 369 MHz | 330 → 323 MHz | 448 → 438 MHz |
| gain stages' bandwidth | 433 → 348 MHz | 394 → 310 MHz | 462 → 383 MHz |
| arming lead at 5 mV | 5.88 → 5.92 ns | 9.56 → 10.22 ns | 2.85 → 3.00 ns |
| arming threshold | 2.421 → 2.412 mV | 2.401 → 2.401 mV | 2.392 → 2.328 mV |
| arming release | 1.861 → 1.841 mV | 1.789 → 1.770 mV | 1.881 → 1.807 mV |
| fixed delay (ZC to ZCD) | 9.68 → 10.85 ns | 12.83 → 14.83 ns | 7.45 → 8.33 ns |
| arming hold (ARM_D past ZCD) | 9.39 → 10.09 ns | 6.89 → 7.72 ns | 11.88 → 12.45 ns |
| crossing at 5 mV | 3.97 → 3.99 ns | 4.59 → 4.51 ns | 3.31 → 3.68 ns |
| lobe before the 5 mV crossing | 4.25 → 3.76 ns | 4.83 → 4.25 ns | 3.62 → 3.26 ns |
| OUT delay at 5 mV | 16.71 → 18.58 ns | 20.73 → 23.60 ns | 13.74 → 15.22 ns |
| supply current | 4.102 → 4.086 mA | 2.925 → 2.915 mA | 5.862 → 5.835 mA |

The supply bench's own reading holds its row at tt and refuses the bias currents of the other corners, so the ss_cold and ff_hot currents are the mean of its idd column from 2 to 3 µs in the same runs (the tt figure reads the same both ways).

Most figures move by less than a tenth of their row's margin. Those that move more, or that have no row of their own:

- **Gain stages' bandwidth, −20 %.** Each drawn cfd_gain carries 14.9 and 16.0 fF of wiring on OUTN and OUTP (5.9 fF of it to TAIL, gain layout note) and 10 to 11 fF on its inputs, on nodes of about 100 fF, in all five positions. Every edge of the chain comes later.
- **Lobe and crossing at 5 mV.** With the chain slower, ZC's fall on the lobe comes at 3.0 to 3.3 ns at ff_hot, against about 2.5 ns, within 0.4 ns of the crossing. That fall kicks FRAC − DEL by about −0.09 mV through the first stage (−0.107 to −0.197 mV between 3.08 and 3.43 ns in the extracted run), so the crossing reads 3.68 ns against 3.31 ns, 0.37 ns of the crossing row's 0.69 ns margin at ff_hot (a stretch row). The lobe shortens by 0.4 to 0.6 ns at every corner, against seeds_lobe's 0.5 ns floor.
- **Fixed delay, +12 to +16 %.** cfd_delay's N2 carries 51.5 fF of wiring beside its 0.72 pF MIM (fixed delay layout note). Δ has no row of its own. It sets the arming hold with the latch, which grows by 0.6 to 0.8 ns, and every OUT delay, which grows by 1.5 to 2.9 ns and moves no walk.
- **Arming lead at ss_cold, +0.66 ns.** ARM rises 0.74 ns earlier there with the drawn arming path and M7 at W = 4 µm (below), and the crossing 0.08 ns earlier, against a lead that stands 9.3 ns above its limit.

## Seeds

Worst seed of each row on the same 20 seeds, each with its code found at 27 °C and 1.8 V and read at the corner, before (the clean-clone run of 2e377d7, the eight leaves from their schematics) and after (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 7` on the circuits of 9f32cb9):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| seeds_walk, most | 204 ps (seed 15) → 243 ps (seed 14) | 253 ps (seed 17) → 295 ps (seed 6) | 276 ps (seed 12) → 265 ps (seed 12) |
| seeds_arm_lead, least | 4.99 ns (seed 15) → 4.81 ns (seed 11) | 8.76 ns (seed 7) → 9.03 ns (seed 20) | 1.79 ns (seed 8) → 1.37 ns (seed 20) |
| seeds_lobe, least | 3.30 ns (seed 3) → 2.82 ns (seed 19) | 3.62 ns (seed 12) → 3.14 ns (seed 12) | 2.33 ns (seed 6) → 2.59 ns (seed 20) |
| residual_corners, range | −0.070 to +0.026 mV → −0.090 to +0.028 mV | −0.100 to +0.062 mV → −0.108 to +0.047 mV | −0.110 to +0.058 mV → −0.076 to +0.031 mV |
| drift, range (pending) | | −0.047 to +0.047 mV → −0.086 to +0.049 mV | −0.035 to +0.052 mV → −0.036 to +0.054 mV |

The worst walk is seed 6 at ss_cold, whose residual is +0.047 mV, 0.012 mV inside the edge of that corner's window (walk window note). Its record shows one ZC rise at 7.7 to 8.1 ns and one OUT pulse at 23.4 to 23.9 ns in every window, and its 5 mV edge is the latest, 0.47 ns after the largest step's.

## Rows that the extraction broke

- **arm_edge_lead at the high edge at ff_hot.** With the arming edges taken again from the drawn arming path's spread, the lead read 0.28 ns against 0.3 ns. The output pfet M7 of cfd_arm_d2s went from W = 2 to 4 µm, which gives 0.68 ns (arming output stage note).
- **seeds_walk at ff_hot.** Seed 12 walked 318.3 ps against 300 ps with the walk adjustment of the schematics (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 20` on 56eb7a6). Taking 22 % of the wiring off the gain stage's outputs gave 316.2 ps (gain layout note). The walk window of the extracted channel is centred on an adjustment of −0.0268 mV where the old one was −0.0125 mV, and with MUW at L = 9 µm the worst seed at every corner is within 295 ps (walk adjustment note).
- **The model bench's fit** stopped on a trial time scale at the end of its bracket. A missing edge of a trial now counts as late, and the row reads 68.7 ps (model fit note).

## Merged against Magic's own netlist

The eight new cells are simulated from their merged extractions, as the first stage, the arming preamplifier and the DAC are. A scratch copy of signoff/cfd.toml that names Magic's own netlist (build/extracted/CELL.spice) for the eight gives the same step bench at ss_cold and ff_hot (step drift +2.7159 and +1.2611 %) and the same offset bench on the nominal chip at three corners (−0.0057, −0.0033 and −0.0056 mV) to every printed digit, on ec028b3 (`signoff sim CONFIG step --corner ss_cold,ff_hot` and `signoff sim CONFIG offset --corner tt,ss_cold,ff_hot --samples 0` for both).
