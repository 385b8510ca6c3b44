# Channel floor plan

cfd_channel is the analog core macro with the routed trim logic east of it, drawn by layout/cfd_channel.tcl from the core's GDS and LEF and the flow's final GDS and DEF (`make floor`). Both blocks stay subcells (xcore and xlogic), and every wire between them is drawn as explicit segments in a 28.2 µm gap. The signal flows along x as in the core, from IN at the west edge to OUT at the east edge, and the channel keeps the core's height, which is the channel pitch on a readout chip.

![cfd_channel](../layout/cfd_channel.png)

| Part | Size (µm) | Area (µm²) |
|---|---|---|
| channel | 815.02 × 427.50 | 348,421 |
| core macro (xcore) | 710.00 × 427.50 | 303,525 |
| logic die (xlogic) | 76.82 × 76.16 | 5,851 |
| gap between them | 28.20 × 427.50 | 12,056 |

The core takes 87 % of the channel. The strip beside the logic, north and south of it (76.82 × 351.3 µm, about 27,000 µm²), holds only OUT, TEST and the switching straps on their way east. The logic's cells take 2,285 µm², 51 % of its core area. The figures are those of the core macro's layout at commit b9bbd28 and of the flow as configured here.

## Logic pins

cfd_trim's die is fixed at 76.82 × 76.16 µm (flow/config.mk), close to the 76.6 µm square that CORE_UTILIZATION gave, and its pins are placed by flow/io.tcl, sourced as IO_CONSTRAINTS, so that they stay where the channel's wires meet them. Every pin is a met3 rectangle of 1.0 × 0.3 µm at the die edge.

- The pins that face the core (WADJ, RND, CODE5 to CODE0, ZC, ARM, TEST) sit on the west edge, north first in the order of the core's east-edge group, at the core's 3 µm pitch rounded to the nearest met3 track (0.68 µm). The wires between the two blocks never cross, and none jogs by more than 0.28 µm.
- CLK, SDO, KEEP and TRIM5 to TRIM0 face the readout chip's digital side on the east edge, at 2.72 µm (four tracks) about the die's middle, with SDO and CLK north.
- The channel's TEST pin is on the east edge too. It is tapped off TEST's wire in the gap and runs south of the logic, because the logic's TEST pin is on the west edge with the group.

layout/cfd_channel.tcl stops with an error when the core's LEF orders its group differently from the flow's DEF, because the wires would then cross. Note that a core pitch of 3.4 µm (five met3 tracks) would let every wire run straight.

## Wires between the blocks

- Each net of the group leaves its core pin on met3 and runs east into the logic's pin. A net whose two pins differ in y jogs in a slot of its own (1.2 µm apart). The jog is on met3 where the two pins are less than 1 µm apart, as all are today, and on met2 with via2 at both ends otherwise. Nets that go south take slots from the lowest up and nets that go north from the highest down, so that no two met3 runs overlap.
- OUT leaves the core at y = 121.2 µm, apart from the group and 2.9 µm south of the logic's die, so it runs straight to the east edge on met3. A core pin inside the logic's band would take a slot and pass the logic 3 µm north or south of it.
- TEST's branch drops on met2 in the last slot and runs east 1.5 µm or more past the logic's south edge, kept 3 µm or more from OUT so that OUT's edges do not couple into the asynchronous reset over their 100 µm side by side.

## Supply

The core's straps run east–west on met5, and every strap of one net is a piece that the chip's buses join (`joined` in both configurations). VDDA, VSSA and SGND cross the whole core, while VDDD and VSSD start east of the gain chains (at x = 425 to 595 µm) and end at the core's east edge. The logic's own grid has met5 stripes (VDD at 32.64 and 59.84 µm, VSS at 19.04 and 46.24 µm from its origin) over met4 stripes, which join the stripes of each net.

