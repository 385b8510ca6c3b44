# Gain stage layout

cfd_gain is drawn by layout/cfd_gain.tcl from xschem/cfd_gain.sch, which needed no change. One cell serves all five positions of the zero-crossing chain. It measures 62.84 × 57.49 µm (3 628 µm² by signoff's count) and passes DRC, LVS (7 ports), extraction and the LEF check in `signoff run signoff/cfd_gain.toml -j 2`, which ends SIGNOFF PASS with the channel bench's pulse_errors at 0 at tt.

![cfd_gain](../layout/cfd_gain.png)

## Floor plan

From the top down:

- The tail XM0, 25 cells of one 4/1 µm finger in one row, with VDD and TAIL on metal2 lines across it and one VBG gate bar above. VBG leaves on metal2 to the top edge.
- An n-tap strip across the well between the tail and the pair. The pair's fingers are 25 µm long, and Magic's LU.3 holds every point of their diffusion within 15 µm of a tie.
- The input pair in six cells of two fingers (25/0.35 µm), gates below. The drain strips carry no metal1 of the generator's. Each one is joined by a single contact stack to its own metal3 line, OUTN 2.5 µm below the middle of the strips and OUTP 2.5 µm above it. TAIL runs across the upper part of the row on metal2, and three metal3 lines bring it down from the tail row. The dummies' VDD line reaches only the dummies.
- The INP and INN gate lines under the pair, 1 µm apart. INP runs out to the right edge, and INN drops below the well ring beside the pair before it does.
- The OUTN and OUTP lines leave the pair to the left on metal3 and turn down outside the n-well on two trunks 3 µm apart, OUTN nearer the pair.
- The loads R1 (OUTN) and R2 (OUTP) lying along x, R1 above R2, both with OUT at the left head and VSS at the right head, which joins the substrate ring on metal1.

The pair and the tail share one n-well on VDD, since the schematic puts the pair's bulk on VDD, with an n-tap ring around it. A substrate ring on VSS surrounds the cell. The substrate ring is widened on the left to hold the trunks. The pins are on metal2 (INP and INN at the right edge, VBG at the top edge), on metal3 (OUTN and OUTP at the top of their trunks) and on metal1 (VDD on the well ring, VSS on the substrate ring).

## Matching

| Part | Drawn as | Why |
|---|---|---|
| XM1, XM2 | cells M1A M2A M2B M1B, two fingers each, sources outside and the drain in the middle; a dummy cell at either end with every terminal on VDD | common centroid along the row, and every active cell has a neighbour on both sides |
| gates | one stub a cell from the cell's gate bar to its line | equal gate wiring in every cell |
| R1, R2 | the same PCell lying in one orientation, 2 µm apart, mirror images about the line between them | equal heads and equal current direction |
| XM0 | 25 separate cells of the schematic's unit | LVS merges the parallel units |

The dummies stay in the extraction as a device with every terminal on VDD, which carries no current.

## Centroid tolerances

Both groups are held to 0.05 µm in tests/cases/matching/cfd_gain.toml, which puts the loads' mirror axis at y = 7.8 µm, midway between the two load rows. The drawn centroids of XM1 and XM2 coincide (0.000 µm on KLayout's reading of the GDS), and so do the mirror positions of R1 and R2. The pair's finger pitch is 0.64 µm, so moving one device by one pitch puts it 0.32 µm from the group's centroid.

## In the whole channel

The second cut (commit be6a02e) was added to signoff/cfd.toml alone, in all five positions, by a local edit that adds this block and nothing else:

```
[[cell]]
name = "cfd_gain"
layout = "build/layout/cfd_gain.gds"
parasitics = "c"
extracted = "build/extracted/cfd_gain.merged.spice"
```

