# Core macro layout

cfd_core is drawn by layout/cfd_core.tcl, with its placement, wiring and supply helpers in layout/core_procs.tcl. The script reads every leaf's GDS from build/layout, places each leaf whole as a subcell under the instance name of the levels in spice/ (xbias, xshaper_xladder, xzcc_xg3 and so on), and draws every wire between their pins as explicit metal and via segments, with no router. The leaves are read with `gds readonly true`, so the macro's GDS holds each leaf exactly as its own script wrote it. `make layout` builds the macro after every leaf it reads and writes build/layout/cfd_core.gds and cfd_core.lef.

The macro measures 710.0 × 427.5 µm, 0.3035 mm². The leaves it holds take 0.2345 mm² by their LEF sizes, so 77 % of the area is leaf. The bias cell alone is 669 × 111 µm and sets the width. Channels abut north to south on a readout chip, so the channel pitch is 427.5 µm.

![cfd_core](../layout/cfd_core.png)

## Floor plan

Signal flow runs from west to east in two rows, with the bias along the north edge and the ladder in a column at the west end.

| Region | y (µm) | Contents, west to east |
|---|---|---|
| ladder column | 4.5 to 301.6, x 2 to 42.7 | cfd_ladder turned upright, IN at the north end, DEL at the south end |
| zero-crossing row | 2.5 to 143.8 | divider and test switches, first stage, DAC under g1 and g2, g1 to g5, xdecap_a1 and xdecap_a2 under g3 to g5, d2s, delay and latch stacked at the east end |
| channel | 143.8 to 157.8 | VBG bus, TEST, ARM, the zero-crossing output to its pin |
| arming row | 157.8 to 305.3 | arming preamplifier (mirrored), two arming gains and the arming d2s along the row's south edge, xdecap_d1 and xdecap_d2 above the gains |
| pin strip | 305.3 to 313.3 | IN, VBL and SGND leaving the west edge |
| bias | 313.3 to 424.7 | cfd_bias |

The reasons for each placement:

- The ladder is 297 µm long, the height of both rows and the channel, so it stands upright beside them. Its IN end lies at the north, next to the west pins and the arming preamplifier's input. DEL leaves its output pad on metal2 34 µm above its south end, straight into the corridor to the first stage. Its SGND bar (metal1 to metal4 along its length) faces the west edge.
- The divider sits between the ladder and the first stage, so FRAC joins DEL 25 µm before the jog to the first stage. The test switches sit north of the jog, where FRAC, DEL and VBL reach their pins from below and TEST from the north.
- The first stage stands upright at the west end of the row. Its outputs leave east on metal4 to g1, 7.5 µm away, and its TRP and TRN pins face the DAC.
- The DAC lies under g1 and g2 at the row's south edge, beside the first stage's loads. Its TRP and TRN lines end at its top, and its code pins face east, where a metal4 bus brings them from the pins under the decoupling cells.
- The gain stages are mirrored (inputs west) at a pitch of 64.5 µm, so each link from one stage's output lines to the next stage's inputs is about 5 µm of metal2. The d2s is flipped north to south, so that its inputs meet g5's outputs.
- The delay and the latch stand at the east end of the row, under the arming output stage, so ARM reaches the latch over 48 µm of wire. The arming lead at the high edge at ff_hot is the reason (design review R39).
- The arming preamplifier is mirrored, so its outputs, its hysteresis input and its bias pins face east, toward the arming gains. The hysteresis input still lies 250 µm west of the arming output stage, which sets most of ARM's wire.
- The bias runs along the north edge. Its output lines run almost its whole length inside the cell, so each load takes its own tap on the line right above it and falls straight south on metal4, over the arming row where needed.
- The two VDDA decoupling cells lie under the zero-crossing gain stages, next to the quiet stages they serve, and the two VDDD cells lie above the arming gains and the arming output stage, 80 µm north of the latch (supply split and decoupling notes).

### Bias taps

| Line | Tap x (µm) | Load |
|---|---|---|
| VBQ | 142.6 | first stage |
| VBQ | 412.5 | arming preamplifier |
| VBP | 234.1 | DAC |
| VBP | 395.8 | arming preamplifier |
| VBG | 300.0 | bus along the channel to g1 to g5 |
| VBT | 469.0, 555.0 | arming gains |
| VBT | 656.4 | arming d2s |
| VBT | 600.0 | zero-crossing d2s |

VBN, the bias cell's output that nothing in the core loads, is left unconnected, as in the schematic.

## Supplies

