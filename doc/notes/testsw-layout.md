# Test switch layout

cfd_testsw is drawn by layout/cfd_testsw.tcl from xschem/cfd_testsw.sch, which needed no change, on the shared procs of the fixed delay (fixed delay layout note, section Shared drawing procs). The cell measures 13.36 × 14.8 µm (199 µm² by signoff's count). `signoff run signoff/cfd_testsw.toml -j 2` on the layout of commit 514d2f0 passes DRC (KLayout deck and Magic's full rules), LVS (6 devices, 6 ports), extraction and the LEF check, and meets function_testsw with no pulse error at tt after the channel's search through the drawn switches, which finds code 32. It ends SIGNOFF PASS in 42.7 s of user CPU time.

![cfd_testsw](../layout/cfd_testsw.png)

## Floor plan

The cell is symmetric about a vertical axis at x = 0. From left to right:

- The FRAC switches, XM3 (nfet) below and XM4 (pfet) above, with FRAC on their outer landings and VBL on their inner ones.
- The TEST inverter, XM2 below and XM1 above, with its TESTB landing on the axis.
- The DEL switches, XM5 and XM6, the mirror image of the FRAC switches.

The VSS rail runs along the bottom and the VDD rail along the top, each on its tap strip across the whole cell, with the pfets in one n-well under the VDD rail. Three levels of metal2 tracks lie between the rows. TEST spans the nfet switch gates, TESTB the pfet switch gates, and VBL the four inner landings, each from one switch to its mirror image, so that both inputs see the same wiring and the same charge when TEST falls. TESTB leaves the inverter on the axis and reaches both pfet gates over equal lengths. The pins are on metal2 (FRAC and DEL at the outer landings, VBL and TEST at the left ends of their tracks) and on metal1 for VDD and VSS on the rails.

## Matching

| Part | Drawn as | Why |
|---|---|---|
| XM3, XM5 | one finger each of 2/0.5 µm, each the other's mirror image about the axis | equal charge injection onto FRAC and DEL when TEST falls |
| XM4, XM6 | the same, in the pfet row | the same, for TESTB rising |
| XM1, XM2 | one finger each, TESTB landing on the axis | TESTB reaches both halves alike |

tests/cases/matching/cfd_testsw.toml lists both pairs as mirror groups about a vertical axis with a tolerance of 0.05 µm. A switch's finger pitch is 0.79 µm (L + 0.29 µm), so moving one switch by one pitch breaks its group by 16 times the tolerance. KLayout's reading of the GDS of 514d2f0 puts the gates of XM3 and XM5 at x = −3.74 and +3.74 µm at the same height, and those of XM4 and XM6 likewise, so each pair mirrors about x = 0 exactly.

The TEST pin sits at the left end of its track, so the TEST wire to XM5 is about 7.5 µm of metal2 longer than to XM3. That is the one asymmetry of the switches' wiring.

## Figures on the extraction

The channel bench of the cell's own configuration at tt, with every other leaf from its schematic (`signoff run signoff/cfd_testsw.toml -j 2`, layout of 514d2f0): no pulse error, code 32, walk 42.4 ps, crossing 3.62 ns, arming lead 5.97 ns.

The channel bench of signoff/cfd.toml at each corner, nominal chip, with a local [[cell]] entry for cfd_testsw in that configuration and without it (`signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot --out build/sim-cfd_testsw-channel`, and `--out build/sim-schematic-channel` without the entry; the other drawn cells of main are extracted in both, layout of 514d2f0):

| Channel, nominal chip | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors, schematic and extraction | 0 and 0 | 0 and 0 | 0 and 0 |
| walk (ps), schematic and extraction | 26.4 and 29.1 | 84.6 and 84.3 | 33.9 and 34.9 |
| crossing (ns), schematic and extraction | 3.97 and 3.97 | 4.59 and 4.59 | 3.31 and 3.31 |
| arming lead (ns), schematic and extraction | 5.88 and 5.88 | 9.56 and 9.56 | 2.85 and 2.85 |
| ARM_D past ZCD (ns), schematic and extraction | 9.39 and 9.39 | 6.89 and 6.89 | 11.88 and 11.88 |
| Δ (ns), schematic and extraction | 9.68 and 9.68 | 12.83 and 12.83 | 7.45 and 7.45 |
| lobe (ns), schematic and extraction | 4.25 and 4.25 | 4.83 and 4.83 | 3.62 and 3.62 |

The search finds code 32 at every corner either way, and the drawn switches move every figure by less than 3 ps.