Channel bench, nominal chip, schematic and drawn:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors | 0, 0 | 0, 0 | 0, 0 |
| walk, ps | 28.5, 45.0 | 84.8, 99.4 | 33.9, 72.2 |
| crossing, ns | 3.97, 3.80 | 4.59, 4.48 | 3.31, 3.37 |
| arming lead, ns | 5.88, 6.25 | 9.56, 9.99 | 2.85, 3.16 |
| ARM_D hold, ns | 9.39, 9.01 | 6.89, 6.47 | 11.88, 11.57 |
| delta, ns | 9.68, 9.68 | 12.83, 12.83 | 7.45, 7.44 |
| lobe, ns | 4.25, 4.38 | 4.83, 4.97 | 3.62, 3.72 |

Every edge of the sweep comes about 0.45 ns later, and the walk of the nominal chip grows by 38 ps at ff_hot and 15 ps at ss_cold. The nominal walk at tt moves by up to 20 ps with any change of the circuit (the arming cells, which do not touch the zero-crossing path, moved it by as much), so only the other two corners read the cell. The worst seed's walk at ff_hot is 276 ps on the schematic against 300 ps, so the seeds rows need a run with this cell before it joins the channel.

The second cut's extraction carries 19.2 and 20.2 fF of wiring on OUTN and OUTP and 10.7 and 12.1 fF on INP and INN, which the stage ahead sees as well. The schematic's channel level adds an estimated 15 fF to each node between the stages.

## Wiring capacitance

