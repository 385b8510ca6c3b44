# Real supply

The channel described here had three supply pins. Its VDD and VSS have since been split into a quiet pair and a switching pair for channels that share bonds (supply split note), and the shaper ground fault now points at the array bench's crosstalk row. The figures below are those of the three-pin channel.

The channel has three supply pins. VDD feeds every block that has a supply. VSS returns the switching and biased blocks. SGND, the shaper's ground, returns only the ladder's capacitors, the divider and the arming preamplifier, so the currents that flow in its bond wire are the ladder's own linear currents and the nearly steady current of the arming pair.

| Pin | Blocks returned there | Reason |
|---|---|---|
| SGND | cfd_ladder, cfd_divider (spice/cfd_shaper.spice), cfd_arm_pre (xpre in spice/cfd_arm.spice) | DEL and FRAC are referred to this pin, and the arming pair's gates sit on IN and VBL |
| VSS | cfd_bias, cfd_testsw with its inverter, cfd_zcc_pre, cfd_trimdac, the five cfd_gain stages and cfd_d2s, both cfd_arm_gain stages and cfd_arm_d2s, cfd_delay, cfd_latch, cfd_logic, every estimated wire load | these blocks carry the switching current of ZC, ARM, ZCD and OUT |
| VDD | every block above that has a supply pin | |

The ladder and the divider hold no transistor, and the arming pair's current is steady apart from steps of about 0.27 mA at OUT's edges. Any bounce that is common to FRAC and DEL is rejected by the first stage, while a bounce on VSS reaches DEL through the ladder's capacitors and FRAC through the divider by different time constants, which is why the shaper must not share VSS.

## Package and board

Every bench that holds the channel or its comparator feeds each pin through cfd_package in bench/package.spice, which puts 1 nH and 0.2 Ω in series with each of VDD, VSS and SGND. The board's ground is node 0. The signal and baseline sources (0.6 V through 50 Ω each), the clock, TEST, KEEP, the TRIM sources and the tester return there, and so does the 0.2 pF load on OUT. The supply source, at the corner's voltage, feeds VDDB through 1 Ω. Magic extracts no inductance, so the package model is the only inductance in the benches.

## Walk for each split

The nominal chip's walk on the channel bench, in ps, with the split changed in a scratch copy of the design. Every split finds code 32 and no run gives a pulse error.

| Split | tt | ss_cold | ff_hot |
|---|---|---|---|
| ideal VSS and SGND, VDD through 1 Ω only | 44.4 | 93.0 | 47.3 |
| all on VSS, SGND pin unused | 552.4 | 434.1 | 561.7 |
| all on VSS, SGND joined to VSS inside the channel with both pins bonded | 402.7 | 231.2 | 349.1 |
| ladder and divider on SGND | 31.7 | 92.7 | 34.5 |
| + test switches on SGND | 31.3 | 92.7 | 35.0 |
| + first stage on SGND | 67.5 | 118.8 | 83.3 |
| + test switches + first stage | 68.6 | 118.5 | 82.8 |
| + test switches + first stage + bias | 68.5 | 118.5 | 83.4 |
| + test switches + first stage + DAC | 67.1 | 117.2 | 82.2 |
| + test switches + first stage + arming preamplifier | 50.6 | 98.3 | 49.5 |
| + arming preamplifier (chosen) | 28.5 | 84.9 | 34.4 |
| + arming preamplifier + test switches | 29.3 | 85.1 | 34.6 |
| + arming preamplifier + bias | 29.4 | 87.4 | 32.9 |
| chosen, first stage and bias on a ground pin of their own | 51.2 | 97.4 | 47.7 |
| chosen, first stage's and arming preamplifier's VDD on a pin of their own | 69.6 | 68.1 | 68.7 |
| chosen, 100 pF from VDD to VSS on the die | 45.6 | 71.8 | 22.3 |
| chosen, 100 pF in series with 5 Ω from VDD to VSS | 20.8 | 81.8 | 28.9 |

Each extra pin has its own 1 nH and 0.2 Ω. In the README's run of 84914c4, whose sweeps keep the 100 ps step for a shorter span after each pulse (bench CPU time note), the chosen split walks 28.5, 84.8 and 33.9 ps. The trim bench's residual on the nominal chip at tt is the same for every split, −0.0147 mV within 0.0001 mV, read by the ramp readings of the edge readings note on the runs' own ramp.dat. The old reading, which took FRAC − DEL at ZC's edge, also caught the kick that ZC's own switching puts on its input, and that kick is what the splits change.