- A VDDD or VSSD strap that passes north or south of the logic, 1.6 µm or more from its die, continues on met5 to the channel's east edge, where the chip's buses for the switching pair meet it (VDDD at 84.75 and 227.0 µm, VSSD at 73.0, 115.25 and 297.0 µm).
- The straps in the logic's band (VDDD at 134.8 and 172.25 µm, VSSD at 153.2 µm) would reach no edge, so each ends on a met4 bar of 3 µm in the gap. The bar also takes one strap that reaches the east edge (VDDD at 84.75, VSSD at 115.25 µm), with via4 at every crossing of its own net.
- Each net's met5 crosses the other's bar. The script tries every strap that can join a bar and both bar orders, keeps the choices where no met5 of one net comes within 1.6 µm of the other's, the logic's own straps included, and takes the one with the shortest bars (VSSD from 115.25 to 153.2 µm at x = 727.7 µm, VDDD from 84.75 to 172.25 µm at x = 733.7 µm).
- The logic has straps of its own. Each of its four met5 stripes runs on past the logic's core area, which ends 4.14 µm short of its die's east edge, to the channel's east edge, where the chip's buses meet it as they meet the core's straps (VDDD at 156.72 and 183.92 µm, VSSD at 143.12 and 170.32 µm, 1.6 µm wide). The logic's grid joins the stripes of each net over its met4, and nothing joins them to the core's straps inside the channel, so the logic's supply current, its clock tree's during a search, flows in neither the delay's nor the latch's straps.

The logic's clock tree stands still outside test mode. Every flop but the ARM catcher's toggle takes CLK through the kit's clock gate with TEST as its enable, and the flow builds the tree below the gate, so with TEST low and CLK running the logic draws 0.24 µA at ff_hot against 21.4 µA with CLK on its flops (calibration logic note). CLK itself still reaches the gate's clock pin over its met3 wire from the east edge.

The logic taps the substrate on VSSD, so an isosub island covers its die, as the core's islands cover its switching and SGND cells, and the extraction keeps VSSD apart from VSSA.

## Channel pins

| Pin | Edge | Layer | y (µm) |
|---|---|---|---|
| IN | west | met4 | 310.8 |
| VBL | west | met3 | 308.6 |
| SGND | west | met4 beside IN and VBL, and the core's met5 straps | 306.5 (met4), straps at 39.75 and 159.3 |
| VDDA, VSSA | west | met5, the core's straps | 3.5 to 405.5 |
| SDO | east | met3 | 173.38 |
| CLK | east | met3 | 170.66 |
| KEEP | east | met3 | 167.94 |
| TRIM5 to TRIM0 | east | met3 | 165.22 to 151.62, 2.72 µm apart |
| OUT | east | met3 | 121.20 |
| TEST | east | met3 | 117.58 |
| VDDD | east | met5 | 84.75 and 227.0, the logic's own 156.72 and 183.92 |
| VSSD | east | met5 | 73.0, 115.25 and 297.0, the logic's own 143.12 and 170.32 |

The quiet supplies and SGND enter at the west edge, the input end, and the switching pair at the east edge with the digital pins. Every strap stops 3.5 µm or more short of the south edge and 22 µm short of the north edge, and SGND (34.5 to 306.9 µm) and VBL never come near either. The digital pins leave the east edge, where the readout chip's digital side is, and no pin is on the north or south edge, where channels abut.

## LVS schematic

layout/channel_netlist.py writes build/channel/cfd_channel.spice from the core's LVS schematic (build/core/cfd_core.spice), the flow's final netlist as instances of the kit's cells with their subcircuits from the kit's cell netlists, and the channel level spice/cfd_channel.spice. The gates form the level cfd_logic with the pins of the behavioural one, so the channel level is used as it is. The kit's cell netlists give sizes in microns with a stray suffix (w=650000u for 0.65 µm), which the writer takes back to microns. Fill and tap cells are missing from the final netlist and hold no devices.

## Simulated netlist

