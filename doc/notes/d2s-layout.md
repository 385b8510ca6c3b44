# Differential-to-single-ended stage layouts

cfd_d2s and cfd_arm_d2s share one topology, so both are drawn by the proc d2s_stage in layout/stage_procs.tcl, and each script (layout/cfd_d2s.tcl, layout/cfd_arm_d2s.tcl) gives its own sizes. The output inverter (XM7, XM8) runs on its own pins VDDO and VSSO, which the channel ties to VDDD and VSSD (d2s split note).

| Cell | Size | Area (signoff) | Pair cells | Mirror cells | Verdict |
|---|---|---|---|---|---|
| cfd_d2s | 59.36 × 45.59 µm | 2 721 µm² | one finger of 10/0.35 µm | one finger of 3/0.15 µm | SIGNOFF PASS, channel bench |
| cfd_arm_d2s | 59.36 × 47.89 µm | 2 858 µm² | two fingers of 10/0.35 µm | two fingers of 6/0.5 µm | SIGNOFF PASS, arming bench |

Each passes DRC, LVS (8 ports), extraction and the LEF check in `signoff run signoff/CELL.toml -j 2`.

![cfd_d2s](../layout/cfd_d2s.png)

![cfd_arm_d2s](../layout/cfd_arm_d2s.png)

## Floor plan

From the top down:

- One n-well on VDD with its tap ring: the 13 units of XM0, the MOS capacitor XMC1 (10/10 µm) and the 4 units of XM5, in one row with their gates below. Every VDD strip runs straight up to the ring. One VBPL bar joins the gates of XM0, XMC1 and XM5. TAIL runs on metal2 over XM0 and Z over XM5.
- A channel of two metal2 lines: Z from XM5 down to XM6, XM7 and XM8, and VBPL on to the top of XR1.
- At the left, the pair XM1 XM2 in its own n-well on TAIL, gates below on INP and INN, which leave at the left edge. Two metal3 lines bring TAIL down from XM0.
- Right of the pair, the output pfet XM7 in an n-well of its own with a tap ring on VDDO. Its gate takes Z from below and its drain meets the OUT line that drops to XM8.
- At the bottom left, the mirror XM3 XM4 with XM6 and XM8 beside it, gates above, every VSS strip straight down to the substrate ring. XM8's source stops short of the ring on the VSSO pin. X and Y rise to the pair on metal3 at either side of the mirror.
- XR1 (1 × 30 µm) standing at the right edge, VBPL at its top head and VBP at its bottom head, where the VBP pin leaves on metal2.

A substrate ring on VSS surrounds the cell, so XM8's body stays on VSS. OUT is a metal3 pin beside XM8, VSSO a metal2 pin below it, VDD and VDDO are on metal1 on their wells' rings, and VSS is on metal1 on the substrate ring.

## Matching

| Part | Drawn as | Why |
|---|---|---|
| XM1, XM2 | cells M1A M2A M2B M1B with a dummy on TAIL at either end; in cfd_d2s the second M1 and M2 cells have their drain on the outer strip | common centroid along the row, and each device has a drain on either side of its gates |
| XM3, XM4 | cells M3A M4A M4B M3B with a dummy on VSS at either end, laid out as the pair | the mirror's offset reaches the input divided only by the chain's gain |
| XM0, XM5 | separate cells of the schematic's unit in one row | LVS merges the parallel units |
| XMC1, XM6, XM7, XM8, XR1 | single cells | no partner to match |

Metal1 covers only the middle 40 % of the pair's strips, where the X, Y and TAIL lines land. The dummies stay in the extraction with every terminal on one net and carry no current.

## Centroid tolerances

