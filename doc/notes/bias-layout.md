# Bias layout

cfd_bias is drawn by layout/cfd_bias.tcl from xschem/cfd_bias.sch. The cell measures 669.1 × 111.2 µm (74 595 µm² by signoff's count), against 588.2 × 111.2 µm with the VBQ loop's short units (commit 5d0f243) and 353.98 × 84.40 µm before the bandgap core (flat reference note). `signoff run signoff/cfd_bias.toml -j 2` on commit d778b8e ends SIGNOFF PASS: DRC (KLayout and Magic), LVS, extraction and LEF are clean, and the locked startup_bias row and the configuration's own rows for the other two loops are met at every corner.

The script places every unit with the procs of layout/bias_procs.tcl on those of layout/device_procs.tcl. Each unit drops its gate, source and drain on metal3 to a bank of metal2 tracks, one track a net. The nfet row below has bank N and the pfet row above has bank P, so no column of one row can meet a column of the other. The two banks are joined at the right edge for every net that both carry. QS, GS and VDD sit at the top of bank N, where no nfet column reaches, so the columns of the resistors meet nothing on their way.

## Floor plan

From the bottom up:

- The substrate ring on VSS (VSS pin on its bottom edge, metal1).
- The nfet band, from left to right: three columns of loop resistors (the R2A chain, the R2B chain, and R1 over RQ), the 3 × 3 PNP array, the six start-up nfets (MS1, MS2, MSQ1, MSQ2, MSG1, MSG2), the VBP and VBT sinks about MN1, the bandgap pair, the VBNQ sinks, the VBNG sinks and the two units of MC2 at the edge.
- A p-tap strip across the cell, which ties the nfet row within 12 µm of every diffusion.
- Bank N, 21 tracks at a pitch of 1.2 µm.
- RG (res_high_po 4 × 145 µm) along x, its two columns down to GS and VDD.
- Bank P, 18 tracks. VBP, VBN, VBQ, VBG and VBT are pinned on metal2 at the left ends of their tracks.
- The pfet row, with its pads toward bank P, in ten n-wells, each with its own tie ring: the start-up pull-ups (MS3, MSQ3, MSG3), the diode units (MP1 to MP4, MT1 to MT4, MPQ and MPG, VDD pin on this ring), the QS wells either side of MQ1's own well, the GS wells either side of MG1's own well, the bandgap mirror, and the decaps MC1, MCQ and MCT at the edge.
- The top of the substrate ring.

## Matching

| Part | Drawn as | Why |
|---|---|---|
| MPA, MPB, MPO | one well, MPA1 MPB1 MPO1 MPO2 MPB2 MPA2 with an lvt dummy at each end, each device 40 µm in two fingers of 20 µm | the mirror ratio of the two branches sets the UT ln 8 term, and MPO copies a branch into MN1 |
| MNA, MNB | MNA1 MNB1 MNB2 MNA2, lvt dummies at the ends, two fingers of 20 µm | the pair's offset adds to UT ln 8 across R1 |
| QA, QB1 to QB8 | a 3 × 3 array of the kit's W = L = 3.4 µm cells with QA in the middle, no dummies | one against eight about one centre; a ring of dummies would make the array 33.5 µm tall against the 20.6 µm of the nfet band |
| MN1 to MN5, MNT1 to MNT4 | one row MNT1 MNT2 MN2 MN3 MN1 MN4 MN5 MNT3 MNT4 with a dummy at each end | VBP's and VBT's sinks share MN1's centroid |
| MP1 to MP4, MT1 to MT4 | two groups of four in the diode row, with dummies | diodes whose partners are in other cells |
| MQ1 to MQ5 | MQ2 MQ3, MQ1, MQ4 MQ5 in three wells of one row, each device 120 µm in eight fingers of 15 µm at L = 2 µm, a dummy at each end | the bodies sit on their sources (VDD for MQ1, QS for the rest), so MQ1 needs its own well; symmetric wells keep one centroid |
| MNQ1, MNQ2, MNQ3 | 3, 3 and 4 units of 8/4 µm in the order B A C C A D B C C B A (A MNQ1, B MNQ2, C MNQ3, D a dummy), a dummy at each end | ten units cannot share a centroid on integer slots for groups of 3, 3 and 4, so the middle slot is a dummy |
| MNG1, MNG2, MNG3 | 2, 2 and 2 units in the order A B C C B A, a dummy at each end | common centroid of the gain loop's sinks |
| MG1, MG2A, MG2B | MG2A, MG1, MG2B in three wells, a dummy at each end | as the QA and QS loop |
| R2A, R2B, R1, RQ | three columns of 1.41 µm strips at a pitch of 2.41 µm, each between two dummy strips | see below |
| start-up devices | apart from the mirrors, at the left of each row | they carry no matched current once the loops run |
| MC1, MCQ, MCT, MC2 | 20/20 µm and 10/10 µm units at the right edge of their rows | decaps, the largest devices, out of the matched rows |

Every dummy MOSFET has its gate, source and drain on one net (VSS, VDD, QS or GS), so LVS drops it. The dummy resistors have both ends on VSS and are dropped too.

The centroid of each group in tests/cases/matching/cfd_bias.toml lies within 0.005 µm of every member's (one grid step), so each group takes a tolerance of 0.05 µm. That is well under the smallest unit pitch of any group (4.58 µm for the sink row), so a unit moved by one pitch fails its group. The PNP array has no group there, because layout/matching.py reads gates, resistor bodies and MIM plates only. QA's cell sits exactly in the middle of the eight QB cells by construction.

### Loop resistors

Each chain of R2 is a column of its eight segments, turned at alternate ends on metal1, with its first segment's free end dropped to EA or EB and its last one tied to the bottom dummy, which is on VSS. R1 (76.7 µm) lies over RQ (23.1 µm) in the third column, both centred on one vertical line. The strips of all three columns share width, direction and pitch, so R2 and R1 follow RQ in temperature and process, which is what holds the code step (flat reference note).

Magic extracts a strip of exactly 1.41 µm as sky130_fd_pr__res_high_po_1p41, and LVS matches it to the schematic's res_high_po of W = 1.41 µm. The step bench on the extracted cell reads the same step as on the schematic within 0.03 % at tt and 0.03 % in its drift (flat reference note), because every loop resistor extracts with the same model.

### PNP array

Magic's sky130 device generator places the kit's fixed cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 (6.7 × 6.7 µm). Magic extracts each as sky130_fd_pr__pnp_05v5_W3p40L3p40 with collector and base on VSS, and netgen matches the nine against the schematic's QA and QB1 to QB8. The cells abut, every base is strapped to its collector ring on li, and the QB emitters join on a metal2 ring at the centres of the outer eight, through which QA's emitter leaves on metal3.

## Figures on the extraction

Start-up, `signoff run signoff/cfd_bias.toml -j 2` on 5d0f243 and `signoff sim signoff/cfd.toml startup` on 626d543:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup (VBP, bandgap core), 100 ns ramp | 0.47 µs | 0.51 µs | 0.48 µs |
| startup (VBP), 10 µs ramp | 0 | 0.07 µs | 0 |
| startup_tail (VBQ loop), 100 ns ramp | 0.55 µs | 0.73 µs | 0.42 µs |
| startup_gain (VBG loop), 100 ns ramp | 0.38 µs | 0.56 µs | 0.26 µs |
| VBP unit current | 9.99 µA | 8.75 µA | 11.16 µA |

## Design failures

### Via1 at the ends of the VSS track

In the first cut of the three-loop cell the VSS track of bank N stopped at the centre line of the substrate ring, where its via1 lands, and both DRC decks reported the via1 without its metal2 enclosure (m2.5 in KLayout, met2.5 in Magic). The track now runs to the outer edges of the ring.

### Abutted PNP cells

The kit's PNP cell draws its collector ring of p-tap from 0.13 µm inside its edge, so two abutted cells left 0.26 µm between their rings, and both decks reported difftap.3 (0.27 µm) along every seam of the array. The script now paints p-tap across each seam, which merges the rings. Overlapping the cells by 0.26 µm instead would have put their bases at 1.27 µm, exactly at the n-well spacing.

### Bank P without VSS

MS3, the bandgap core's pull-up, has its gate on VSS, and the first run of the script stopped with "no track for VSS in bank P". VSS is now the lowest track of bank P and is joined to bank N at the right edge.

## Runs

- `signoff run signoff/cfd_bias.toml -j 2` on 5d0f243, SIGNOFF PASS in 29.0 s of user CPU time (20.2 s for the first failing run, which had DRC and LVS errors).
- `make build/extracted/cfd_bias.merged.spice` on 5d0f243.
- `python3 layout/matching.py build/layout/cfd_bias.gds tests/cases/matching/cfd_bias.toml` and `python3 -m pytest -q tests/test_matching.py tests/test_symbols.py` on 5d0f243 (26 passed, one listed miss of another cell).
- tests/faults/no_startup.patch, applied to a copy of the clone at 626d543, then `make build/xschem/cfd_bias.spice build/layout/cfd_bias.gds build/extracted/cfd_bias.merged.spice` and `signoff sim signoff/cfd.toml startup --corner tt --at tramp=100n` and `--at tramp=10u`: the VBP unit ends at 0.23 pA at both ramps and no settle_us is printed, while the forced copy reaches 9.99 µA from its kick.
