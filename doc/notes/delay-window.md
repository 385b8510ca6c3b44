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

## Supply push

The delay's ramp runs on N2, which C1 ties to VDD, and until this change an inverter on VDD and VSS judged it. A dip of VDD − VSS moved N2 with VDD and the inverter's threshold with the middle of the supply, so ZCD moved by about 5 ps a millivolt of a dip that covered the trip (design review R64). The trip is now a comparison of N2 with NR, the tap of a divider of one res_high_po width (RA and RB, 50 and 33.5 µm of the 0.35 µm cell) that CR (14.6 × 11.6 µm MIM) ties to VDD. Both nodes follow VDD at once and neither follows VSS, so a dip moves the two together, while at rest NR sits at 0.4 of the supply at every corner, so Δ still follows the R-C. A pfet_01v8_lvt pair compares them. Its tail from VDD has its gate on NR, so neither the tail's gate nor the pair's common mode moves with a dip, and an nfet mirror and the two inverters of the old chain follow. R1 is now 1 × 40 µm and C1 18 × 18 µm, so that Δ stays at tt with the comparator's own delay in it.

A dip also keeps some charge from the R-C, because R1 carries less current while VDD − VSS is low, and the ramp then reaches the trip later. CR and the divider, about 4 ns together, take that back on NR for dips up to a few nanoseconds before the trip. For dips near the start of the ramp about δ·t/VDD is left (10 mV for 1 ns at 1.71 V moves the trip by about 6 ps), which no tap on a static divider can take back, since it does not know when the ramp started.

The comparator draws about 25 µA and the divider 24 µA from VDDD at tt, 50 µA for the cell, which drew none at rest before. The channel's supply current at a steady baseline went from 4.19 to 4.25 mA at tt (`signoff sim signoff/cfd.toml supply --corner tt -j 2` on commit 517db9c), against 4.4 mA.

### The bench

bench/delay_push.sp holds cfd_delay as the core drives it, ZC from an ideal edge through 4.7 kΩ with 46 fF and ZCD into 19 fF. The supply comes from the board through the package (bench/package.spice), with the channel's two decoupling cells across VDDD and VSSD as their 82 pF behind 4.65 Ω, and the dips are sources in series between those and the delay's pins. Each run starts from the operating point with one dip of 10 mV and 1 ns with 50 ps edges, on VDD (down and up) or on VSS (up and down). The dip's start steps by 0.2 ns from 70 ps before the input's rise, where the ramp starts, to at least 1 ns after the reference run's trip (bench/delay_push.control). The reference run has the same sources at zero gain, and every run has a maximum step of 50 ps and reltol 1e-5. Every run starts at zero, so that meas keeps its times to a femtosecond, where one long run of windows lost them to the microseconds' digits. signoff/cfd_delay.toml runs it as the bench push, and its row delay_push holds the largest shift within 10 ps at tt, ss_cold and ff_hot.

The first deck chose each corner's plan with ngspice's .if on the supply, and ngspice then left the kit's own parameters undefined, so the plan is now worked out in the control block from the reference run's trip.

| ZCD's largest shift | tt | ss_cold | ff_hot |
|---|---|---|---|
| before, schematic | 70.4 ps | 47.4 ps | 56.8 ps |
| before, drawn cell | 57.2 ps | 13.0 ps | 53.8 ps |
| after, schematic | 4.6 ps | 6.3 ps | 6.2 ps |
| after, drawn cell | 5.4 ps | 7.9 ps | 5.4 ps |
| Δ in the bench, before, drawn cell | 11.12 ns | 15.05 ns | 8.61 ns |
| Δ in the bench, after, drawn cell | 11.05 ns | 13.95 ns | 8.83 ns |

The figures after come from `signoff sim signoff/cfd_delay.toml push --corner tt,ss_cold,ff_hot -j 2`, with and without `--schematic`, on commit d039736, and those before from the same commands with cfd_delay's schematic and merged extraction of the clean-clone run of 20b2813 in their place. After the change the largest shift at tt and ff_hot is the tail of a dip 3.3 to 3.9 ns before the trip, and at ss_cold a dip 0.8 ns before it, while the pair's output still slews into the next inverter. Δ in this bench is the delay from the input's ideal edge, so it is not the channel's Δ (fixed delay layout note).

Two scratch copies of the bench on the drawn cell moved every time point: one with the input's rise 13.7 ps later and one with a maximum step of 37 ps. The largest shift moved by at most 0.09 ps in the first and 0.12 ps in the second at any corner, and no single dip's shift by more than 0.34 and 0.42 ps.

The three corners take 25.7 s of user CPU time (`/usr/bin/time` on the command above, -j 2, drawn cell). A first form of the bench fed each rail through 2.35 Ω from an ideal source, which read within 0.1 ps of these figures in 23.0 s, and was set aside because every bench of a powered block feeds it through the package (tests/test_package.py).

### Attempts

Development decks of the delay alone, with this bench, found these, in this order:

- An nfet pair with its tail on a long nfet whose gate is on VDD moved ZCD by up to 38 ps at ss_cold. Both inputs follow VDD, so every dip is a common-mode step at the pair, and the tail's current followed VDD too.
- A comparator whose output slewed at under 1 V/ns into the next inverter, whose threshold follows the middle of the supply, read 7 to 15 ps.
- A divider of 66 kΩ a side with 0.13 pF read 17 ps with an ideal comparator, because the longer resistors' capacitance to the substrate tied NR to VSS more than C1 ties N2.
- The pfet pair with its bodies on VDD read 11 ps at ss_cold with NR at half the supply, for lack of headroom at the pair's tail. NR at 0.4 of the supply gave the tail that headroom (7.1 ps on the schematic).
- The first drawn cell, with a tail of W = 2 µm, read 10.4 ps at ss_cold, since the drawn NO carried 10 fF that slowed the pair's output. A tail of W = 4 µm read 9.2 ps at ff_hot, where the faster pair lets the divider's lag show. The tail is W = 3 µm, and NO's four devices stand side by side (fixed delay layout note).

### The array bench at ff_hot

On the redrawn macro the array bench reads 6.4, 18.9 and 38.9 ps at tt, ss_cold and ff_hot (`signoff sim signoff/cfd.toml array --corner tt,ss_cold,ff_hot -j 2` on commit 517db9c), against 16.2, 11.2 and 29.2 ps in the clean-clone run of 20b2813, so the crosstalk rows at ff_hot miss their 30 ps. The shift at ff_hot is ZC's own. A scratch copy of that run that read the victim's ZC in place of its OUT gave −40.9 ps at −3 ns and +26.7 ps at −6 ns, where the design review found −41.4 and +25.5 ps on the old macro (R60). The old delay's push, about 12 ps of the opposite sign at −3 ns, took part of ZC's shift back on its way to OUT, and the new delay passes it on (OUT −38.9 ps at −3 ns). The path is the quiet pair's bounce that moves ZC (R60), which the delay cannot remove.