signoff/cfd_channel.toml simulates the channel from build/extracted/cfd_channel.merged.spice, which layout/channel_macro.py writes in `make floor` from four files: signoff's flat extraction of the channel (`signoff extract` with $netlist cleared), the channel's LVS schematic, the core's own flat extraction and the core macro's netlist. It holds three parts in one flat level.

- **The core macro.** Its leaves, each from its merged extraction, and its wires, as signoff/cfd.toml simulates them. signoff reads a deck's node xdut.xcore.zcd as xdut.xcore_zcd once the cell under xdut is extracted, so the leaves are written out into the channel's level under those names and not as an instance.
- **The logic.** The 2,490 devices of the kit's cell netlists for the 269 gates of the flow's final netlist. The kit's netlists give no junctions, so each MOSFET takes ad, as, pd and ps from the device that Magic extracted in its place (same model, size, gate, body and ends). The script stops if a kit MOSFET has no drawn device. Parallel fingers are not merged, since the logic is the kit's netlist as it stands (2,120 devices merged).
- **The channel's own wires.** The flat extraction of the channel less that of the core, pair of nets by pair of nets. The core sits at the channel's origin, so a net that signoff names by a point keeps its name in both. The channel's extraction gives every inner net of the core exactly what the core's own does, and the script stops if it does not.

| Capacitance (`make floor` on c0549f1) | fF |
|---|---:|
| channel's flat extraction | 21,721.9 |
| core's own flat extraction, in the core macro's netlist | 19,874.7 |
| logic, between its own nets | 600.7 |
| logic, to the channel's nets and supplies | 770.2 |
| between the channel's nets and supplies | 476.2 |
| negative, or on the core's inner nets | 0 |

Every capacitor is kept. The largest between the channel's nets are VDDD to VSSA (301.5 fF), VDDD to VSSD (74.0 fF), VSSA to VSSD (21.1 fF), TEST to VSSA (10.2 fF) and OUT to VSSA (5.8 fF). VDDD to VSSA is the logic's n-wells over the substrate, which the flat extraction names VSSA under the logic's VSSD island as it does under the core's islands (tool facts). The netlist keeps it there, as the core macro's netlist keeps its own, and a scratch run with it on VSSD is in the clock section below. The netlist holds about 15,000 equations against about 1,300 for the core alone, so the benches on it take KLU. The signoff run matched it against the LVS schematic (circuits match uniquely).

## The channel bench

bench/channel_layout.sp is bench/channel.sp on that netlist: the search at 27 °C and 1.8 V with the bench-side tester reading SDO, then the sweep at the corner, with the package on every supply pin and the kit's analog pad at IN and VBL. The sweep's headroom lines of bench/sweep.control read devices by their path in the core, which a flat netlist does not have, so the deck includes bench/sweep_record.control, the sweep and its record alone. The rows function_channel, walk_channel and code_channel stand at tt.

On the nominal chip the extraction with the gated logic as transistors gives what the d_cosim channel bench of signoff/cfd.toml gives on the core macro (`make channel-layout` on de7625c, and on 7cd77cd before the clock gate and the logic's own straps, against the clean-clone run of 20b2813):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors | 0 (before the gate 0, d_cosim 0) | 0 (0, 0) | 0 (0, 0) |
| walk, code found at 27 °C and 1.8 V | 44.76 ps (45.06, 46.32) | 94.34 ps (95.42, 98.00) | 59.17 ps (59.11, 61.12) |
| code that the tester reads from SDO | 32 (32, 32) | 32 (32, 32) | 32 (32, 32) |
| arming lead at 5 mV | 5.594 ns (5.594, 5.590) | 10.058 ns (10.059, 10.054) | 2.862 ns (2.860, 2.873) |
| Δ, ZCD after ZC at 5 mV | 10.858 ns (10.857, 10.856) | 14.826 ns (14.826, 14.824) | 8.336 ns (8.336, 8.335) |

The gap's wires and the logic's input pins load ZC and ARM, and Δ grows by 1 to 2 ps and the lead at ff_hot falls by 11 ps. The walk is 1.6 to 3.7 ps lower at tt and ss_cold and 2.0 ps lower at ff_hot, within the sweep's resolution of about ±4 ps (bench CPU time note). Each corner's run took 7 to 8 minutes, one thread each (bench CPU time note).

In every run of this bench ngspice prints "doAnalyses: Too many iterations without convergence" once, where the settling run before the first window stops at 0.599 µs, and the sweep resumes from there. The message comes with KLU on this netlist and not in the d_cosim channel bench, and every figure above agrees with that bench within the sweep's resolution, so the stop was taken as the pause that windows.control asks for. Its cause was not found.

## CLK through normal operation

Before the clock gate, CLK reached every flop of cfd_trim directly and TEST only reset them, so in normal operation a running clock switched the clock tree and every flop's clock input, on the VDDD and VSSD that the delay and the latch share. `make channel-clock` runs bench/channel_clock.sp on build/bench/cfd_channel_drawn_edge.spice, the channel level that layout/channel_macro.py writes for benches that take the core from signoff/cfd.toml (the same extraction, with the logic's supply through 0 V sources and the arming-edge source in the core). The nominal chip at ff_hot holds code 32 on TRIM and TEST low from the operating point on, with CLK at 10 MHz.

