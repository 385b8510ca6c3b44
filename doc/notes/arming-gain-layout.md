# Arming gain stage layout

cfd_arm_gain is drawn by layout/cfd_arm_gain.tcl from xschem/cfd_arm_gain.sch, which needed no change. One cell serves both positions of the arming chain. It measures 77.92 × 64.36 µm (5 015 µm² by signoff's count) and passes DRC, LVS (7 ports), extraction and the LEF check in `signoff run signoff/cfd_arm_gain.toml -j 2`, which ends SIGNOFF PASS with the arming threshold of every one of 20 seeds at tt from 1.83 to 2.99 mV.

![cfd_arm_gain](../layout/cfd_arm_gain.png)

## Floor plan

From the top down:

- The tail XMT, 25 cells of one 4/1 µm finger in its own VDD well and ring, VDD and TAIL on metal2 across the row and one VBP bar above it. VBP leaves on metal2 to the top edge, and four metal3 lines bring TAIL down to the pair.
- The pair XMA XMB in one row of 26 cells of two 25/0.5 µm fingers, in its own n-well tied to TAIL by its tap ring. Metal1 covers only the middle 20 % of each drain strip, where OUTN and OUTP land. OUTN leaves at the right edge and OUTP at the left edge, and TAIL runs across the upper part of the row onto the ring.
- The INP and INN gate lines under the pair, INP out to the left edge and INN to the right edge.
- The neutralization capacitors CNP (left) and CNN (right), each with its bottom-plate contact on the outside. OUTP and OUTN come down on metal3 to above the capacitors, which metal3 must clear by 1.34 µm (capm.11), and on metal4 past the bottom-plate contacts. INP and INN drop onto the top plates on metal4.
- The loads RP (left) and RN (right) lying along x, OUT at the outer heads, VSS at the inner heads, which join the substrate ring on metal1.

A substrate ring on VSS surrounds the cell. VDD is on the tail ring and VSS on the substrate ring, both on metal1.

## Matching

| Part | Drawn as | Why |
|---|---|---|
| XMA, XMB | six groups MA MB MB MA of two-finger cells (ma_1 to ma_12, mb_1 to mb_12), a dummy cell on TAIL at either end | common centroid along the row, and every active cell has a neighbour on both sides |
| RP, RN | the same PCell lying along x, mirror images about the cell's axis | equal heads and wiring on both sides |
| CNP, CNN | the same PCell, CNP flipped, mirror images about the axis | equal plate wiring, so the neutralization stays balanced |
| XMT | 25 separate cells of the schematic's unit | LVS merges the parallel units |

## Centroid tolerances

The three groups are held to 0.05 µm in tests/cases/matching/cfd_arm_gain.toml. The drawn centroids of XMA and XMB coincide (0.000 µm on KLayout's reading of the GDS), and RP and RN and CNP and CNN sit at ±18.08 µm and ±27.01 µm. The pair's finger pitch is 0.79 µm, so moving one device by one pitch puts it 0.40 µm from the group's centroid.

## In the whole channel

The cell was added to signoff/cfd.toml alone, by a local edit that adds this block and nothing else:

```
[[cell]]
name = "cfd_arm_gain"
layout = "build/layout/cfd_arm_gain.gds"
parasitics = "c"
extracted = "build/extracted/cfd_arm_gain.merged.spice"
```

Channel bench, nominal chip, schematic and drawn:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors | 0, 0 | 0, 0 | 0, 0 |
| walk, ps | 28.5, 27.5 | 84.8, 84.0 | 33.9, 30.8 |
| crossing, ns | 3.97, 3.93 | 4.59, 4.57 | 3.31, 3.23 |
| arming lead, ns | 5.88, 5.15 | 9.56, 8.74 | 2.85, 2.24 |
| ARM_D hold, ns | 9.39, 10.15 | 6.89, 7.85 | 11.88, 12.46 |
| delta, ns | 9.68, 9.68 | 12.83, 12.83 | 7.45, 7.45 |
| lobe, ns | 4.25, 4.25 | 4.83, 4.83 | 3.62, 3.62 |

The arming bench on 20 seeds, threshold in pulse terms:

| Corner | Schematic | Drawn |
|---|---|---|
| tt | 1.76 to 2.84 mV, σ 0.305 mV | 1.78 to 2.80 mV, σ 0.269 mV |
| ss_cold | 1.69 to 2.81 mV, σ 0.315 mV | 1.74 to 2.72 mV, σ 0.273 mV |
| ff_hot | 1.65 to 2.92 mV, σ 0.344 mV | 1.68 to 3.15 mV, σ 0.330 mV |

The extraction's seeds are other chips than the schematic's, so only the spreads compare. The threshold holds, but the two drawn stages take 0.61 ns off the arming lead of the nominal chip at ff_hot and 0.7 to 0.8 ns at tt and ss_cold. The +3σ edge at ff_hot held 0.32 ns against its 0.3 ns on the schematic (README, the project's rows), so with this cell that edge would fall below its limit unless the chain is made faster. That is a design change and was not made here.

## Design failures

### Output capacitance of the first cut

In the first cut every drain strip carried metal1 over its full 25 µm and OUTN and OUTP ran on 1 µm lines across the lower part of the row. The extraction gave 109 fF of wiring on each output (70 fF of it to TAIL, whose well lies under the whole row, and 23 fF to the opposite input), and the channel's arming lead at ff_hot fell from 2.85 to 2.05 ns. Metal1 now covers only the middle 20 % of each drain strip, with 0.8 µm OUTN and OUTP lines there and the dummies' middle strips tied to TAIL between them. That left 77 fF (44 fF to TAIL, 17 fF to the opposite input) and a lead of 2.24 ns. The rest is the coupling of the 24 li contact strips of each device to the gates beside them and to the well, which the pair's size fixes.

## Runs

The layout is that of commit bc38b3d.

- `signoff run signoff/cfd_arm_gain.toml -j 2`: SIGNOFF PASS, 67.2 s of user CPU time.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2 --out build/sim2-cfd_arm_gain-channel` and `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 20 -j 2` with the edit above: 138.6 s and 198.0 s of user CPU time.
- The schematic columns come from the same commands on signoff/cfd.toml as committed (247d8bb): 136.0 s with `-j 1` and 202.8 s.
- The first cut's figures come from the layout of commit 767161f with the same commands.
