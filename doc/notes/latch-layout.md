# Output latch layout

cfd_latch is drawn by layout/cfd_latch.tcl from xschem/cfd_latch.sch as static CMOS in two rows, the 25 nfets in one row on the substrate and the 28 pfets in one n-well row above them, on the shared procs of the fixed delay (fixed delay layout note, section Shared drawing procs). The cell measures 71.94 × 48.86 µm (3521 µm² by signoff's count). `signoff run signoff/cfd_latch.toml -j 2` on the layout of commit 514d2f0 passes DRC (KLayout deck and Magic's full rules), LVS (57 devices, 7 ports), extraction and the LEF check, and meets function_latch with no pulse error at tt. It ends SIGNOFF PASS in 47.4 s of user CPU time.

![cfd_latch](../layout/cfd_latch.png)

## Floor plan

From the bottom up:

- CH (cap_mim_m3_1, 11 × 11 µm) under RH's H2 head and CD (2 × 2 µm) under RD's AD2 head. Each bottom plate's contact strip runs along its lower edge and reaches the VSS rail on metal4 at its right.
- RH (res_high_po, 1 × 45 µm) and RD (1 × 0.52 µm) along x. Each head rises on a metal3 column through the nfet row to its track, and the right heads also on metal4 into their MIM's top plate.
- The VSS rail on a p-tap strip.
- The nfet row, left to right: the arming hold (MNH1 to MNH5), the ARM_D inverters (MND1 to MND4), MNT, the set stack MNS0 to MNS4, the reset stack MNR0 and MNR1, MNR, the NAND latch (MNQ0, MNQ1, MNB0, MNB1) and the output stage (MNO1, MNO2 as two fingers of 3 µm).
- The track channel, sixteen levels of metal2 tracks.
- The pfet row in the same order: MPH1, MPH2, MBH as two fingers of 5 µm, MPH3 to MPH5, MPD1 to MPD4, MPT, MPS0 to MPS4, MPR0, MPR1, MPR, MPQ0, MPQ1, MPB0, MPB1, MPO1 and MPO2 as three fingers of 4 µm.
- The VDD rail on an n-tap strip.

The series devices of each stack share a landing, and so do pairs of parallel pfets. The pins are on metal2 at the ends of their tracks (ARM, ZC, ZCD and TEST on the left, OUT on the right), and on metal1 for VDD and VSS on the rails.

## Matching

No device of cfd_latch is matched.

| Part | Drawn as | Why |
|---|---|---|
| MBH, MPO2, MNO2 | two fingers of 5 µm, three of 4 µm and two of 3 µm | keeps each row at most 5 µm high; LVS merges the fingers |
| RH, RD | one piece each, along x under the VSS rail | series pieces would add a head each |
| CH, CD | one MIM each, under the right head of its resistor | the schematic's sizes, with the top plate on the head's own metal4 |

## Figures on the extraction

The channel bench of the cell's own configuration at tt, with every other leaf from its schematic (`signoff run signoff/cfd_latch.toml -j 2`, layout of 514d2f0): no pulse error, walk 38.9 ps, arming lead 5.11 ns, ARM_D still high 10.34 ns after ZCD.

The arm_edge bench at ss_cold with the threshold three sigma high (`signoff sim signoff/cfd.toml arm_edge --corner ss_cold --at edge=1 -j 1`, with a local [[cell]] entry for cfd_latch in signoff/cfd.toml) holds ARM_D 5.86 ns past ZCD, against 4.03 ns for the latch from its schematic in the README. tests/faults/arm_hold_short.patch, which enters RH as L = 0.5 µm in the schematic and the layout script alike, brings that to 0.96 ns in the same run, under the row's 1 ns. The fault is caught with 0.04 ns to spare.

## Design failures

### RD at L = 0.5 µm

With RD at the schematic's L = 0.5 µm, Magic's full DRC failed P+ poly.1a (xhrpoly width under 0.35 µm) on a 0.01 µm sliver at the end of RD's body. The kit's res_high_po cell gives the same error on its own at L = 0.5 µm, whether it is turned or not, with or without a guard ring, once its GDS is read back into Magic. At L = 0.52 µm and 0.6 µm it passes. RD is now L = 0.52 µm in the schematic and in the layout. ARM_D lags ARM by about 0.3 ns (the schematic's note), and RD, a few hundred ohms, into CD, a few fF, is a few picoseconds of that, so the longer RD moves ARM_D by well under a picosecond.

### pfets pushed past the nfet row

In the first cut no column of one row could come within 0.95 µm of a column of the other row. The nfet row leaves no gap of 1.9 µm between its columns, so every pfet after MPH2 was pushed past the end of the nfet row, and the cell was 9667 µm². Columns of the two rows may now share an x, provided that the lower row's net takes the lower track, and a pfet is moved on only where the tracks would have no order. Neighbours in a row also share a landing. That brought the cell to 3521 µm² with the same netlist.