| Split | Residual | ZC's kick on its own input, old reading less new |
|---|---|---|
| ideal supply | −0.0147 mV | −0.001 mV |
| ladder and divider on SGND | −0.0147 mV | +0.097 mV |
| + first stage on SGND | −0.0147 mV | +0.099 mV |
| + test switches + first stage + arming preamplifier | −0.0147 mV | +0.001 mV |
| chosen | −0.0147 mV | −0.003 mV |
| chosen, first stage and bias on a ground pin of their own | −0.0147 mV | −0.002 mV |
| chosen, first stage's and arming preamplifier's VDD on a pin of their own | −0.0146 mV | +0.002 mV |
| chosen, 100 pF in series with 5 Ω | −0.0147 mV | 0 |

The balance does not move, so the differences in walk are dynamic. A disturbance of about 0.01 mV near the crossing still moves the smallest pulses' delays by tens of picoseconds either way, so differences in walk below about 20 ps do not rank two splits, and the chosen split walks less than the ideal supply. The shaped signal is the better measure, and FRAC − DEL of the 5 mV pulse is shown below for four splits.

![FRAC − DEL of the 5 mV pulse at tt](real-supply-frac-del.png)

## Why this split

With the ladder on VSS the bounce of VSS after ZC's fall lands on DEL around the 5 mV crossing, up to 1.3 mV against the ideal supply between 3.5 and 6.6 ns from the pulse start, and with a single ground pin for everything the walk passes the row's 300 ps at every corner. Moving the ladder and the divider to SGND takes the walk back to the ideal supply's, but the arming pair on VSS still puts spikes on FRAC − DEL, −1.8 mV after ZC's fall and −3.1 to −4.7 mV at ARM_D's rise, OUT's rise and OUT's fall. Its 192 fingers of lvt pfet sit on IN and VBL, and their loads on VSS move with VSS's bounce. The large ones come after ZC has risen, so the walk hardly sees them, but the one after ZC's fall is six times the lobe's depth and comes before the crossing, and ZC's own switching kicks its input by about 0.1 mV, a hundred times the kick with the ideal supply. On the trim bench's slow ramps that kick follows every edge of ZC, a path from the comparator's output back to its input that only the walk's margin keeps harmless. With the arming pair on SGND the spikes fall to −0.7 mV at most, all but two of them after ZC has risen, and ZC's kick on its input to 0.003 mV. The arming pair on SGND is therefore the chosen split.

The first stage does not belong on SGND. Its 1.2 mA then shares the shaper's bond wire, the balance stays where it was, FRAC − DEL departs from the ideal run by +0.12 mV at 4.5 ns and +0.06 mV at 5 ns (+0.075 and +0.018 mV with the ladder and the divider alone), and the walk doubles at tt. The test switches, the bias and the DAC make no difference on either pin.

The two splits with more pins are worse than the chosen split at tt and ff_hot. With the first stage's and the arming pair's VDD on a pin of their own, FRAC − DEL departs from the ideal run by up to 0.32 mV between 3.5 and 6.6 ns. The bias lines are held to the pins of cfd_bias, so a block on a pin of its own likely sees the bounce between that pin and the bias's pins as a change of its bias. With the first stage and the bias on a ground pin of their own, FRAC − DEL stays within 0.036 mV of the ideal supply run over the same window, yet the walk rises to 51 ps at tt. The gain stages on VSS then take VBG from a bias on the other ground, which may move the comparator's own delay, but this was not isolated.

The planted fault tests/faults/shaper_ground_joined.patch straps SGND to VSS inside the channel level with 10 mΩ, with both pins still bonded, as a tie left between the two nets would. With the eight other leaves from their schematics the walk row caught it: the nominal chip walked 405, 233 and 350 ps at tt, ss_cold and ff_hot in the clean-clone run of 84914c4. On the channel from every leaf's extraction it walks 71, 103 and 58 ps against 46, 86 and 43 ps without it (the clean-clone run of 049f8e0), and the lobe of FRAC − DEL at 5 mV reads 1.85, 1.59 and 1.93 mV against 0.28, 0.33 and 0.24 mV. The drawn cells hold about 2.3 pF between VDD and VSS in wells and wiring that the schematics did not (their merged extractions), which likely keeps the switching current local, though no run isolated that path. The fault now points at the dispersion row, whose 60 ps the nominal chip passes at tt without it and misses with it. signoff takes no fault on a row that fails without it, and dispersion misses at ss_cold (pending), so the fault stands in signoff/pending until that row is met.

## Spikes that remain