Every supply runs on metal5 straps from east to west, and each strap is a pin of its own. Every leaf's supply pin rises to its strap through a via stack on the leaf's own rail, with a metal4 jog where the rail does not lie under the strap. The straps of one supply are not joined inside the macro, since the chip's top level joins four channels to each bond pair with its own buses. signoff/cfd_core.toml therefore names VDDA, VSSA, VDDD and VSSD as joined. SGND is one piece, because both of its straps land on the ladder's bar.

The quiet straps span the whole width. The shaper's two straps end east of the first stage (x = 228 µm) and of the arming preamplifier (x = 430 µm), over the cells that return to SGND. The switching pair's straps start east of the gain stages (x = 550 µm in the zero-crossing row and the channel, 595 µm over the arming output stage) or east of the arming preamplifier (x = 425 µm over the VDDD decoupling cells), so that no VDDD or VSSD strap passes over the shaper, the divider's capacitor, FRAC, DEL, the first stage or either gain chain.

| Strap | Net | y (µm) | Width (µm) | Serves |
|---|---|---|---|---|
| a_decap | VDDA | 3.5 to 8.0 | 4.5 | xdecap_a1, xdecap_a2 |
| a_floor | VSSA | 10.0 to 14.5 | 4.5 | first stage, DAC, VDDA decoupling cells |
| s_inputs | SGND | 34.5 to 45.0, x 0 to 228 | 10.5 | ladder, divider, the corridor's SGND track, over FRAC, DEL and the first stage |
| a_dac | VDDA | 47.0 to 51.5 | 4.5 | DAC |
| d_delay | VSSD | 70.0 to 76.0 | 6.0 | delay |
| d_delay_p | VDDD | 81.5 to 88.0 | 6.5 | delay |
| a_gains | VSSA | 89.6 to 94.4 | 4.8 | gain stages |
| a_gains_p | VDDA | 99.0 to 103.5 | 4.5 | gain stages, d2s |
| d_latch | VSSD | 112.5 to 118.0 | 5.5 | latch |
| a_pre_p | VDDA | 119.6 to 124.4 | 4.8 | first stage |
| a_testsw | VSSA | 126.0 to 131.0 | 5.0 | test switches, d2s |
| d_out_p | VDDD | 132.6 to 137.0 | 4.4 | d2s output inverter, latch |
| a_top_p | VDDA | 138.6 to 143.2 | 4.6 | gain stages, test switches |
| a_chan | VSSA | 144.8 to 149.3 | 4.5 | arming gains, arming d2s |
| d_chan | VSSD | 150.9 to 155.5 | 4.6 | both output inverters' VSSO |
| s_arm | SGND | 157.1 to 161.5, x 0 to 430 | 4.4 | arming preamplifier, ladder |
| d_arm_p | VDDD | 168.5 to 176.0 | 7.5 | arming output inverter |
| a_arm_p | VDDA | 200.0 to 205.0 | 5.0 | arming gains, arming d2s |
| d_decap_p | VDDD | 224.5 to 229.5 | 5.0 | xdecap_d1, xdecap_d2 |
| d_decap | VSSD | 294.0 to 300.0 | 6.0 | xdecap_d1, xdecap_d2 |
| a_arm_top | VDDA | 301.6 to 306.0 | 4.4 | arming preamplifier |
| a_bias | VSSA | 314.5 to 319.0 | 4.5 | bias |
| a_bias_p | VDDA | 400.0 to 405.5 | 5.5 | bias |

The lowest strap keeps 3.5 µm from the south edge and the highest 22 µm from the north edge. SGND and VBL reach only the west edge.

