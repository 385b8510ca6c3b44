# Output latch layout

cfd_latch is drawn by layout/cfd_latch.tcl from xschem/cfd_latch.sch as static CMOS in two rows, the 25 nfets in one row on the substrate and the 28 pfets in one n-well row above them, on the shared procs of the fixed delay (fixed delay layout note, section Shared drawing procs). The cell measures 73.32 × 47.86 µm (3509 µm² by signoff's count). `signoff run signoff/cfd_latch.toml -j 2` on the layout of commit 65fe933 passes DRC (KLayout deck and Magic's full rules), LVS (57 devices, 7 ports), extraction and the LEF check, and meets function_latch with no pulse error at tt. It ends SIGNOFF PASS in 48.0 s of user CPU time.

![cfd_latch](../layout/cfd_latch.png)

## Floor plan

From the bottom up:

- CH (cap_mim_m3_1, 11 × 11 µm) under RH's H2 head, with its bottom plate's contact strip along its lower edge and a metal4 strap from there to the VSS rail at its right.
- RD (res_high_po, 1 × 0.52 µm) and CD (2 × 2 µm) on a second line, under the ARM_D inverters, clear of CH. RD's heads lie on the columns of MND1's drain and MND2's gate.
- RH (1 × 45 µm) along x under the hold and the reset gate. Each head rises on a metal3 column through the nfet row to its track, and the right heads of RH and RD also on metal4 into their MIM's top plate.
- The VSS rail on a p-tap strip.
- The nfet row, left to right: the arming hold (MNH1 to MNH5), the reset gate MNR0 and MNR1 with MNR, the ARM_D inverters (MND1 to MND4), MNT, the set stack MNS0 to MNS4, the NAND latch (MNQ0, MNQ1, MNB0, MNB1) and the output stage (MNO1, MNO2 as two fingers of 3 µm).
- The track channel, fifteen levels of metal2 tracks.
- The pfet row in the same order: MPH1, MPH2, MBH as two fingers of 5 µm, MPH3 to MPH5, MPR0, MPR1, MPR, MPD1 to MPD4, MPT, MPS0 to MPS4, MPQ0, MPQ1, MPB0, MPB1, MPO1 and MPO2 as three fingers of 4 µm.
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

The channel bench of the cell's own configuration at tt, with every other leaf from its schematic (`signoff run signoff/cfd_latch.toml -j 2`, layout of 65fe933): no pulse error, walk 37.5 ps, arming lead 5.23 ns, ARM_D still high 10.33 ns after ZCD.

The channel bench of signoff/cfd.toml at each corner, nominal chip, with a local [[cell]] entry for cfd_latch in that configuration and without it (`signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot --out build/sim-cfd_latch-channel`, and `--out build/sim-schematic-channel` without the entry; the other drawn cells of main are extracted in both, layout of 65fe933):

| Channel, nominal chip | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors, schematic and extraction | 0 and 0 | 0 and 0 | 0 and 0 |
| walk (ps), schematic and extraction | 26.4 and 29.1 | 84.6 and 81.2 | 33.9 and 31.3 |
| crossing (ns), schematic and extraction | 3.97 and 3.94 | 4.59 and 4.59 | 3.31 and 3.26 |
| arming lead (ns), schematic and extraction | 5.88 and 5.14 | 9.56 and 8.54 | 2.85 and 2.26 |
| ARM_D past ZCD (ns), schematic and extraction | 9.39 and 10.50 | 6.89 and 8.68 | 11.88 and 12.73 |
| Δ (ns), schematic and extraction | 9.68 and 9.69 | 12.83 and 12.85 | 7.45 and 7.46 |
| lobe (ns), schematic and extraction | 4.25 and 4.25 | 4.83 and 4.84 | 3.62 and 3.62 |

The wiring inside the latch delays ARM_D. The extraction puts 24 fF of wiring on ARMS, 13 fF on HB, and 7 to 11 fF on each of AD1 to AD4 and ARMD, which W = 0.5 µm and 1 µm inverters drive. On the arm_edge bench with the threshold three sigma high (`signoff sim signoff/cfd.toml arm_edge --corner CORNER --at edge=1 -j 1`, local [[cell]] entries in signoff/cfd.toml, layout of 65fe933):

| Drawn cells | Lead, ff_hot | ARM_D past ZCD, ss_cold |
|---|---|---|
| none (README) | 0.32 ns | 4.03 ns |
| cfd_latch | −0.26 ns | 5.85 ns |
| cfd_latch and cfd_delay | 0.63 ns | 3.85 ns |

With the latch drawn and the delay from its schematic, arm_edge_lead and arm_edge_armd fail at ff_hot on the high edge, because ZCD comes before ARM_D there. The drawn delay is about 0.9 ns longer at ff_hot (fixed delay layout note), which more than makes up for it. The two cells must therefore be simulated from their layouts together.

tests/faults/arm_hold_short.patch, which enters RH as L = 0.5 µm in the schematic and the layout script alike, brings ARM_D past ZCD at ss_cold on the high edge to 0.93 ns with the latch drawn (the same command in a scratch copy with the patch), under the row's 1 ns. The fault is caught with 0.07 ns to spare.

## Design failures

### RD at L = 0.5 µm

With RD at the schematic's L = 0.5 µm, Magic's full DRC failed P+ poly.1a (xhrpoly width under 0.35 µm) on a 0.01 µm sliver at the end of RD's body. The kit's res_high_po cell gives the same error on its own at L = 0.5 µm, whether it is turned or not, with or without a guard ring, once its GDS is read back into Magic. At L = 0.52 µm and 0.6 µm it passes. RD is now L = 0.52 µm in the schematic and in the layout. ARM_D lags ARM by about 0.3 ns (the schematic's note), and RD, about 0.2 kΩ, into CD, about 10 fF, is a few picoseconds of that, so the longer RD moves ARM_D by well under a picosecond.

### pfets pushed past the nfet row

In the first cut no column of one row could come within 0.95 µm of a column of the other row. The nfet row leaves no gap of 1.9 µm between its columns, so every pfet after MPH2 was pushed past the end of the nfet row, and the cell was 9667 µm². Columns of the two rows may now share an x, provided that the lower row's net takes the lower track, and a pfet is moved on only where the tracks would have no order. Neighbours in a row also share a landing. That brought the cell to 3521 µm² with the same netlist, and the reordered cell of 65fe933 to 3509 µm².

### H2 shorted to ARMS

After the reset gate moved beside the hold, LVS found H2 and ARMS joined and one pfet short. res_along_x and rc_under halved RH's integer length in integer arithmetic, so RH's right head and its column lay 0.5 µm left of the x that had been reserved for the H2 column, and an ARMS column from the pfet row was placed over it. The same arithmetic had also put both resistors' bodies 0.5 µm off their head contacts, which still overlapped the heads' metal1. Both halves are now taken in floating point.

### Track pads under the metal3 spacing

With columns of the two rows allowed to share an x, Magic's and KLayout's decks found metal3 spacing errors where a column of the lower row and one of the upper row of the same net met their track 0.6 to 0.95 µm apart: their pads left a gap of less than 0.3 µm. Two columns of one net across the rows must now line up or keep 0.95 µm, as within a row.