The pulse plan is python3 -m cfdmeas.clock pulses. Each of 65 windows holds one 5 mV pulse, one clock period apart or more, placed so that the victim's ZCD trip lands 3 ns before to 3 ns after a rising CLK edge in steps of 0.2 ns (31 windows), then the same about a falling edge (31), with three reference windows whose trip lies 25 ns from both edges: first, between the two sets and last. A pulse one period before the first window's gives every window a pulse before it. Each window is read at a step of at most 20 ps and a trtol of 1 from 3.1 ns before the trip to 3.9 ns after it.

| Run | Largest shift, rising edge | Largest shift, falling edge | Reference windows' spread | VDDD − VSSD from its mean | Logic's current |
|---|---|---|---|---|---|
| ungated, record (c4e125a) | −105.9 ps, trip 0.56 ns after the edge | −95.7 ps, 0.77 ns after | 34.6 ps | 26.0 mV | 22.7 µA |
| ungated, fine step 17 ps (c4e125a) | −78.2 ps, 0.78 ns after | −81.2 ps, 0.78 ns after | 13.5 ps | | |
| gated, record (dc1893d) | −60.6 ps, trip 2.39 ns before the edge | −60.2 ps, 1.01 ns after | 43.5 ps | 5.86 mV | 1.58 µA |
| gated, CLK at zero amplitude (dc1893d) | −11.4 ps | +46.9 ps, 1.2 ns after | 4.9 ps | 5.84 mV | 1.43 µA |
| gated, arming threshold at its high edge, leads 1 ns apart (43bfb21) | −54.0 ps | −55.1 ps | 4.7 ps | 6.57 mV | 1.58 µA |

With the gate, VDDD − VSSD departs from its mean by 5.86 mV with CLK running and 5.84 mV with CLK at zero amplitude, against 26.0 mV before it, and the logic draws 1.58 µA against 22.7 µA, so the clock no longer moves the switching pair. The OUT edge is not read to the record's goal, though. With CLK at zero amplitude the 62 windows still read −11.7 to +46.9 ps against their references, and in the record the references themselves differ by 43.5 ps, so the reading, not the clock, sets these figures. The 17 ps run on the ungated logic differed from its record by 7.4 ps in the median window and 96.0 ps at worst, against the 1 ps asked of two runs with moved time points, and that pair was not repeated on the gated logic. The record's goal of 5 ps and its agreement of 1 ps are therefore unmet, and ngspice's time points between the windows, which differ from window to window, are the first suspect.

Two scratch runs on a three-window plan before the gate (`signoff sim` of a copy of the bench, trtol 7 throughout) found the following.