The leaves tap the substrate on three grounds: the ladder, the divider and the arming preamplifier on SGND, the delay, the latch and the VDDD decoupling cells on VSSD, and every other leaf on VSSA. In one flat extraction those taps share the substrate, so the first LVS run found SGND and VSSD shorted to VSSA. The first two groups now sit on substrate islands (81/53, Magic's isosub) 0.5 µm beyond their boxes, and the extraction keeps the three grounds apart, as the schematic does. On the die they still meet through the substrate's own resistance, which no extraction here models (nor did the leaves' own).

## Pins

| Pin | Edge | Layer | Position (µm) |
|---|---|---|---|
| IN | west | met4 | y 310.8 |
| VBL | west | met3 | y 308.6 |
| SGND | west | met4 | y 306.5, and its two met5 straps |
| OUT | east | met3 | y 121.2 |
| TEST | east | met3 | y 147.5 |
| ARM | east | met3 | y 150.5 |
| ZC | east | met3 | y 153.5 |
| CODE0 to CODE5 | east | met3 | y 156.5 to 171.5, 3 µm apart |
| RND | east | met3 | y 174.5 |
| WADJ | east | met3 | y 177.5 |
| VDDA, VSSA, VDDD, VSSD | west and east (switching straps east only) | met5 | the straps above |

Each signal pin is a labelled rectangle 2 µm long touching the boundary, 0.6 µm wide on met3 and 0.8 µm on met4. The digital group lies on one 3 µm pitch, and OUT stands 26 µm south of it.

## First stage inputs (design review R41)

FRAC and DEL run as a pair from the shaper to the first stage. In the corridor under the SGND strap, metal2 tracks 2 µm apart run from south to north as SGND, DEL, VBL, FRAC and VBL. The pair turns north in one jog beside the first stage, FRAC on metal2 and DEL on metal3, between a VBL track on the west, a VBL track between them and an SGND track on the east (the last two on metal1, under both signals where they turn into the first stage). Neither signal crosses the other. No switching net and no switching strap runs over, under or beside FRAC, DEL, the first stage's outputs or the DAC's trp and trn.

Coupling from every switching net to the first stage's inputs and outputs and to the DAC's outputs, from `signoff extract signoff/cfd_core.toml cfd_core` (parasitics "c"), against the same pair in the leaf's own extraction. Every pair not listed reads 0.

| Victim | Aggressor | Macro, fF | Leaf alone, fF | Added by the macro's wires, fF |
|---|---|---|---|---|
| FRAC | TEST | 0.224 | 0.224 (cfd_testsw) | 0.000 |
| DEL | TEST | 0.250 | 0.223 (cfd_testsw) | 0.027 |
| xzcc_trn | CODE0 to CODE5 | 0.344 to 0.348 | the same (cfd_trimdac) | 0.000 |
| xzcc_trn | RND | 0.038 | 0.038 (cfd_trimdac) | 0.000 |
| xzcc_trp | CODE0 to CODE5, WADJ | 0.034 | the same (cfd_trimdac) | 0.000 |
| xzcc_o1p, xzcc_o1n | any switching net | 0.000 | | 0.000 |

The macro's wires keep every added coupling within the 0.05 fF budget. The test switches' own layout couples TEST to FRAC and DEL by 0.22 fF each, and the DAC's own layout couples each code bit to trn by 0.35 fF. Both are inside the leaves, over the budget, and not changed here. TEST and the code bits are held still while the channel times pulses. Of the bias lines, only VBQ reaches FRAC and DEL (0.034 fF each, inside the first stage), and VBP crosses xzcc_o1n with 0.95 fF where it falls to the DAC over g1.

## Wire loads

The drawn wire of each net between blocks, taken as the macro's extracted capacitance on the net less the same pins' capacitance in the leaves' own extractions, against the estimated load that the levels carried until now:

| Net | Drawn wire, fF | Estimate it replaces, fF |
|---|---|---|
| ARM | 50.2 | 40 |
| ZC | 45.9 | 40 |
| ZCD | 17.8 | 20 |
| OUT | 4.7 | 30 |
| FRAC | 19.2 | none |
| DEL | 66.7 | none |
| xzcc_o1p, xzcc_o1n | 22.6, 29.9 | none |
| xzcc_trp, xzcc_trn | 25.0, 27.2 | none |
| xzcc_o2p to xzcc_o5n | 2.5 to 3.1 | 15 each |
| xzcc_o6p, xzcc_o6n | 6.8, 4.7 | 15 each |
| xarm_a1p, xarm_a1n | 14.0, 19.7 | 30 each |
| xarm_a2p, xarm_a2n | 15.7, 19.0 | 15 each |
| xarm_a3p, xarm_a3n | 8.0, 3.9 | 15 each |
| VBP, VBQ, VBG, VBT | 72.7, 59.4, 66.7, 106.4 | 100, 60, 60, 100 |

ZCD's figure is that of the redrawn delay, whose output pin moved into the cell with its comparator (fixed delay layout note), from `make layout` on commit 517db9c; it was 18.7 fF before, and ZC's 45.9 fF did not move.

ARM's wire is 10 fF over its estimate, most of it the 250 µm leg to the preamplifier's hysteresis input. DEL carries 47 fF more wire than FRAC, because the ladder's output lies 46 µm further from the first stage than the divider's. What both cost is in the section What the wires cost.

## The rows on the macro

signoff/cfd.toml lists cfd_core with its layout and build/extracted/cfd_core.merged.spice, the netlist of the core macro note: the leaves' instances in the order of the levels, so every seed draws the mismatch that it drew on the leaves, with the capacitance of the drawn wires in place of the estimates. Every channel deck includes build/core/cfd_core.leaves.spice, and signoff replaces that copy with the macro's netlist, so the channel, trim, keep, noise, arming-edge, array, supply, jitter and model benches and the flavour-step runs of the channel read the drawn wires, each supply pin through 1 nH and 0.2 Ω. The arming-edge and noise benches' copies of the core are written from the macro's netlist (make layout).

The block benches (offset, arming, step, interval, wadj, gains, startup, bias_line) drive one block's own pins, so they hold one level of the core (cfd_zcc, cfd_arm, cfd_shaper) or the bias alone. Each level now comes with the macro's wires on its own nets, and the wires between the core's own nets (FRAC, DEL, the bias lines, the supplies, the digital nets) are one subcircuit that each bench places on the nets it has (core netlist note, section The block benches). Their figures moved by a few microvolts (table there).

The nominal chip on the macro's extraction, its code found at 27 °C and 1.8 V, with the two damped decoupling cells across each supply pair where the supply split note put them, in `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot` on commit 2597c37 (trim with `--samples 0`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk | 46.3 ps | 98.0 ps | 61.1 ps |
| residual | −0.0321 mV | −0.0313 mV | −0.0349 mV |
| crosstalk on the array bench's offsets, four channels on shared bonds | 16.2 ps | 11.2 ps | 29.2 ps |

The crosstalk at ff_hot is 29.2 ps against the row's 30 ps, at −3 ns, where the leaves with their estimates read 18.7 ps, and the scan over 25 offsets reads 31.4 ps at −4 ns, over the row, which stands in signoff/pending as crosstalk_scan. Scratch runs that took out the shaper's ground coupling to the quiet pair, FRAC's and DEL's supply coupling and the bias lines' coupling to the switching pair read 30.3, 27.6 and 26.7 ps at −3 ns, so no one drawn path carries the rise (supply split note), and the reading's own resolution at ff_hot is about ±9 ps. The worst seed's walk plus the worst shift is 246.5 + 29.2 = 276 ps at ff_hot and 264.8 + 11.2 = 276 ps at ss_cold, within 300 ps.

## What the wires cost

The nominal chip, its code found at 27 °C and 1.8 V, on the leaves with the estimated wires (commit 91df4b9) against the macro (commit 2597c37), from `python3 -m cfdmeas.wirecost` on the same benches at every corner. A move is flagged where it is larger than a tenth of the row's margin on the leaves.

| Figure | Corner | Leaves | Macro | Change | Margin on the leaves | Beyond a tenth of it |
|---|---|---|---|---|---|---|
| walk (ps) | tt | 40.98 | 46.32 | +5.34 | 259 |  |
| walk (ps) | ss_cold | 103.1 | 98 | -5.12 | 196.9 |  |
| walk (ps) | ff_hot | 59 | 61.12 | +2.11 | 241 |  |
| arming lead at 5 mV (ns) | tt | 5.64 | 5.59 | -0.0498 | 5.34 |  |
| arming lead at 5 mV (ns) | ss_cold | 10.12 | 10.05 | -0.0656 | 9.819 |  |
| arming lead at 5 mV (ns) | ff_hot | 2.93 | 2.873 | -0.0573 | 2.63 |  |
| arming lead, threshold at its high edge (ns) | tt | 3.328 | 3.276 | -0.0519 | 3.028 |  |
| arming lead, threshold at its high edge (ns) | ss_cold | 8.096 | 8.043 | -0.0529 | 7.796 |  |
| arming lead, threshold at its high edge (ns) | ff_hot | 0.4354 | 0.3717 | -0.0637 | 0.1354 | yes |
| residual (mV) | tt | -0.03203 | -0.03205 | -1.79e-05 | 0.118 |  |
| residual (mV) | ss_cold | -0.03108 | -0.03125 | -0.000168 | 0.1189 |  |
| residual (mV) | ff_hot | -0.03492 | -0.03492 | -2e-07 | 0.1151 |  |
| jitter at 5 mV (ps) | tt | 157.8 | 158.4 | +0.538 | 142.2 |  |
| jitter at 5 mV (ps) | ss_cold | 122.7 | 122.2 | -0.511 | 177.3 |  |
| jitter at 5 mV (ps) | ff_hot | 198.7 | 198.8 | +0.081 | 101.3 |  |
| first stage's pole (MHz) | tt | 367.9 | 349.2 | -18.6 |  |  |
| first stage's pole (MHz) | ss_cold | 324.1 | 308 | -16.1 |  |  |
| first stage's pole (MHz) | ff_hot | 428.4 | 405.7 | -22.7 |  |  |
| supply current (mA) | tt | 4.193 | 4.193 | +0 | 0.2071 |  |

The one flagged move is the arming lead with the threshold at its high edge at ff_hot, 0.435 ns on the leaves and 0.372 ns on the macro against the row's 0.3 ns. The wire behind it is ARM: a scratch run of the same bench with ARM's 49.6 fF of wire and coupling taken out of the macro's netlist read 0.680 ns, so the lead loses about 6 ps a femtofarad of ARM, and the drawn wire's 10 fF beyond its estimate cost the 64 ps. The 250 µm leg to the arming preamplifier's hysteresis input is most of it. The first stage's pole falls by 5 %, from the 23 and 30 fF that its outputs' wires carry where the levels held none, and the jitter does not move. The walk moves by 2 to 5 ps, about the 100 ps step's ±4 ps of reading. Outside the table, the model row's error grows from 39.6 ps on the leaves to 59.4 ps on the macro in the clean-clone run of a17f6c4, against 80 ps: the model bench's ramp and delay runs hold the leaves, while its pulse runs and the comparison hold the macro, and the cause of the growth was not looked for. On the 20 seeds at every corner, the worst seed's walk is 220.1, 264.8 and 246.5 ps at tt, ss_cold and ff_hot (230.5, 263.6 and 253.1 ps on the leaves) and the least arming lead at ff_hot 0.371 ns (0.438 ns), the macro's from the whole signoff run of signoff/cfd.toml on commit 828e526, before the shaper's straps were shortened, and the leaves' from the clean-clone run of 93973b8.

## Checks

`signoff run signoff/cfd_core.toml --only drawn` on the layout of this note's commit gives:

| Check | Verdict | Time |
|---|---|---|
| drc (KLayout deck and Magic's full rules) | PASS | 87 s |
| lvs (netgen, flattened, against build/core/cfd_core.spice) | PASS, with VDDA, VSSA, VDDD and VSSD joined by the level above | 44 s |
| pex | PASS | 41 s |
| lef | PASS, 3 of 3 | 7 s |

The run took 88 s of wall time and 161 s of user CPU time on two cores, and ends SIGNOFF PARTIAL, since lock, spec, rebuilt, goals and faults were not run. `signoff extract signoff/cfd_core.toml cfd_core` takes 38 s. Building the macro with `make layout` takes 12 s. The spec group (the channel bench) was not run.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: SGND and VSSD shorted to VSSA | the three grounds tap one substrate in the flat extraction | substrate islands (81/53) over the SGND and VSSD cells |
| LVS: VDDA, VDDD and VSSD open | each supply's straps meet only at the chip's top level | the four supplies named as joined in signoff/cfd_core.toml |
| LVS: the VDDD decoupling cells' devices on a floating island node | their VSS drops landed in a gap of the cells' ring, on no metal | drops moved onto the ring's continuous edge |
| gain stages' top VDD drops unconnected | the stacks stood at the strap's height, off the rail | stacks on the rail, with a metal4 jog to the strap |
| FRAC coupled 8.6 fF to VDDD and 6.4 fF to VSSD | full-width switching straps ran over the divider's capacitor plate and the pair's jog | switching straps start east of the gain stages |
| ARM coupled 7.8 fF to TEST | parallel tracks 3 µm apart along the channel | TEST moved 0.9 µm south, 3.9 µm from ARM, which leaves 6.0 fF |
| the shaper's ground coupled 0.38 pF to VSSA and 12 fF to VSSD | its two straps ran the whole width, over the quiet and switching stages | both straps end east of the cells that return to SGND, which leaves 0.29 pF and 0.07 fF |
| the arming-edge and noise benches' copies of the core failed with a mismatch of .subckt and .ends | the copies kept the .ends lines of the leaves' subcircuits that the macro's netlist holds after the core | cfdmeas/corelevel.py keeps the core's own lines alone, with a test |
| `make noise-levels` on the macro read FRAC − DEL's slope at the 5 mV crossing as 0.81 mV/ns against 0.244 mV/ns | a ring of about ±0.05 mV on FRAC − DEL around the crossing in the jitter bench, after the delay's output edge, upsets the bench's 49 ps reading of the slope there, while jitter_ps, read at the last stage, moved by 0.5 ps | bench/noise_levels.spice keeps the referral from the leaves (commit 88736af), since the macro's would have put 3.2 times the noise into the noise bench; the ring is open |
