# Gain stage layout

cfd_gain is drawn by layout/cfd_gain.tcl from xschem/cfd_gain.sch, which needed no change. One cell serves all five positions of the zero-crossing chain. It measures 59.74 × 57.62 µm (3 442 µm² by signoff's count) and passes DRC, LVS (7 ports), extraction and the LEF check in `signoff run signoff/cfd_gain.toml -j 2`, which ends SIGNOFF PASS with the channel bench's pulse_errors at 0 at tt.

![cfd_gain](../layout/cfd_gain.png)

## Floor plan

From the top down:

- The tail XM0, 25 cells of one 4/1 µm finger in one row, with VDD and TAIL on metal2 lines across it and one VBG gate bar above. VBG leaves on metal2 to the top edge.
- An n-tap strip across the well between the tail and the pair. The pair's fingers are 25 µm long, and Magic's LU.3 holds every point of their diffusion within 15 µm of a tie.
- The input pair in six cells of two fingers (25/0.35 µm), gates below. Metal1 covers only the middle 40 % of each drain strip, where OUTN and OUTP land with the dummies' VDD line between them. TAIL runs across the upper part of the row, and three metal3 lines bring it down from the tail row.
- The INP and INN gate lines under the pair, 1 µm apart, out to the right edge.
- The loads R1 (OUTN) and R2 (OUTP) lying along x, R1 above R2, both with OUT at the left head and VSS at the right head, which joins the substrate ring on metal1.

The pair and the tail share one n-well on VDD, since the schematic puts the pair's bulk on VDD, with an n-tap ring around it. A substrate ring on VSS surrounds the cell. The pins are on metal2 (INP and INN at the right edge, OUTN and OUTP at the left edge, VBG at the top edge) and on metal1 (VDD on the well ring, VSS on the substrate ring).

## Matching

| Part | Drawn as | Why |
|---|---|---|
| XM1, XM2 | cells M1A M2A M2B M1B, two fingers each, sources outside and the drain in the middle; a dummy cell at either end with every terminal on VDD | common centroid along the row, and every active cell has a neighbour on both sides |
| gates | one stub a cell from the cell's gate bar to its line | equal gate wiring in every cell |
| R1, R2 | the same PCell lying in one orientation, 2 µm apart, mirror images about the line between them | equal heads and equal current direction |
| XM0 | 25 separate cells of the schematic's unit | LVS merges the parallel units |

The dummies stay in the extraction as a device with every terminal on VDD, which carries no current.

## Centroid tolerances

Both groups are held to 0.05 µm in tests/cases/matching/cfd_gain.toml. The drawn centroids of XM1 and XM2 coincide (0.000 µm on KLayout's reading of the GDS), and so do the mirror positions of R1 and R2. The pair's finger pitch is 0.64 µm, so moving one device by one pitch puts it 0.32 µm from the group's centroid.

## In the whole channel

The cell was added to signoff/cfd.toml alone, in all five positions, by a local edit that adds this block and nothing else:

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

The extraction carries 19.2 and 20.2 fF of wiring on OUTN and OUTP (8.8 fF of it to TAIL, 2.3 fF to the opposite input, 2.2 fF between them) and 10.7 and 12.1 fF on INP and INN, which the stage ahead sees as well. The schematic's channel level adds an estimated 15 fF to each node between the stages.

## Design failures

### Walk of the first cut

In the first cut every drain strip carried metal1 over its full length, OUTN and OUTP ran side by side on 1 µm lines to the left edge, and INP and INN ran 0.4 µm apart. The extraction gave 24 fF on each output and 2.9 fF between the two inputs, and the channel's nominal walk at ff_hot rose from 33.9 to 76.8 ps. With metal1 on 40 % of the drain strips, OUTN and OUTP apart on 0.3 µm runs out of the pair and the inputs 1 µm apart, the outputs carry 19 to 20 fF and the inputs 1.8 fF between them, and the walk at ff_hot is 72.2 ps. The cuts moved the walk by less than the tt corner's own scatter, so most of the growth comes from what the pair's strips and gates add, and it stays open for the lead.

### LU.3 after the gate lines moved apart

Moving INP 0.6 µm further from INN raised the pair by as much, and Magic's LU.3 found the middle of 18 pair strips 15 µm from both the ring below and the tie strip above. The pair now sits 0.4 µm closer to INP, as far from the ring as in the first cut.

## Runs

The layout is that of the commit that adds this note.

- `signoff run signoff/cfd_gain.toml -j 2`: SIGNOFF PASS, 52.9 s of user CPU time. With every other leaf from its schematic (build/xschem/CELL.subckt.spice), the channel bench at tt gives no pulse error, a walk of 64.9 ps, a crossing at 3.65 ns and an arming lead of 6.35 ns.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2 --out build/sim3-cfd_gain-channel` with the edit above: 139.8 s of user CPU time.
- The schematic column comes from the same command on signoff/cfd.toml as committed (247d8bb) with `-j 1`: 136.0 s.
- The first cut's figures come from the layout of commit 16afe3f with the same command.
