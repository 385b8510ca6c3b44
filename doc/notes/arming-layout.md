# Arming preamplifier layout

cfd_arm_pre is drawn in layout/cfd_arm_pre.tcl from xschem/cfd_arm_pre.sch without a change to the schematic. The cell is 371 × 147 µm (54 721 µm² by signoff's count), set by the width of the input pair. It passes DRC, LVS (20 devices, 9 ports), extraction and the LEF check in `signoff run signoff/cfd_arm_pre.toml`, which ends SIGNOFF PASS.

## Floor plan

From the top down:

- The tail, 48 fingers of 4/1 µm in one row, in its own VDD well and ring. VBQ leaves its gate bar on metal2 over the ring and runs down the left side on metal3.
- The input pair in its own n-well tied to TAIL, with an n-tap ring and a bare tap strip in the gate channel. Four metal3 lines bring TAIL down from the tail row.
- Two metal2 bars under the pair ring that join the drain trunks of each device.
- The cascodes at ±116 µm, under the straight DP and DN trunks, each in its own n-well tied to its source. The loads lie between them, with RV under the loads.
- Eleven metal2 tracks that carry every net of the loads, the cascodes and the small devices.
- The small devices in one row under the tracks: MV, MQ, MO, MH and MIP in one VDD well with a tie row above them, then MIN, MHP, MHN, MCV, the sinks and MD on the substrate.

A substrate ring on VSS surrounds the cell. The pins are on metal2 (IN on the left edge, VBL on the right edge, OUTP, OUTN, HYS, VBP and VBQ at the left ends of their tracks) and on metal1 (VDD on the tail ring, VSS on the substrate ring). The LEF abstract is written by Magic from the same script (build/layout/cfd_arm_pre.lef).

## Matching

| Part | Drawn as | Why |
|---|---|---|
| MA, MB | two rows of 196 fingers of 25 µm, 96 of each device and two dummies at each end; MA left and MB right in the upper row, the other way round in the lower one | cross-coupled quad, so both devices share the centroid in x and y |
| gates | IN and VBL cross in the gate channel, with five stubs a half at the same offsets from each half's centre | equal gate wiring for both devices |
| drains | one trunk a half at mirrored positions in its half, joined by a bar | equal drain wiring for both devices |
| RP, RN | each as two parallel halves of 8.5 × 96 µm; RP upper left and lower right, RN upper right and lower left | cross-quad; parallel halves keep the schematic's heads and body exactly, where series pieces would add a head each |
| MSP, MSN | each as two halves of 24/6 µm, in the order P N MD N P | common centroid about the mirror's reference |
| MCP, MCN | 16 fingers of 25 µm each, mirrored about the axis | 50 µm fingers would put their middle more than 15 µm from a well tie (LU.3) |

The offset source MO and the hysteresis source MH sit beside MV in the VDD well, on the same VBP line. The threshold is the offset current over the pair's gm, so MO has no partner to match, only the bias that sets both.

LVS merges parallel fingers, so the split loads, sinks and cascodes need no change to the schematic.

## Design failures

### Chatter from full-width tracks

In the first cut every track ran across the whole cell. The arming bench on the extraction gave a release of 2.56 mV against a threshold of 2.55 mV at tt (nominal chip), because ARM rose, fell 4 ns later and rose again. HYSB carried about 55 fF of track, so the inverter of MIP and MIN turned both hysteresis switches on together for a moment while HYS rose. That joined OUTP and OUTN, and ARM fell. Each track now runs only between its outermost columns, which leaves HYS and HYSB with a few fF. The release went back to 1.86 mV, the schematic's figure.

### Arming lead at ff_hot

With the tracks trimmed, the channel's arm_edge_lead row read 0.29 ns at ff_hot on the high edge, against its 0.3 ns and 1.12 ns on the schematic. Removing groups of extracted capacitors from the merged netlist, one group at a time, gave these leads on that run:

| Capacitors removed | Lead |
|---|---|
| none | 0.29 ns |
| IN to DP and VBL to DN (264 fF each) | 0.54 ns |
| DP and DN to TAIL (232 fF each) | 0.45 ns |
| OUTP to DP and OUTN to DN (51 fF each) | 0.29 ns |
| OUTP and OUTN to every net but DP and DN (61 and 81 fF) | 0.52 ns |

Most of the gate to drain and drain to TAIL capacitance is Magic's coupling of each 25 µm contact strip to the gate beside it and to the well under it, which the pair's width fixes. The part that metal1 adds was cut by leaving metal1 on only 10 % of each drain strip (it was 40 %), and OUTP and OUTN were moved apart with VSS between them and VDD, not VC, under OUTN. That brought IN to DP to 225 fF, DP to TAIL to 192 fF and OUTP to OUTN from 13 fF to 4 fF, and the lead to 0.43 ns.

## Figures on the extraction

The channel configuration simulates the cell from its extraction with parallel fingers merged by layout/merge_parallel.py (build/extracted/cfd_arm_pre.merged.spice, made by `make layout`). bench/sweep.control prints the arming pair's headroom from the devices XMA and XMB, so the Makefile gives the merged pair those names and fails if it cannot. The cell's own configuration uses the same netlist, which runs the arming bench in 3.3 s against 35 s for Magic's netlist with 499 fingers. On the second cut both gave the same nominal threshold at tt to 0.3 µV.

The mismatch draws follow the order of the netlist, so the seeds on the extraction are other chips than on the schematic, and only their statistics compare. A sigma from 20 seeds carries about 16 % of its own.

| Arming bench, 20 seeds | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold, schematic | 1.79 to 3.01 mV | 1.80 to 3.02 mV | 1.75 to 3.05 mV |
| threshold, extraction | 1.76 to 2.84 mV | 1.68 to 2.80 mV | 1.66 to 2.92 mV |
| mean, schematic and extraction | 2.34 and 2.31 mV | 2.31 and 2.28 mV | 2.32 and 2.28 mV |
| sigma, schematic and extraction | 0.325 and 0.305 mV | 0.325 and 0.316 mV | 0.364 and 0.344 mV |
| lowest release, schematic and extraction | 1.21 and 1.17 mV | 1.17 and 1.11 mV | 1.18 and 1.10 mV |
| nominal chip, schematic and extraction | 2.413 and 2.423 mV | 2.399 and 2.391 mV | 2.385 and 2.396 mV |

On 60 seeds (`make arming-edges`) the sigma is 0.319, 0.324 and 0.366 mV at tt, ss_cold and ff_hot, against 0.314, 0.318 and 0.363 mV on the schematic, so the spread stays within the budget's 0.4 mV at every corner. The means are 2.387, 2.359 and 2.353 mV. bench/arm_edges.spice was regenerated from that run.

| Channel, nominal chip | schematic | extraction |
|---|---|---|
| pulse errors at tt | 0 | 0 |
| walk at tt | 49.8 ps | 46.0 ps |
| arming lead at 5 mV, tt | 6.37 ns | 5.96 ns |
| arming lead at 5 mV, +3σ edge: tt, ss_cold, ff_hot | 4.77, 8.62, 1.12 ns | 4.21, 8.04, 0.43 ns |

Every arm_edge row holds on the extraction: no pulse errors at either edge of any corner, walk at most 97 ps, ARM_D held at least 4.0 ns past ZCD, thresholds from 1.26 to 3.45 mV and releases from 0.75 mV up. The 0.43 ns lead at ff_hot on the high edge is the thinnest margin.

In the cell's own configuration, with the shaper and the later stages from their schematics, the 20 seeds give 1.90 to 3.09 mV at tt, 1.90 to 3.06 mV at ss_cold and 1.80 to 3.05 mV at ff_hot, with sigma 0.302, 0.290 and 0.338 mV and releases of at least 1.30 mV. The locked row holds its seeds at tt only, so the configuration adds the same row at every corner, the sigma row and the release row.

## Runs

The extraction figures come from the layout of commit 907216e:

- `signoff run signoff/cfd_arm_pre.toml -j 2`, SIGNOFF PASS.
- `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 20 -j 2`.
- `signoff sim signoff/cfd.toml channel --corner tt`.
- `make arming-edges JOBS=2` on 907216e, and on the next commit, which holds the regenerated bench/arm_edges.spice, `signoff sim signoff/cfd.toml arming arm_edge --corner tt,ss_cold,ff_hot --samples 0 -j 2`.

The schematic columns come from the same commands with the configuration of b8898b8, which has no [[cell]] entry for cfd_arm_pre, except the +3σ leads and the 60-seed sigma, which come from the arming edges note and from the table in bench/arm_edges.spice before it was regenerated. The capacitor groups were removed in copies of the merged netlist outside the tree, on `signoff sim` of the arm_edge bench at ff_hot with edge=1. The trim, noise, keep, jitter, supply and model benches of the channel were not run with the extracted cell.

## Shared drawing procs

The drawing procs of cfd_arm_pre, cfd_zcc_pre and cfd_trimdac are in layout/device_procs.tcl, which each of the three scripts sources. It holds the grid, paint, contact, tap and pin helpers, the kit generator's strip and pad positions, the cross-quad input pair of both first stages (input_pair) and one row of their tail source (tail_row). The Makefile rebuilds the three cells when the file changes.

The move changed no shape. The three cells were rebuilt with `make` on commit 736fac3 and compared with the build of 149da7c, the commit before the move.

| Cell | GDS | LEF | Extraction | Devices and capacitors |
|---|---|---|---|---|
| cfd_zcc_pre | same | same | same, and the merged netlist too | 317 and 27 (11 and 27 merged) |
| cfd_arm_pre | same | same | same, and the merged netlist too | 499 and 73 (23 and 73 merged) |
| cfd_trimdac | same | same | same | 159 and 187 |

For the GDS, strmcmp reports no difference and KLayout's XOR of every layer (through $PYTHON_EXE) leaves no polygon. The two files differ only in the dates of their library and structure records. The extractions are build/extracted/CELL.spice from `signoff extract` and, for the first stages, the merged netlists of the Makefile. Both sets are the same byte for byte, so every device and capacitor keeps its name, nodes and value. `signoff run signoff/CELL.toml -j 2` on 736fac3 ends SIGNOFF PASS for each cell, with DRC, LVS and LEF clean and every row of its own met.
