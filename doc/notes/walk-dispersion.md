# Amplitude-dependent comparator delay

With a 150 MHz first stage, four cfd_gain stages of W=300 L=0.5 (gain 2.9 each) and the first d2s, the channel met the walk row at tt by luck. In a development deck of the shaper and comparator alone, with the search emulated by a baseline shift that balances the chain, the ZC delay fell by 0.55 ns from 5 mV to 500 mV at tt and by 0.48 ns at ff_hot. A stage-by-stage run that timed each output at its own balance value put most of it in the d2s (0.87 ns at 5 mV against 0.44 ns at 500 mV at ff_hot) and the rest in the saturating gain stages.

## Fix

- The d2s became small and fast (pair W=20 L=0.35, lvt mirror W=6 L=0.15, a 40 µA common-source stage).
- cfd_gain stages were made small (W=100 L=0.35) with 3.6 kΩ loads, about 3.4 of gain and 400 MHz each. The architecture document (lightpulse-cfd architecture, section Blocks) asks for 150 µm² in the stage after the preamplifier, for offset. One cell serves every stage, and at 150 µm² every stage was too slow, so we kept 35 µm² and accepted about 0.45 mV of offset from that stage, divided by the preamplifier gain. The offset row takes it.
- A fifth gain stage was added ahead of the d2s. It divides the d2s systematic offset (tens of millivolts at its own input at ff_hot) by its gain, so the stages before it stay centred at balance, and it steepens the ramp that the d2s sees at 5 mV.

With these, the same development deck gave 0.18 ns at tt and 0.39 ns at ff_hot. The channel bench, with the real search, gave a walk of 87, 43 and 94 ps at tt, ss_cold and ff_hot in the signoff run on commit b7e9f8e.

## Time step of the sweep

The sweep of the channel and seeds benches takes at most 100 ps a step. Single OUT edges of a transistor run move by up to 46 ps between 100 ps and 50 ps (model fitting note), so we ran the channel bench once with the sweep at 50 ps, in a copy of the work tree that held the circuits and logic of commit 7cce5d3 (`signoff sim signoff/cfd.toml channel --corner tt,ff_hot`). It gave a walk of 110.9 ps at tt and 141.9 ps at ff_hot, against 109 and 141 ps at 100 ps, because the edges move together. The benches keep 100 ps, which halves the CPU time of every seeds run.

## Dispersion of the drawn core

On the drawn core the nominal chip walks 96, 30 and 138 ps at tt, ss_cold and ff_hot (`signoff sim signoff/cfd.toml channel --corner tt`, and the same at ff_hot and ss_cold, on commit 98bfa73). We timed every stage in scratch copies of those runs, with the outputs of the five cfd_gain stages and the d2s nodes saved and the circuit unchanged. The input is timed at the rising zero crossing of FRAC − DEL after its lobe minimum, each stage at the rising crossing of its differential output through its own baseline value, and ZC and OUT at VDD/2. The search leaves the chain balanced at the baseline (every stage output within 1.6 mV of zero, the d2s node Z in its linear range), so the baseline value of each stage is its balance. The table gives the delay each block adds, in ps, and the OUT delay against its mean over the nine steps.

tt:

| Pulse (mV) | Crossing (ns) | pre | g1 | g2 | g3 | g4 | g5 | d2s | OUT against mean |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 3.954 | 424 | 407 | 409 | 404 | 400 | 209 | 542 | +91 |
| 8.89 | 3.950 | 426 | 408 | 410 | 405 | 406 | 203 | 510 | +59 |
| 15.8 | 3.950 | 426 | 408 | 410 | 405 | 429 | 186 | 486 | +39 |
| 28.1 | 3.953 | 426 | 409 | 410 | 411 | 444 | 155 | 468 | +16 |
| 50 | 3.960 | 426 | 408 | 410 | 432 | 418 | 139 | 464 | −3 |
| 88.9 | 3.971 | 425 | 408 | 415 | 448 | 374 | 136 | 462 | −22 |
| 158 | 3.989 | 424 | 409 | 435 | 422 | 344 | 137 | 463 | −35 |
| 281 | 4.003 | 425 | 410 | 452 | 372 | 345 | 140 | 466 | −49 |
| 500 | 3.978 | 422 | 429 | 429 | 339 | 359 | 142 | 465 | −96 |

ss_cold:

