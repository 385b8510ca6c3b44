# The core macro's netlist

The channel benches simulate the analog core as one subcircuit of leaf instances (build/core/cfd_core.leaves.spice). Once the core is drawn as one macro, the same instances stay, in the same order and on the same leaf subcircuits, so every seed draws the same mismatch, and the estimated wire loads (CW_) give way to the capacitance of the drawn wires. `python3 layout/core_netlist.py macro` writes that netlist as build/extracted/cfd_core.merged.spice, and signoff/cfd_core.toml names it as the macro's `extracted` netlist.

## Method

We take signoff's flat extraction of the macro (`signoff extract -D netlist= signoff/cfd_core.toml cfd_core`, capacitance only, coupling included). Its nets carry the schematic's names, so a wire between leaves is named as in cfd_core.leaves.spice (VBP, FRAC, xzcc_o1p) and a leaf's inner net is the instance and the net (xzcc_xg1_tail). Each leaf's own extraction, the one that its subcircuit is simulated from, is mapped through its instance, and its capacitors are summed pair of nets by pair of nets. The macro's wires are the flat extraction less that sum, pair by pair:

- A pair of the core's own nets (ports and wires between leaves) is written as a capacitor. This holds every wire's capacitance to ground and to the supplies, the coupling between wires and the coupling from a wire to a leaf's port net.
- A pair of one core net and one leaf's inner net cannot be written on a leaf instance. It is written from the core net to the net on that leaf's VSS port, so the wire keeps its load and the inner net loses the coupling.
- A pair of two inner nets, of one leaf or of two neighbours, is left out.
- A pair that comes out below the leaves' own sum is left out. Differences within Magic's printed digits (1 aF, or 10 ppm of the pair) count as none.

Three things of the flat extraction need care before the pairs line up:

- netgen writes the core's own nets in lower case (frac, del, vbp, zcd), so every name is read without case and written as the leaves file spells it.
- signoff names a net that netgen could not tie to one schematic net by a point (net_12_525_327_425). These are the bias cell's nets between series resistors, which its own extraction names by a point in its own frame (net_0_4_n13_96), and the inner node g of the four decoupling cells, which are interchangeable in pairs. The tool reads each instance's placement from the macro's GDS (Magic keeps the instance name in property 61) and each leaf's box from its LEF. A leaf's point maps through its instance onto the macro's point, and a lone unnamed net inside an instance takes that instance's lone missing inner net. All 20 such nets of the first macro are named this way.
- The macro's substrate islands (81/53) keep SGND and VSSD apart for LVS, but the flat extraction still writes the substrate capacitance of the leaves on them to VSSA, for example 1.97 pF from the arming preamplifier's well (its tail) that its own extraction puts on SGND. For every net that is not a supply, what it loses to some supplies is taken off what it gains to others, so the capacitance stays on the leaf's own ground as before and no capacitor appears between two grounds. This moves 2117 fF in all.

The macro's netlist holds cfd_core with the leaf instances and these capacitors (Cm for the wires, Cl for the coupling moved to a leaf's ground), followed by each leaf's subcircuit copied unchanged from its own netlist (the merged extraction, or signoff's own for cfd_ladder and cfd_divider). signoff's pex check needs the leaves in the same file, and without them reports "xzcc_xg1 has 7 nodes, and cfd_gain is not defined".