- **The quiet ground is not the path.** The channel's netlist keeps the logic's n-wells as 301.5 fF from VDDD to VSSA, where the flat extraction puts them. With that capacitance on VSSD the shift at a lead of 1 ns was −87.2 ps against −71.7 ps, so the push comes through the switching pair's own bounce.
- **Every window needs a pulse before it.** The first window's pulse came after a rest of 0.26 µs and the others a clock period after the one before, and the two reference windows differed by 13.4 ps. The plan now starts with a pulse one period before the first window's.

The arming lead at the arming edge's high end at ff_hot, with the gap's wires and the logic's pins on ARM and CLK running, is 0.331 ns against the row's 0.3 ns, where the arm_edge row reads 0.372 ns on the core macro with the logic in d_cosim. The first arming run held the threshold at its centre, because bench/arm_edges.spice sets edge = 0 after the deck's own .param, and read 2.84 ns; the run now takes its edge from signoff's --at, which lands after both.

## Runs

| Command | Verdict | Time |
|---|---|---|
| `bash flow/run.sh` | violations 0, slack 0.247 ns slow and 0.098 ns fast | 1 min 34 s wall |
| `signoff sim signoff/cfd.toml flow` | flow_routed, slack_slow and slack_fast met (0, 0.247 ns and 0.098 ns) | 1 min 42 s wall |
| `make floor` | GDS, LEF and schematic written | 61 s in Magic |
| `signoff run signoff/cfd_channel.toml -j 2` | SIGNOFF OPEN: lock, drc, lvs, pex and lef pass, spec open | 2 min 25 s wall, 3 min 23 s user |
| `signoff run signoff/cfd_channel.toml -j 2 --out build/signoff-gate/cfd_channel`, with the clock gate and the logic's own straps (commit 94e8a5c) | SIGNOFF OPEN: lock, drc, lvs (2836 devices, 18 ports), pex and lef pass, spec open | 1 min 59 s wall, 2 min 40 s user |

DRC (Magic's full rules and the kit's KLayout deck) took 144 s and LVS 56 s, run side by side. The spec check is the channel bench above. The flow's own LVS (`make lvs`) was not run, since the channel's LVS covers the logic.

`make test` runs `make floor` and this configuration after every other configuration, when the flow bench of signoff/cfd.toml has written the flow's outputs. `make all` leaves the channel out, because no rule of it makes those outputs.

## Failures

- **licon.8a in the kit's delay buffer.** Magic's rules found the poly of sky130_fd_sc_hd__clkdlybuf4s15_1 short of its contacts, twice in each of the 18 port buffers that the flow had taken, 36 markers in all. flow/config.mk now puts clkdlybuf4s15_1 and _2 in DONT_USE_CELLS, and the flow buffers the ports with clkdlybuf4s25_1, which is clean.
- **Kit cells rewritten by Magic.** With the flow's GDS read and written again by Magic, the KLayout deck found hvtp.2, npc.2 and nsdm.2 inside a dfrtp_1, an o2bb2ai_1 and a fill_1, where Magic redraws implants and npc that the kit draws merged. The script reads the flow's GDS with `gds readonly true`, so the logic keeps the kit's own shapes. The flow's pins are on datatype 16 only, and the channel's own met3 wires and pins cover them on the drawing layer.
- **Short jogs.** On a stand-in core at a 3 µm pitch against the first 2.72 µm pitch of the logic, via2 landings at both ends of a 0.84 µm jog came 0.24 µm apart (m3.2), and the first met3 jogs left notches under the 0.3 µm width at their corners (m3.1). Jogs under 1 µm are now drawn on met3, and every wire runs half its width past both ends.
- **Grounds shorted through the substrate.** The first LVS run on the core's layout reported VSSA shorted to VSSD and SGND through the substrate, before either block had an island. The logic's tap cells tie VSSD to the substrate as the core's switching cells do, so the logic got its island, and the next run, with the core's islands too, found no short.
- **Group order.** The first pin placement put CODE5 north and ARM south. The core's LEF puts WADJ north and TEST south, and flow/io.tcl now follows it.