An extraction of the pair row without its output lines and trunks (a scratch copy of the script, extracted by Magic with the settings of signoff's extraction) gave 3.9 fF from each drain strip to TAIL and 1.1 fF to its own gate, and the two trunks 1.7 fF between them. Most of a drain strip's coupling to TAIL is its li beside the li and metal1 of the source strips at the 0.64 µm finger pitch, and its own metal1 over 40 % of the strip added about 1 fF of it. The drain strips now carry no metal1 of the generator's and land on their lines through one stack each, and a drain strip gives 2.9 fF to TAIL. The source strips keep metal1 over their whole length, since a shorter strip would put li resistance into the sources.

Wiring capacitance of the merged extraction (build/extracted/cfd_gain.merged.spice), fF:

| Node | Total, second cut | Total, now | TAIL | VDD | VSS | Own input | Other output | Other input |
|---|---|---|---|---|---|---|---|---|
| OUTN | 19.2 | 14.9 | 5.9 (8.8) | 2.8 (3.6) | 2.8 (2.2) | 2.1 (2.3) | 1.2 (2.2) | 0.2 (0.1) |
| OUTP | 20.2 | 16.0 | 5.9 (8.4) | 2.1 (3.2) | 4.8 (4.0) | 2.1 (2.3) | 1.2 (2.2) | 0.1 (0.1) |
| INP | 10.7 | 10.3 | 3.5 (3.3) | 2.6 (2.6) | 0.8 (0.6) | | 2.1 (2.3) | 1.2 (1.8) |
| INN | 12.1 | 11.3 | 3.5 (3.2) | 2.5 (3.5) | 1.9 (1.3) | | 2.1 (2.3) | 1.2 (1.8) |

The second cut's values are in parentheses. For the inputs, "other output" is the output that the input drives and "other input" the opposite input.

What remains is set by the pair's pitch and by the floor plan. The li of the drain strips gives 5.9 fF to TAIL and 2.1 fF to the gates on each output. The output lines run about 25 µm from the pair to trunks outside the well and down to the loads' heads at the left, and that wire gives most of the outputs' VSS and VDD share. OUTP, whose trunk reaches the lower load, carries 1.1 fF more than OUTN.

Channel bench, nominal chip, every leaf drawn, 56eb7a6 and this layout:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors | 0, 0 | 0, 0 | 0, 0 |
| walk, ps | 54.7, 48.6 | 117.7, 111.8 | 69.5, 72.4 |
| first step's delay, ns | 18.703, 18.632 | 23.729, 23.646 | 15.325, 15.266 |
| crossing, ns | 3.848, 3.827 | 4.573, 4.556 | 3.501, 3.469 |
| arming lead, ns | 5.88, 5.81 | 10.12, 10.04 | 2.83, 2.77 |
| ARM_D hold, ns | 9.92, 9.99 | 7.54, 7.62 | 12.21, 12.27 |
| delta, ns | 10.85, 10.85 | 14.83, 14.83 | 8.33, 8.33 |
| lobe, ns | 4.12, 4.10 | 4.62, 4.60 | 3.59, 3.57 |

Every step of the sweep comes 60 to 85 ps earlier, and the walk drops by about 6 ps at tt and ss_cold. At ff_hot it rises by 2.9 ps, which is within the nominal walk's scatter under any change of the circuit. The arming lead falls by 60 to 80 ps, as the zero crossing it is measured against comes earlier.

The trimmed seeds at ff_hot still miss seeds_walk: seed 12 walks 316.2 ps against 300 ps, and the other 19 seeds stay within 265 ps (seed 7). The capacitance taken off moves the worst seed by a few picoseconds at most, so the rest of its walk has to come from the circuit.

## Design failures

### Walk of the first cut

In the first cut every drain strip carried metal1 over its full length, OUTN and OUTP ran side by side on 1 µm lines to the left edge, and INP and INN ran 0.4 µm apart. The extraction gave 24 fF on each output and 2.9 fF between the two inputs, and the channel's nominal walk at ff_hot rose from 33.9 to 76.8 ps. With metal1 on 40 % of the drain strips, OUTN and OUTP apart on 0.3 µm runs out of the pair and the inputs 1 µm apart, the outputs carry 19 to 20 fF and the inputs 1.8 fF between them, and the walk at ff_hot is 72.2 ps. The cuts moved the walk by less than the tt corner's own scatter, so most of the growth comes from what the pair's strips and gates add, and it stays open for the lead.

### Contacts on the dummies' strips

With no metal1 from the generator on the middle strips, the middle strip of each dummy cell floated, so a contact was added under the dummies' VDD line. The first version put one on every dummy strip, and Magic's mcon.2 and KLayout's ct.1_b and ct.2 failed where it overlapped the generator's own contacts on the outer strips. The contact now sits on the middle strip alone.

### LU.3 after the gate lines moved apart

Moving INP 0.6 µm further from INN raised the pair by as much, and Magic's LU.3 found the middle of 18 pair strips 15 µm from both the ring below and the tie strip above. The pair now sits 0.4 µm closer to INP, as far from the ring as in the first cut.

## Runs

The current layout is that of the commit that last changed this note, on branch stage-caps from 56eb7a6.

- `signoff run signoff/cfd_gain.toml -j 2`: SIGNOFF PASS (DRC, LVS, extraction, LEF and the channel bench's pulse_errors at tt), area 3 627.7 µm².
- `python3 layout/matching.py build/layout/cfd_gain.gds tests/cases/matching/cfd_gain.toml`: both groups at 0.0000 µm.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2 --out build/sim-caps-channel` in this layout and in a clean build of 56eb7a6 gives the table of the wiring section, 158 s of user CPU time.
- `signoff sim signoff/cfd.toml trim --corner ff_hot --samples 20 -j 3 --out build/sim-caps-trim`: seeds_walk 316.2 ps at seed 12, 986 s of user CPU time.

The figures below come from the second cut (commit be6a02e).

- `signoff run signoff/cfd_gain.toml -j 2`: SIGNOFF PASS, 52.9 s of user CPU time. With every other leaf from its schematic (build/xschem/CELL.subckt.spice), the channel bench at tt gives no pulse error, a walk of 64.9 ps, a crossing at 3.65 ns and an arming lead of 6.35 ns.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2 --out build/sim3-cfd_gain-channel` with the edit above: 139.8 s of user CPU time.
- The schematic column comes from the same command on signoff/cfd.toml as committed (247d8bb) with `-j 1`: 136.0 s.
- The first cut's figures come from the layout of commit 16afe3f with the same command.
