# Bias layout

cfd_bias is drawn by layout/cfd_bias.tcl from xschem/cfd_bias.sch, which needed no change. The cell measures 353.98 × 84.40 µm (29 986 µm² by signoff's count). `signoff run signoff/cfd_bias.toml -j 2` on commit 98f5f62 ends SIGNOFF PASS: DRC (KLayout and Magic), LVS, extraction and LEF are clean, and the locked startup_bias row and the configuration's own rows for the other two loops are met at every corner.

The script places every unit with the procs of layout/bias_procs.tcl on those of layout/device_procs.tcl. Each unit drops its gate, source and drain on metal3 to a bank of metal2 tracks, one track a net. The nfet row below has bank N and the pfet row above has bank P, so no column of one row can meet a column of the other. The two banks are joined at the right edge for every net that both carry. QS, GS and VDD sit at the top of bank N, where no nfet column reaches, so the columns of the resistors meet nothing on their way.

## Floor plan

From the bottom up:

- The substrate ring on VSS (VSS pin on its bottom edge, metal1).
- The nfet row, from left to right: the loop resistor array (R1 and RQ), the six start-up nfets (MS1, MS2, MSQ1, MSQ2, MSG1, MSG2), the VBN sinks, the VBNQ sinks, the VBNG sinks and the two units of MC2 at the edge.
- A p-tap strip across the cell, which ties the nfet row within 12 µm of every diffusion.
- Bank N, 16 tracks at a pitch of 1.2 µm.
- RG (res_high_po 4 × 145 µm) along x, its two columns down to GS and VDD.
- Bank P, 14 tracks. VBP, VBN, VBQ and VBG are pinned on metal2 at the left ends of their tracks.
- The pfet row, with its pads toward bank P, in nine n-wells, each with its own tie ring: the start-up pull-ups (MS3, MSQ3, MSG3), the diode mirrors (MP1 to MP5, then MPQ and MPG, VDD pin on this ring), the QS wells either side of MQ1's own well, the GS wells either side of MG1's own well, and the decaps MC1 and MCQ at the edge.
- The top of the substrate ring.

## Matching

| Part | Drawn as | Why |
|---|---|---|
| MP1 to MP5 | one row MP1 MP2 MP5 MP3 MP4 with a dummy at each end | MP5 copies the diodes' current into MN1 and shares their centroid |
| MN1 to MN5 | one row MN2 MN3 MN1 MN4 MN5 with an lvt dummy at each end | the threshold step between MN1 and the lvt sinks sets the VBP current |
| MQ1 to MQ5 | MQ2 MQ3, MQ1, MQ4 MQ5 in three wells of one row, each device 30 µm in two fingers of 15 µm, a dummy at each end | the bodies sit on their sources (VDD for MQ1, QS for the rest), so MQ1 needs its own well; symmetric wells keep one centroid |
| MNQ1, MNQ2, MNQ3 | 3, 3 and 4 units of 8/4 µm in the order B A C C A D B C C B A (A MNQ1, B MNQ2, C MNQ3, D a dummy), a dummy at each end | ten units cannot share a centroid on integer slots for groups of 3, 3 and 4, so the middle slot is a dummy |
| MNG1, MNG2, MNG3 | 2, 2 and 2 units in the order A B C C B A, a dummy at each end | common centroid of the gain loop's sinks |
| MG1, MG2A, MG2B | MG2A, MG1, MG2B in three wells, a dummy at each end | as the QA and QS loop |
| MPQ, MPG | two and one units beside the VBP row, with dummies | diodes whose partners are in other cells |
| R1, RQ | one strip each of 1.41 µm, R1 centred over RQ, a dummy strip above and below | see below |
| start-up devices | apart from the mirrors, at the left of each row | they carry no matched current once the loops run |
| MC1, MCQ, MC2 | 20/20 µm and 10/10 µm units at the right edge of their rows | decaps, the largest devices, out of the matched rows |

Every dummy has its gate, source and drain on one net (VSS, VDD, QS or GS), so LVS drops it. The dummy resistors have both ends on VSS and are dropped too.

The centroid of each group in tests/cases/matching/cfd_bias.toml lies within 0.005 µm of every member's (one grid step), so each group takes a tolerance of 0.05 µm. That is well under the smallest unit pitch of any group (4.58 µm for the VBP and VBN rows), so a unit moved by one pitch fails its group.

### Loop resistors

R1 (1.41 × 7.7 µm) and RQ (1.41 × 29.3 µm) are one device each and not series segments. Each res_high_po instance carries its own contact head of about 220 Ω at this width, and its model adds 0.25 µm to every body, so R1 in two segments of 3.85 µm would simulate 14 % high. Segments shortened to keep 2.01 kΩ would total 6.5 µm, 16 % short of what LVS compares after merging series resistors. RQ and R1 therefore share width, direction and array, and their centres lie on one vertical line 2.41 µm apart, but they do not share a centroid, and the array has no group in the matching test.

Magic extracts a strip of exactly 1.41 µm as sky130_fd_pr__res_high_po_1p41, the kit's model of that fixed width, and LVS matches it to the schematic's res_high_po of W = 1.41 µm. The two models differ (a plain ngspice run of both at 0.25 V, tt, with ngbehavior=hsa):

| Model | R1 at −20, 27, 85 °C | RQ at −20, 27, 85 °C | RQ/R1 at 27 °C |
|---|---|---|---|
| res_high_po, W = 1.41 µm (schematic) | 1.982, 2.009, 2.071 kΩ | 6.737, 6.867, 7.092 kΩ | 3.419 |
| res_high_po_1p41 (extraction) | 2.002, 2.038, 2.095 kΩ | 6.855, 6.999, 7.226 kΩ | 3.435 |

The extracted cell therefore runs its VBP loop about 1.4 % and its QA and QS loop about 1.9 % lower in current, with the same temperature slope to 0.1 %. RG is 4 µm wide and extracts as the plain res_high_po.

## Figures on the extraction

The channel configuration does not list the cell yet. The figures below come from a local copy of signoff/cfd.toml with one more [[cell]] entry for cfd_bias (its GDS and build/extracted/cfd_bias.merged.spice), against the same commands on the configuration as committed, at commit 98f5f62.

Start-up, the 100 ns ramp (the 10 µs ramp settles within the ramp, 0.00 µs, at every corner on both netlists):

| Row | tt, schematic | tt, extraction | ss_cold, schematic | ss_cold, extraction | ff_hot, schematic | ff_hot, extraction |
|---|---|---|---|---|---|---|
| startup (VBP loop) | 0.41 µs | 0.62 µs | 0.46 µs | 0.67 µs | 0.26 µs | 0.56 µs |
| startup_tail (VBQ loop) | 0.53 µs | 0.56 µs | 0.68 µs | 0.73 µs | 0.43 µs | 0.43 µs |
| startup_gain (VBG loop) | 0.36 µs | 0.40 µs | 0.51 µs | 0.56 µs | 0.27 µs | 0.29 µs |
| VBP unit current | 10.05 µA | 10.00 µA | 8.64 µA | 8.59 µA | 11.66 µA | 11.60 µA |

The VBP loop settles 0.2 to 0.3 µs later on the extraction. Every figure stays within the row's 2 µs. The supply bench at tt reads 4.076 mA on the extraction against 4.102 mA on the schematic (limit 4.4 mA).

Channel bench, nominal chip:

| Figure | tt, schematic | tt, extraction | ss_cold, schematic | ss_cold, extraction | ff_hot, schematic | ff_hot, extraction |
|---|---|---|---|---|---|---|
| pulse_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| walk_ps | 28.5 | 29.5 | 84.8 | 84.9 | 33.9 | 43.1 |
| crossing_ns | 3.972 | 3.857 | 4.588 | 4.548 | 3.308 | 3.215 |
| arm_lead_ns | 5.877 | 5.859 | 9.564 | 9.543 | 2.851 | 2.851 |
| armd_hold_ns | 9.389 | 9.405 | 6.894 | 6.916 | 11.881 | 11.930 |
| delta_ns | 9.678 | 9.676 | 12.834 | 12.831 | 7.447 | 7.445 |
| lobe_ns | 4.250 | 4.248 | 4.832 | 4.829 | 3.619 | 3.613 |

The channel run at three corners took 130.4 s of user CPU time with the extracted bias and 138.1 s with its schematic.

## Design failures

### Via1 at the ends of the VSS track

In the first cut the VSS track of bank N stopped at the centre line of the substrate ring, where its via1 lands, and both DRC decks reported the via1 without its metal2 enclosure (m2.5 in KLayout, met2.5 in Magic). The track now runs to the outer edges of the ring.

## Runs

- `signoff run signoff/cfd_bias.toml -j 2` on 98f5f62, SIGNOFF PASS in 41.2 s of user CPU time.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2`, `startup --corner tt,ss_cold,ff_hot -j 2` and `supply --corner tt -j 2` on 98f5f62, with and without the local [[cell]] entry.
- The resistor models were compared in a scratch ngspice deck outside the tree, with `set ngbehavior=hsa` as signoff sets it.
- The centroids were read from build/layout/cfd_bias.gds with KLayout's Python module, from the gate areas of the instances that each pattern of tests/cases/matching/cfd_bias.toml names.
- tests/faults/no_startup.patch, applied to a copy of the clone with the local [[cell]] entry, then `make netlists layout` and `signoff sim signoff/cfd.toml startup --corner tt -j 2`, fails the startup row at both ramps (the VBP unit ends at 0.2 µA, and no settle_us is printed).