Against the ideal supply run, the chosen split leaves five groups of spikes on FRAC − DEL of the 5 mV pulse at tt. The other corners show the same groups at the same edges, the largest being −0.71 mV at ss_cold and −0.47 mV at ff_hot, both at ARM_D's fall. FRAC − DEL crosses zero at 4.11 ns and ZC rises at 6.62 ns. Each path was found by putting one block on an ideal supply (its own 1.8 V source and the board's ground), with a copy of cfd_bias on that supply for a biased block, or by buffering one block's inputs.

| Time | Size | Edge | Path | Effect |
|---|---|---|---|---|
| 2.6 and 3.7 ns | −0.11 and +0.07 mV | ZC's fall at 2.37 ns and ZCD's fall at 3.13 ns | The bounce of VDD and VSS (13 mV between them) reaches FRAC and DEL through the first stage's own supply. With the first stage alone on an ideal supply +0.06 mV is left. | Over before the crossing. FRAC − DEL is within 0.012 mV of the ideal run from 4.5 to 6 ns, and ZC rises at 6.62 ns against 6.66 ns with the ideal supply. |
| 10.0 and 10.9 ns | −0.08 and +0.10 mV | ARM's rise at 9.80 ns and ARM_D's rise at 10.42 ns | The latch's switching. With cfd_latch on an ideal supply +0.10 mV at 10.2 ns is left. | After ZC's rise. FRAC − DEL stays above +1.8 mV. |
| 16.6 ns | −0.28 mV | OUT's rise (0.9 V at 16.71 ns, after ZCD at 16.30 ns) | The latch drives the 0.2 pF on the board with 2.2 mA from the VDD pin. The SGND lead's current steps by 0.27 mA, the arming preamplifier's (the ladder's is near 12 µA for this pulse), and SGND bounces by 8.3 mV, mostly common to FRAC and DEL. With cfd_latch on an ideal supply +0.10 mV is left. | FRAC − DEL stays above +1.15 mV, so ZC, ZCD and OUT are untouched. |
| 22.4 ns | −0.10 mV | ARM's fall at 22.13 ns | The arming preamplifier's hysteresis switch, driven by ARM. It is gone with cfd_arm_pre on an ideal supply. | FRAC − DEL stays above +0.25 mV. |
| 26.3 ns | −0.68 mV | ARM_D's fall at 25.93 ns and OUT's fall at 26.16 ns | The latch's switching, about half through the first stage's supply (−0.30 mV with the first stage on an ideal supply) and the rest through SGND's bounce of −7.3 mV. With cfd_latch on an ideal supply +0.10 mV is left. | FRAC − DEL dips to −0.57 mV for about 0.3 ns. ZC does not follow so short a dip, and ARM is already low with the latch reset, so ZCD and OUT show no extra edge. |

The test switches are not a path. With cfd_testsw and its inverter on an ideal supply every spike stays within 0.01 mV of the chosen split's, and cfd_logic on an ideal supply changes nothing either. The arming pair's kickback into IN and VBL is not a path in the chosen split. Feeding the pair from buffered copies of IN and VBL makes the spikes at OUT's rise and fall grow to −0.72 and −1.27 mV against a run with the same buffers and an ideal supply, because the pair's gate capacitance then no longer loads IN and VBL. Buffering FRAC and DEL into the first stage grows them the same way (−1.34 and −1.06 mV).

## Local decoupling

An ideal 100 pF from VDD to VSS on the die makes the walk worse at tt (45.6 ps) and better at ss_cold and ff_hot. With the ladder and the divider alone on SGND it made the walk 129.8 ps at tt against 31.7 ps without it. The capacitor and the two bond wires form a series resonance near 360 MHz (2 nH and 100 pF, 4.5 Ω of characteristic impedance against 0.4 Ω of lead resistance, so a Q near 11). Without the capacitor the bounce after ZC's fall is a burst of +5.6 and −3.9 mV on VSS that is over by 4 ns. With it VSS rings with a period of 2.8 ns, +2.6, −2.8 and +1.7 mV at 3.0, 4.3 and 5.8 ns, so the ring from ZC's fall is still there during the crossing and the comparator's decision. With the ladder and the divider alone on SGND that ring puts +0.21 mV on FRAC − DEL at 5 ns, after a crossing at 4.1 ns with a slope of 0.26 mV/ns. Whether it speeds or slows ZC depends on the ring's phase at the crossing, which is why the ideal capacitor helps at two corners and hurts at the third.