Magic's hierarchical extraction (ext2spice hierarchy on) was tried on a two-stage test layout (tests/cases/core_pair). Its top cell gives the same coupling between wires as the flat difference to five digits, but writes the top-level nets' capacitance to the substrate as negative corrections (−18.5 fF on a stage's inner net, −0.29 pF from VDD to VSS), so the flat difference is used.

`make build/extracted/cfd_core.merged.spice` runs the flat extraction (39 s, kept in build/extracted/cfd_core.spice), the leaves' missing extractions and the tool, and prints the totals below (build/extracted/cfd_core.wires.md) and the coupling table (build/extracted/cfd_core.coupling.md).

## Totals

The figures are from the macro of the core layout note's commit (GDS md5 6e1fab5f), with every leaf's netlist as built on this branch.

| Part | fF |
|---|---:|
| flat extraction | 20097.2 |
| leaves' own extractions | 17321.6 |
| wires between the core's nets, written | 2400.0 |
| coupling into leaves, written to each leaf's ground | 419.5 |
| coupling into leaves onto that leaf's ground itself, left out | 53.4 |
| between inner nets of two leaves, left out | 0.1 |
| below the leaves' own sum, left out | −97.4 |
| kept on the leaf's own supply | 2117.0 |

The netlist holds 20141 fF, 44 fF more than the flat extraction, nearly all of it the 94 fF by which VDDD to VSSD comes out below the leaves' own sum while their wells gain as much to VSSA. The only coupling left out between inner nets is 0.13 fF between the gates of the two VDDA decoupling cells.

On the macro as committed, whose shaper's ground straps end east of the first stage and of the arming preamplifier (commit 2597c37), the flat extraction holds 19874.7 fF, the wires between the core's nets 2242.3 fF, the coupling into leaves written to their ground 398.7 fF and the pairs below the leaves' own sum −141.4 fF; the per-net table below is of the first macro, and on the committed one each of its nets is within 1 fF of it but xzcc_trn's and VBP's capacitance to the supplies, 1.1 and 1.5 fF less (core layout note).

Wire capacitance per net, in fF:

| Net | To supplies | To other nets | Into leaves | Largest into a leaf |
|---|---:|---:|---:|---|
| FRAC | 11.3 | 7.9 | 0 | |
| DEL | 61.6 | 4.4 | 0.7 | xzcc_xpre_tail 0.72, to VSSA |
| xzcc_o1p | 16.3 | 6.2 | 0.04 | xzcc_xpre_tail 0.04, to VSSA |
| xzcc_o1n | 22.9 | 7.0 | 0 | |
| xzcc_trp | 11.8 | 13.2 | 0 | |
| xzcc_trn | 14.0 | 13.2 | 0 | |
| ZC | 38.9 | 5.3 | 1.7 | xlatch_h1 0.71, to VSSD |
| ZCD | 13.9 | 0.3 | 4.5 | xdelay_n3 0.43, to VSSD |
| ARM | 40.8 | 9.0 | 0.5 | xarm_xpre_hysb 0.21, to SGND |
| OUT | 4.3 | 0.5 | 0 | |
| VBP | 55.8 | 10.1 | 6.9 | xarm_xpre_tail 2.97, to SGND |
| VBQ | 48.4 | 4.7 | 6.2 | xarm_xpre_tail 3.74, to SGND |
| VBG | 48.4 | 14.6 | 3.7 | xarm_xpre_tail 1.43, to SGND |
| VBT | 84.2 | 5.8 | 16.5 | xdecap_d2_g 6.96, to VSSD |

Each net's sum agrees with the wire table of the core layout note to 0.1 fF. The largest coupling into a leaf is from the code bus and WADJ into the VDDA decoupling cells' gate node (2.5 to 3.5 fF a bit) and from VBT into the VDDD cells' (7.0 fF), all of it written to the cells' ground.

## Coupling table (design review R41)

`python3 layout/core_netlist.py coupling` reads the flat extraction and prints each switching net's coupling to the first stage's inputs and outputs and to the DAC's outputs, against 0.05 fF each. It fails when a net is not in the extraction. The switching nets are ZC, ZCD, OUT, ARM, TEST, CODE5 to CODE0, RND and WADJ. The leaves' rail-to-rail outputs that are nets of the core are ZC, ARM, ZCD and OUT, already in the list.

| Net | FRAC | DEL | xzcc_o1p | xzcc_o1n | xzcc_trp | xzcc_trn | Within budget |
|---|---:|---:|---:|---:|---:|---:|---|
| ZC | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| ZCD | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| OUT | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| ARM | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| TEST | **0.224** | **0.250** | 0 | 0 | 0 | 0 | no |
| CODE5 to CODE1 | 0 | 0 | 0 | 0 | 0.034 | **0.348** | no |
| CODE0 | 0 | 0 | 0 | 0 | 0.034 | **0.344** | no |
| RND | 0 | 0 | 0 | 0 | 0.001 | 0.037 | yes |
| WADJ | 0 | 0 | 0 | 0 | 0.034 | 0.002 | yes |

The values are the flat extraction's, so they include coupling through a leaf's own geometry where that leaf's extraction holds the same pair. That is the case for TEST to FRAC (0.224 fF) and to DEL (0.223 fF) inside cfd_testsw, and for every code bit, RND and WADJ to trp and trn inside cfd_trimdac (all of their values above). The macro's wires add 0.027 fF from TEST to DEL and nothing else, so every pair over the budget is a leaf's own. TEST and the code bits are held still while the channel times pulses.

## Checks

| Command | Result |
|---|---|
| `signoff run signoff/cfd_core.toml --only lvs,pex` | lvs PASS (373 devices and 19 ports), pex PASS with the macro's netlist, 20141 fF, SIGNOFF PARTIAL, 40 s |
| `signoff run signoff/cfd_core.toml --only spec -j 1` | function_core met (no missing or extra pulse at tt), SIGNOFF PARTIAL, 62 s |
| `python3 -m pytest -q tests/test_core_netlist.py tests/test_core_lef.py` | every case passes, with build/layout/cfd_core.lef from the macro's build |

In both signoff runs of signoff/cfd_core.toml, the channel deck's `.include build/core/cfd_core.leaves.spice` is dropped, and the run's cells.spice holds the macro's netlist with no CW_ load left.

The channel bench at tt on the first macro's netlist, against the same bench on the leaves with the estimated wires (`signoff sim signoff/cfd.toml channel --corner tt`), nominal chip:

| Figure | Leaves with estimated wires | Macro |
|---|---:|---:|
| found code | 32 | 32 |
| pulse errors | 0 | 0 |
| walk | 40.98 ps | 46.79 ps |
| OUT delay at the first and last step | 18.603, 18.544 ns | 18.538, 18.465 ns |
| crossing at 5 mV | 4.101 ns | 4.124 ns |
| arming lead | 5.640 ns | 5.591 ns |
| arming hold | 9.550 ns | 9.625 ns |

The macro as committed at every corner and on the mismatch seeds is in the core layout note.

With cfd_core added to a scratch copy of signoff/cfd.toml as a [[cell]] with its layout and this netlist, `signoff sim ... inputs --corner tt` dropped the deck's `.include build/core/cfd_core.leaves.spice` and put the macro's netlist in the run's cells.spice, with each leaf defined once, from that file, and no CW_ load left. The input bench moves by about 0.5 %:

| Figure | Leaves with estimated wires | Macro |
|---|---:|---:|
| IN, C at 10 MHz | 22.622 pF | 22.742 pF |
| IN, C at 100 MHz | 15.558 pF | 15.604 pF |
| VBL, C at 10 MHz | 9.754 pF | 9.832 pF |
| IN, R at 100 MHz | 118.06 Ω | 117.88 Ω |

A deck that names a leaf itself as well as cfd_core gets that leaf twice in cells.spice, and ngspice keeps the first ("redefinition of .subckt cfd_gain, ignored", seen on the test pair). Both copies come from the same netlist.

## The block benches

The block benches drive one block's own pins, so they cannot hold the whole macro: the gains bench drives the first stage's inputs, and the arming bench puts a source between IN and the arming preamplifier. `layout/core_netlist.py blocks` (make layout) therefore splits the macro's netlist along the levels of spice/:

- build/core/cfd_zcc.wired.spice, cfd_arm.wired.spice and cfd_shaper.wired.spice hold each level's leaf instances in the level's own order, so every seed keeps its draw, with the macro's wires on the level's own nets (o1p to o6n, trp and trn, a1p to a3n) in place of the level's estimates. A wire from such a net to a net that the level has a port on goes to that port, and one to a net it has none on (ARM or ZC beside the other chain, SGND beside the first stage) goes to its VSS. The shaper has no net of its own, so its copy carries no wire.
- build/core/cfd_core.wires.spice is one subcircuit, cfd_core_wires, with the wires between the core's own nets: the core's pins, the bias lines, FRAC, DEL and ZCD. Each block bench places it on the nets it has, and ties the nets it leaves out to vssd where a gate drives them (OUT, ZCD, ARM or ZC, and the code bits where the bench has none) and to vss where they are analog.

Every femtofarad of the macro's netlist lands in one of the four files (2640.96 fF in, 2640.96 fF out, counted on the netlist of 2597c37). A wire between the own nets of two different levels would go into both, each to its level's ground, since a bench holds one of them; the drawn macro has no such wire, which the equal totals show. The command checks that each level instance of the macro sits on the level's nets and that no wire names a net that is neither the core's nor a level's, and tests/test_core_netlist.py holds a small case of each. The 60 fF that the benches keep on ZC or ARM now stands for the inputs of the cells that they leave out, the delay and the latch on ZC and the latch on ARM.

The figures of the block benches at tt, seeds 1 and 2 and the nominal chip (`signoff sim signoff/cfd.toml BENCH --corner tt --samples 2 -j 1` on the working tree of this change, against the same runs of the clean-clone CI of a17f6c4, on the leaves with no wire):

| Bench, run | Figure | Leaves alone | With the macro's wires |
|---|---|---|---|
| offset, seed 1 | offset | 0.745234 mV | 0.746668 mV |
| offset, seed 2 | offset | 0.246183 mV | 0.244582 mV |
| arming, nominal | threshold, release | 2.56342, 2.00504 mV | 2.56546, 2.00131 mV |
| arming, seed 1 | threshold, release | 2.67406, 2.12850 mV | 2.68207, 2.12334 mV |
| arming, low edge | threshold, release | 1.59235, 1.03712 mV | 1.59639, 1.03484 mV |
| interval, nominal | window width, centre | 0.124822 mV, +0.0744 µV | 0.124899 mV, −0.0023 µV |
| wadj, nominal | step | −0.0300568 mV | −0.0299948 mV |
| startup, 100 ns ramp | tail, gain, VBT settling | 0.629971, 0.368953, 0.427368 µs | 0.631363, 0.370752, 0.428068 µs |

Every row that these runs read is still met (offset σ 0.355 mV on two seeds, arming 2.40 to 2.68 mV, release 1.84 mV at least, wadj_step −0.0300 mV, search_bias −0.0023 µV, gain_flat +0.54 %, start-up 0.63 µs at most, bias_line −0.58 % at tt). The step bench's flavour runs at tt, operating points, give the same figures to every printed digit (step 0.12475811 mV and spans −3.867006 and +3.992755 mV with pfet_01v8_lvt at −3 σ). The gains bench at tt gives the same stage gains to eight digits, and its bandwidths read the drawn wires: the first stage's 369 MHz falls to 349 MHz, while the later stages rise from 347 to 353 MHz to 372 to 379 MHz, because the drawn wires between gain stages are 3 to 5 fF against the level's estimated 15 fF. The bias_line runs, operating points, stand at ss_cold in CI and were not rerun there.

## LEF abutment

tests/test_core_lef.py reads build/layout/cfd_core.lef and a small case (tests/cases/core_lef.lef). It checks that no shape of SGND, VBL, VDDA, VSSA, VDDD or VSSD comes within 1 µm of the north or south edge, that CODE5 to CODE0, RND, WADJ, TEST, ZC and ARM touch the east edge and IN, VBL and SGND the west edge. No other test of the project skips on a missing build file, so a missing LEF fails. The macro's LEF passes.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| pex: "xzcc_xg1 has 7 nodes, and cfd_gain is not defined" | signoff reads only the macro's own file, not the leaves' cells | the leaves' subcircuits follow cfd_core in the same file |
| the coupling table found no FRAC, DEL or ZCD | netgen writes the core's own nets in lower case | names read without case |
| 20 nets named by a point, and their leaves' capacitance left negative | netgen ties no schematic net to the bias cell's resistor joints or to the interchangeable decoupling cells' gates | named through the macro's placement |
| 1.97 pF between VSSA and SGND through the arming preamplifier's well | the flat extraction puts the islands' substrate capacitance on VSSA | kept on the leaf's own supply |