| Pulse (mV) | Crossing (ns) | pre | g1 | g2 | g3 | g4 | g5 | d2s | OUT against mean |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 4.484 | 470 | 404 | 392 | 391 | 391 | 209 | 577 | +26 |
| 8.89 | 4.488 | 469 | 403 | 392 | 391 | 388 | 202 | 557 | −2 |
| 15.8 | 4.491 | 469 | 403 | 392 | 388 | 396 | 195 | 549 | −8 |
| 28.1 | 4.499 | 468 | 401 | 391 | 383 | 397 | 187 | 549 | −15 |
| 50 | 4.510 | 469 | 398 | 390 | 385 | 384 | 185 | 548 | −21 |
| 88.9 | 4.526 | 475 | 399 | 383 | 392 | 371 | 187 | 549 | −8 |
| 158 | 4.574 | 467 | 389 | 380 | 384 | 365 | 189 | 550 | +8 |
| 281 | 4.618 | 462 | 379 | 386 | 369 | 368 | 189 | 550 | +30 |
| 500 | 4.574 | 462 | 383 | 387 | 360 | 374 | 189 | 550 | −9 |

ff_hot:

| Pulse (mV) | Crossing (ns) | pre | g1 | g2 | g3 | g4 | g5 | d2s | OUT against mean |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 3.499 | 372 | 383 | 366 | 365 | 367 | 187 | 587 | +131 |
| 8.89 | 3.500 | 373 | 383 | 366 | 366 | 367 | 185 | 558 | +105 |
| 15.8 | 3.492 | 376 | 385 | 367 | 367 | 368 | 181 | 524 | +71 |
| 28.1 | 3.488 | 378 | 387 | 368 | 368 | 371 | 172 | 495 | +34 |
| 50 | 3.488 | 378 | 387 | 368 | 370 | 370 | 156 | 473 | 0 |
| 88.9 | 3.490 | 377 | 389 | 370 | 373 | 358 | 140 | 463 | −32 |
| 158 | 3.494 | 374 | 390 | 374 | 370 | 332 | 133 | 457 | −66 |
| 281 | 3.493 | 367 | 396 | 378 | 352 | 310 | 132 | 457 | −105 |
| 500 | 3.481 | 352 | 414 | 378 | 329 | 305 | 134 | 460 | −138 |

ZC to OUT (cfd_delay and the latch) is constant within 5 ps at every corner, so the walk is made in front of ZC, by the terms below.