With 5 Ω in series the ring is damped within one period, and the walk is 20.8, 81.8 and 28.9 ps against the chosen split's 28.5, 84.9 and 34.4 ps. Local decoupling is therefore useful only with a series resistance near the resonance's characteristic impedance. It is not needed for the walk row, so it is not added to the design. After the supply split, the channel carries two damped cells across each pair (decoupling note).

## Bonding SGND in an array

Every channel needs a SGND bond wire of its own, and no two channels may share one. A shared bond carries each channel's ladder current into its neighbours' DEL and FRAC. After a 500 mV pulse the SGND lead of one channel carries +0.86 mA on average over the 5 ns rise and +1.25 mA at its peak, then −0.3 to −0.5 mA during the 15 ns return, −0.74 mA at OUT's rise and +0.27 mA at OUT's fall, on top of the arming pair's steady 0.56 mA.

We measured what a neighbour sees by drawing that current, taken from the chosen split's own run, out of a second channel's SGND, so that its one lead carries both channels' currents. The copy was placed at a fixed offset from each of the second channel's nine pulses.

| Neighbour's 500 mV pulse starts | Walk | Shift of the 5 mV delay |
|---|---|---|
| none | 28.5 ps | |
| 15 ns before | 29.9 ps | +19 ps |
| 8 ns before | 79.8 ps | +93 ps |
| 4 ns before | 309.8 ps | +410 ps |
| 2 ns before | 542.8 ps | +744 ps |
| together | 141.7 ps | −201 ps |
| 2 ns after | 1109.5 ps | −1392 ps |
| 4 ns after | 317.6 ps | −468 ps |
| 30 ns after | 28.8 ps | 0 ps |

With the neighbour's pulse 30 ns after its own, the second channel is at its baseline when the current arrives. Its SGND then moves by −5.7 to +5.1 mV, and FRAC − DEL by +0.49 mV at the neighbour's first edge, −0.61 mV at the end of its rise, ±0.5 mV at its OUT's rise 16.7 ns after it starts and −0.85 mV at its OUT's fall 40.5 ns after it starts, about twenty times the 0.035 mV that takes a quarter of the walk window. Most of SGND's bounce is common to FRAC and DEL, but the tenth or so that is not already exceeds that budget for one neighbour. No pulse error occurred in these runs, so the cost is timing, not false hits. A neighbour's 5 mV pulse draws a hundredth of that current, but the rule has to hold for the largest pulse on any neighbour.

## Runs

Every figure above comes from `signoff sim signoff/cfd.toml channel --corner CORNER -j 1 --out build/sim-channel-CORNER` on the nominal chip, in a scratch copy of commit ce84e48 outside the project tree with one edit of spice/*.spice and bench/*.spice for each split. The chosen split is commit ce84e48 itself. The edits are these:

- ideal supply: cfd_package's inductors and resistors replaced by 0 V sources
- all on VSS: xshaper's and xarm's SGND pins wired to VSS in cfd_channel with the SGND pin left on nothing, or a 1 mΩ resistor from SGND to VSS with both pins bonded
- a block on SGND, or back on VSS: that instance's ground pin moved, with a SGND pin added to cfd_zcc where needed
- a pin of its own: a new pin on cfd_channel (and on cfd_zcc and cfd_arm), with its own 1 nH and 0.2 Ω from node 0 or from VDDB in bench/search.spice
- decoupling: `Cdec VDD VSS 100p`, or that capacitor behind 5 Ω, in cfd_channel
- a block on an ideal supply: its VDD and VSS pins on a global node held at {vsup} and on node 0, and for a biased block its bias pins on a copy of cfd_bias on the same supply
- a buffered kickback: voltage-controlled voltage sources of gain 1 between IN and VBL and the arming pair's gates, or between FRAC and DEL and the first stage's
- a neighbour on the same bond: a current source from SGND to node 0 carrying the SGND lead current of the chosen split's run after its 500 mV pulse, less its baseline value, repeated at the same offset after each of the nine pulses

The scratch copies also wrote VDD, VSS, SGND, ARM and the three lead currents into channel.dat. The residuals come from `signoff sim signoff/cfd.toml trim --corner tt --samples 0 -j 1` in the same copies, read again from each run's ramp.dat by cfdmeas.ramp of aa9b6b7, which holds the ramp readings of the edge readings note. The plot is made by `PYTHONPATH=. python3 doc/real_supply_plot.py "ideal supply=IDEAL" "all on VSS=ALLVSS" "ladder and divider on SGND=LADDER" "chosen: + arming preamplifier on SGND=CHOSEN"`, where each argument names the channel.dat of that split's run at tt.