Both groups of each cell are held to 0.05 µm in tests/cases/matching/cfd_d2s.toml and cfd_arm_d2s.toml. The drawn centroids coincide (0.000 µm on KLayout's reading of the GDS). The smallest finger pitch is that of the cfd_d2s mirror, 0.44 µm, so moving one device by one pitch puts it 0.22 µm from its group's centroid. The gate areas are 7.0 and 0.9 µm² a device in cfd_d2s and 14.0 and 12.0 µm² in cfd_arm_d2s, the schematic's sizes.

## Output capacitance

ARM is driven by XM7 and XM8 of cfd_arm_d2s, and the arming lead at the high edge at ff_hot has little margin, so OUT and Z are kept short and apart. With XM7 beside XM8, OUT no longer runs through the channel. The merged extraction of fd93881 gives this wiring capacitance, summed over every capacitor on the net, against the layout of 0048837 with XM7 in the VDD well:

| Net | cfd_d2s, 0048837 | cfd_d2s, fd93881 | cfd_arm_d2s, 0048837 | cfd_arm_d2s, fd93881 |
|---|---|---|---|---|
| OUT | 7.8 fF | 2.7 fF | 8.0 fF | 3.5 fF |
| Z | 13.9 fF | 14.6 fF | 14.2 fF | 14.8 fF |
| OUT to Z | 1.2 fF | 0.6 fF | 1.2 fF | 0.7 fF |

X and Y carry 11.8 and 8.4 fF in cfd_d2s and 19.1 and 14.3 fF in cfd_arm_d2s, the same in both layouts.

## In the whole channel

The figures of this section and of Runs below are those of the first layout, with XM7 in the VDD well (bc38b3d). Those of the present one are in the d2s split note.

Each cell was added to signoff/cfd.toml alone, by a local edit that adds its [[cell]] block and nothing else:

```
[[cell]]
name = "cfd_arm_d2s"
layout = "build/layout/cfd_arm_d2s.gds"
parasitics = "c"
extracted = "build/extracted/cfd_arm_d2s.merged.spice"
```

Channel bench, nominal chip, schematic and drawn:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cfd_d2s: pulse errors | 0, 0 | 0, 0 | 0, 0 |
| cfd_d2s: walk, ps | 28.5, 43.6 | 84.8, 84.5 | 33.9, 36.4 |
| cfd_d2s: crossing, ns | 3.97, 3.86 | 4.59, 4.44 | 3.31, 3.39 |
| cfd_d2s: arming lead, ns | 5.88, 6.03 | 9.56, 9.75 | 2.85, 3.01 |
| cfd_d2s: ARM_D hold, ns | 9.39, 9.23 | 6.89, 6.71 | 11.88, 11.72 |
| cfd_d2s: delta, ns | 9.68, 9.68 | 12.83, 12.84 | 7.45, 7.45 |
| cfd_d2s: lobe, ns | 4.25, 3.98 | 4.83, 4.48 | 3.62, 3.49 |
| cfd_arm_d2s: pulse errors | 0, 0 | 0, 0 | 0, 0 |
| cfd_arm_d2s: walk, ps | 28.5, 30.7 | 84.8, 82.4 | 33.9, 31.3 |
| cfd_arm_d2s: crossing, ns | 3.97, 3.98 | 4.59, 4.59 | 3.31, 3.30 |
| cfd_arm_d2s: arming lead, ns | 5.88, 5.57 | 9.56, 9.26 | 2.85, 2.55 |
| cfd_arm_d2s: ARM_D hold, ns | 9.39, 9.82 | 6.89, 7.47 | 11.88, 12.20 |
| cfd_arm_d2s: delta, ns | 9.68, 9.68 | 12.83, 12.83 | 7.45, 7.45 |
| cfd_arm_d2s: lobe, ns | 4.25, 4.25 | 4.83, 4.83 | 3.62, 3.62 |

The arming bench on 20 seeds with cfd_arm_d2s drawn, against the schematic (threshold in pulse terms):

| Corner | Schematic | Drawn |
|---|---|---|
| tt | 1.76 to 2.84 mV, σ 0.305 mV | 1.78 to 3.02 mV, σ 0.336 mV |
| ss_cold | 1.69 to 2.81 mV, σ 0.315 mV | 1.73 to 3.01 mV, σ 0.344 mV |
| ff_hot | 1.65 to 2.92 mV, σ 0.344 mV | 1.62 to 3.13 mV, σ 0.388 mV |

The extraction draws mismatch device by device in its own netlist order, so its seeds are other chips, and a sigma from 20 seeds carries about 16 % of its own. The sigma at ff_hot sits 0.012 mV under the channel's 0.4 mV row.

The drawn cfd_arm_d2s takes 0.30 ns off the arming lead of the nominal chip at every corner. The +3σ edge at ff_hot held 0.32 ns against its 0.3 ns on the schematic (README, the project's rows), so that edge needs the arm_edge bench with this cell before the cell joins the channel. The nominal walk at tt moves by up to 20 ps with any change of the circuit, as it did with the arming cells, which do not touch the zero-crossing path, so only the walk at ss_cold and ff_hot reads the cell.

## Design failures

### Via enclosure at line ends

The first cfd_d2s script ended the Y line at the first Y strip and the X line at the last X strip, so the via1 of that strip stood past the metal2 (KLayout m2.5 and Magic met2.5, four places). Every line now runs 0.3 µm past its last strip.

### XM8's gate open in cfd_arm_d2s

The Z line down to XM6 started at the middle of XM6's drain. In cfd_d2s that is above XM8's gate contact, but XM6 of cfd_arm_d2s is 6 µm wide, so the line started above the contact and LVS found Z in two pieces. It now starts at the lower of the two.

### Output capacitance of the first cut

In the first cut Z and OUT ran side by side in the channel (2.9 fF between them) and every pair strip carried metal1 over its full length. The drawn cfd_arm_d2s took 0.35 ns off the arming lead at every corner (2.85 to 2.50 ns at ff_hot). Z and OUT now run 3.4 µm apart with VBPL between them, OUT leaves XM7 at the bottom of its drain, and metal1 covers only the middle of the pair's strips, which gave back 0.05 ns. A dummy's gate ties to its strip on li as well, since metal1 no longer reaches the strip's end; without it LVS found both dummy gates open.

## Runs

The layout is that of commit bc38b3d.

- `signoff run signoff/cfd_d2s.toml -j 2`: SIGNOFF PASS, 43.8 s of user CPU time. With every other leaf from its schematic, the channel bench at tt gives no pulse error, a walk of 56.7 ps, a crossing at 3.74 ns and an arming lead of 6.14 ns.
- `signoff run signoff/cfd_arm_d2s.toml -j 2`: SIGNOFF PASS, 61.3 s. The 20 seeds at tt give thresholds from 1.81 to 2.96 mV.
- `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2 --out build/sim2-CELL-channel` with the edit above, and for cfd_arm_d2s `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 20 -j 2`. One channel run of the three corners took 134.9 s of user CPU time with cfd_d2s and 141.3 s with cfd_arm_d2s, and the arming run 210.5 s.
- The schematic columns come from the same commands on signoff/cfd.toml as committed (247d8bb), 136.0 s for the channel run with `-j 1` and 202.8 s for the arming run.