- The d2s. Its delay falls from 5 to 500 mV by 77, 27 and 127 ps at tt, ss_cold and ff_hot, and this is the term that follows temperature and process. At 5 mV the signal is still too small at the d2s when the edge leaves: the slope of the g5 output at its crossing is 0.54, 1.27 and 0.114 V/ns and its lobe 473, 853 and 102 mV, against 2.6, 4.0 and 1.0 V/ns at 500 mV. Y (the mirror pair's output) and Z (the common-source node) are high-impedance nodes that must swing across their trip points, so they take longer as the input slope falls, and at ff_hot the 5 mV lobe leaves Y at 0.36 V instead of pulling it to VSS. The d2s pair itself is short of headroom at ff_hot (VSD 0.31 V against a VDSsat of 0.28 V at the balance, 0.35 against 0.20 V at tt).
- The gain ahead of the d2s. The small signal at g5 is 4.7 times smaller at ff_hot than at tt because cfd_gain loses gain when fast and hot: two cascaded stages at the corner's output common mode, each loaded by the next, give a DC gain of 3.50 a stage at tt, 4.11 at ss_cold and 2.59 at ff_hot (.ac, −3 dB of the pair at 220 to 270 MHz). Each stage's input common mode is the previous stage's output common mode, so the pair's VSD is close to its VSG, and at ff_hot it has 0.275 V against a VDSsat of 0.184 V. Temperature alone does most of it: at tt, with the input common mode held at its 27 °C value, the gain is 3.91, 3.50 and 3.09 a stage at −20, 27 and 85 °C and the VSD 0.51, 0.43 and 0.34 V. The resistor corner moves the loads and the bias current together and leaves that gain nearly alone, which is why the dispersion does not follow it.
- The limiting chain. From the pre's input to the g5 output the delay falls from 5 to 500 mV by 133, 101 and 127 ps, nearly the same at every corner. The pre is linear at every amplitude and its delay is constant. Each cfd_gain stage is a pole near 400 MHz (about 400 ps for a ramp), not the 1 GHz of the block budget, so the chain has six poles of similar size instead of one dominant one. A stage that the lobe saturates and that a steep edge then drives through its linear range is faster than a linear one (g3 to g5 lose 30 to 70 ps at 500 mV), and the stage at the onset of saturation is slower by 20 to 50 ps while it recovers from the lobe. With a gain near 3.5 a stage, the point of saturation moves by three to four stages over the two decades of amplitude.
- The crossing itself moves with amplitude, by up to +134 ps at ss_cold (at 281 mV) and +49 ps at tt, and within 19 ps at ff_hot. The cause is the arming pair (cfd_arm_pre, 4800/1.5 a side) on IN and VBL: with the arming comparator fed through unity buffers and 8 pF across IN and VBL in place of its load, the crossing holds within 8 ps at tt and ss_cold and 20 ps at ff_hot, and the walk becomes 111, 60 and 134 ps. At ss_cold this term happens to cancel half of the comparator's own dispersion, and at tt it makes the 500 mV step the early outlier.

The 5 mV edge against the mean of the nine steps is +91, +26 and +131 ps at tt, ss_cold and ff_hot, and the 500 mV edge −96, −9 and −138 ps. A single walk adjustment moves mostly the 5 mV edge (about b/K, less for larger steps in proportion to the amplitude), so it cannot centre either profile at all three corners: the lateness of the 5 mV edge differs by 105 ps between the corners, and the large steps are early by up to 138 ps.

The channel bench's crossing_ns also carries a kick from the supply. When ZC falls in the lobe, the 1 Ω supply resistor of the bench couples some 20 µV into FRAC − DEL, which moves the 5 mV crossing by up to 90 ps with the time at which ZC falls. With the resistor at 1 µΩ the crossing no longer moves and OUT is unchanged, so the walk is not affected.

## Attempts on the drawn core

Each line is a scratch copy of the channel runs above with the change made in its netlist. The figures are the walk in ps, with the 5 mV and 500 mV edges against the mean in parentheses where they matter. The d2s variants were first screened with the d2s alone, driven by the recorded g5 outputs of the nine steps at each corner, which reproduces the channel's timing to the picosecond for the unchanged cell.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (commit 98bfa73) | 96 (+91, −96) | 30 (+26, −9) | 138 (+131, −138) |
| arming comparator fed through buffers, 8 pF in its place | 111 | 60 | 134 |
| ideal d2s (a 2 mV tanh behind 100 Ω and 50 fF, 10 fF on each input) | 81 (+33, −81) | 30 (+10, −13) | 108 (+52, −108) |
| d2s load current and M6 doubled, inverter doubled (+40 µA) | 96 (+96, −96) | 30 (+30, −11) | 120 (+62, −120) |
| d2s mirror W=12 and M6 W=7.4 with one finger | 94 (+93, −94) | 31 (+30, −11) | 121 (+67, −121) |
| the same with M6 in two fingers | 97 | 31 | 138 |
| M6 alone at W=3.0, 4.5 and 5.5 in one finger | 98, 95, 95 | | 137, 141, 122 |
| the doubled d2s (+40 µA) with M6 in two fingers | | | 142 |
| d2s pair W=60 | 84 (+84, −79) | 41 | 148 |
| d2s tail 200 µA, pair W=60, mirror W=9 (+70 µA) | 98 | 37 | 141 |
| d2s inverter doubled | 97 | | 142 |
| d2s Y clamped by an nfet from VDD with its gate on X | 97 | 31 | 139 |
| d2s X to Y resistor of 2 and 5 kΩ (d2s alone, spread from 5 to 500 mV) | 230, 229 against 211 ps | | the 5 mV edge jumps ahead of the 8.9 mV one as the d2s gain falls |
| sixth cfd_gain stage ahead of the d2s (+0.25 mA) | 80 | 34 | 137 |
| cfd_gain loads ×1.2 | 131 | | 160 |
| cfd_gain loads ×0.85 | 101 | 89 | 120 |
| cfd_gain loads ×1.3 at ff_hot only | | | 169 |
| cfd_gain current ×1.2 | 127 | | 152 |
| cfd_gain current ×1.5, loads /1.5 (+0.63 mA) | 98 | | 129 |
| cfd_gain pairs as pfet_01v8, for VSD at ff_hot (gain near 4.5, but 730 ps a stage) | 335 | | 276 |
| g2 to g5 at W=50 (pole near 550 MHz, lower gain) | 113 | | 140 |
| the same with an ideal d2s | 76 | | 79 |
| the same with an ideal d2s and the arming buffered | 79 | 68 | 63 |
| MOS capacitors on g3 and g4 outputs that turn on deep in the lobe | 79 | | 132 |

None of these reaches 60 ps at every corner, and no change to cfd_zcc_pre or cfd_d2s was kept. The d2s variants that help at ff_hot all have M6 as one finger of 5.5 µm or more. A DC sweep of the d2s alone at ff_hot puts its trip at −11.0, −11.3 and −21.8 mV at its input for one finger of 3.7, 4.5 and 5.5 µm, at −19.8 mV for the doubled stage with one finger of 7.4 µm and at −9.5 mV with two fingers of 3.7 µm. We put that step down to the kit's width bins. The larger trip offset changes how the small 5 mV lobe drives Y, and the same device in two fingers loses the gain, so none of them is a design we can rely on. Every variant that makes the 5 mV edge earlier takes the same time off the arming lead (85 ps at ff_hot for the W=12 mirror). More gain at a fixed current costs bandwidth and makes the large steps earlier, and more current raises the output common mode and squeezes the next pair.

## What the rest of the chain needs

- Gains flat over the corners. The ideal-d2s run shows that the chain's own part is the same at every corner (the 5 mV edge 53 to 55 ps after the mean from the input crossing to ZC), while the d2s part follows the gain ahead of it. Once cfd_gain holds its tt gain at ff_hot, with the pair kept out of the linear region there, the d2s part at ff_hot should fall to that of tt (77 ps from 5 to 500 mV), and ff_hot should walk close to tt's 96 ps. The ff_hot d2s alone, driven by the g5 outputs of the tt run moved to ff_hot's common mode, gives 74 ps from 5 to 500 mV, against 127 ps with its own.
- A linear load on IN. The arming pair's load moves the crossing by up to 134 ps, differently at each corner. A smaller arming pair, or a buffered reference, removes a term that no walk adjustment can centre.
- Faster stages after the pre. Even with stages near 550 MHz, an ideal d2s and the arming buffered, the large steps stay early by 63 to 82 ps, because they saturate g3 to g5 in the lobe. Halving that needs stages about twice as fast as today (near 800 MHz, twice the pre's pole), which comes close to the single dominant pole that the architecture assumes. Current buys speed slowly here: 1.5 times the current with the loads cut to keep the output common mode (0.63 mA more for five stages) made the stages only 1.3 times faster (315 against 408 ps), so twice the speed costs well over 1 mA, which the supply budget does not have.

A behavioural model of the chain agrees with these runs and says where the limiting term can be cut. Each stage is a single pole with a tanh limit (pre: gain 4.5, 0.38 ns, 0.42 V; g1 to g4: 3.5, 0.40 ns, 0.97 V; g5: 3.5, 0.20 ns, 0.97 V), driven by the recorded FRAC − DEL of the tt run and timed at the g5 output, which stands for an ideal d2s. It gives 148 ps from 5 to 500 mV and a walk of 96 ps, against 144 ps on the transistors with the ideal d2s.

| Model change | 5 to 500 mV | walk |
|---|---|---|
| none | 148 ps | 96 ps |
| pre gain 6, or 9 with its pole halved | 160, 156 ps | 101, 94 ps |
| pre limiting at 0.16 V, the least a weak-inversion pair of gain 4.5 can reach | 144 ps | 94 ps |
| g1 limiting at 0.12 V (a weak-inversion pair of gain 3.5) | 120 ps | 76 ps |
| g1 to g5 with their time constants divided by 1.5 | 114 ps | 77 ps |
| g1 to g5 with their time constants halved | 84 ps | 58 ps |
| the same with g1 limiting at 0.12 V | 86 ps | 59 ps |

The pre's gain and limit change nothing within what a pair can do, so the first stage cannot remove the term. It scales with the time constant of the stages behind the pre, and only stages about twice as fast bring the chain's own part near 60 ps, before the d2s and the arming load add theirs.

The scratch decks, the stage timing script and the model are not committed. They copy `build/sim-*/spec/channel/CORNER` with SPICE_USERINIT_DIR set to the run's spice folder, add the g1 to g5 outputs and the d2s nodes X, Y and Z to the .save line, and write them with wrdata beside channel.dat.
