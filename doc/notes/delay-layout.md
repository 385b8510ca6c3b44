# Fixed delay layout

cfd_delay is drawn by layout/cfd_delay.tcl from xschem/cfd_delay.sch, which needed no change. The cell measures 55.4 × 25.66 µm (1436 µm² by signoff's count), set by the length of R1. `signoff run signoff/cfd_delay.toml -j 2` on the layout of commit 65fe933 passes DRC (KLayout deck and Magic's full rules), LVS (11 devices, 4 ports), extraction and the LEF check, and meets function_delay with no pulse error at tt. It ends SIGNOFF PASS in 46.4 s of user CPU time.

![cfd_delay](../layout/cfd_delay.png)

## Floor plan

From the bottom up:

- R1 (res_high_po, 1 × 50 µm) along x under the whole cell. Its N1 head is at the left edge and its N2 head at the right edge.
- The VSS rail on a p-tap strip, across the whole cell.
- The nfet row: MN1, MN2, MN3 and MN4.
- The track channel, five levels of metal2 tracks.
- The pfet row in its n-well: MP1, MB as two fingers of 5 µm, MP2, MP3 and MP4.
- The VDD rail on an n-tap strip over the rows.

C1 (cap_mim_m3_1, 19 × 19 µm) stands above the VSS rail right of the rows, between the rows and R1's N2 head. Its bottom plate's contact strip runs along its top edge and reaches the end of the VDD rail on metal4, over the rows' right edge. The N2 head rises on a metal3 column to the N2 track and on metal4 into the top plate near its lower edge, so C1's position and its strap follow from its W and L.

The rows and the channel come from layout/logic_procs.tcl (shared drawing procs below). The pins are on metal2 at the ends of their tracks (A on the left, Y on the right), and on metal1 for VDD and VSS on the rails.

## Matching

No device of cfd_delay is matched. R1 and C1 are of the ladder's own types (res_high_po and cap_mim_m3_1), so the delay follows the shaper's R-C over the corners.

| Part | Drawn as | Why |
|---|---|---|
| MB | two fingers of W = 5 µm side by side, one landing shared | keeps the pfet row 5 µm high; LVS merges the two |
| R1 | one piece of 1 × 50 µm | series pieces would add a head each |
| C1 | one 19 × 19 µm MIM | the schematic's size |

## Figures on the extraction

The channel bench of the cell's own configuration at tt, with every other leaf from its schematic (`signoff run signoff/cfd_delay.toml -j 2`, layout of 65fe933): no pulse error, walk 39.7 ps, arming lead 7.15 ns, Δ 10.85 ns.

The channel bench of signoff/cfd.toml at each corner, nominal chip, with a local [[cell]] entry for cfd_delay in that configuration and without it (`signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot --out build/sim-cfd_delay-channel`, and `--out build/sim-schematic-channel` without the entry; the other drawn cells of main are extracted in both, layout of 65fe933):

| Channel, nominal chip | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors, schematic and extraction | 0 and 0 | 0 and 0 | 0 and 0 |
| walk (ps), schematic and extraction | 26.4 and 26.1 | 84.6 and 85.8 | 33.9 and 39.7 |
| crossing (ns), schematic and extraction | 3.97 and 3.90 | 4.59 and 4.56 | 3.31 and 3.22 |
| arming lead (ns), schematic and extraction | 5.88 and 7.05 | 9.56 and 11.56 | 2.85 and 3.73 |
| ARM_D past ZCD (ns), schematic and extraction | 9.39 and 8.21 | 6.89 and 4.90 | 11.88 and 11.00 |
| Δ (ns), schematic and extraction | 9.68 and 10.85 | 12.83 and 14.82 | 7.45 and 8.32 |
| lobe (ns), schematic and extraction | 4.25 and 4.25 | 4.83 and 4.83 | 3.62 and 3.61 |

The drawn delay is 12 % longer at tt and ff_hot and 15 % at ss_cold. The extraction adds 51.5 fF of wiring to N2, 44 fF of it to VSS, against C1's 0.72 pF, and 5 to 6 fF each to N3 and N4, which the inverters of W = 1 and 0.5 µm drive. The arming lead grows by the same amount and ARM_D's hold past ZCD shrinks by it. The drawn latch takes back a half to two thirds of that lead (output latch layout note), so the two must be simulated from their layouts together.

## Configuration

signoff/cfd_delay.toml lists cfd_delay alone in [library], runs the channel bench (bench/channel.sp), and includes every other leaf as a subcircuit of its schematic netlist (build/xschem/CELL.subckt.spice, `make netlists`), as the stages' configurations do, so every other leaf is simulated from its schematic. cfd_latch and cfd_testsw are set up the same way.

The first form listed all thirteen leaves in [library] with `layout = ""`, and the run ended SIGNOFF FAIL with "has no layout yet; met on the schematic" on function_delay, because an analog row must hold on extracted netlists of every listed cell. Dropping `layout = ""` alone gave the same failure.

The extraction names the merged netlist through [vars] netlist, as signoff/cfd_arm_pre.toml does. `signoff extract` refuses to run while `extracted` points at a file that does not exist yet, so the Makefile clears the variable for the extraction of the three cells (SELF_MERGED).

## Planted fault

tests/faults/delay_cap_tenth.patch enters C1 as W = 2 instead of W = 19 in the schematic and in the layout script alike. The earlier fault entered W = 1.9 in the schematic alone, which no longer reaches a simulation of the drawn cell. The kit's MIM cell draws W = 1.9 at its minimum of 2 µm, which LVS would not match to a schematic of W = 1.9 (signoff allows 1 %), so the patch uses W = 2. In a scratch copy with the patch and a local [[cell]] entry for cfd_delay in signoff/cfd.toml, `signoff sim signoff/cfd.toml model --corner tt -j 1` on the layout of 5fb2edb reads a model arming lead of −1.44 ns, against the row's 0.3 ns, in 392 s of user CPU time.

## Shared drawing procs

layout/logic_procs.tcl holds the row and channel procs of cfd_delay, cfd_latch and cfd_testsw. It is sourced after layout/device_procs.tcl, whose procs it uses and does not change.

- Every FET is one finger of the kit's cell, nfets with the gate pad on top and pfets with it below, so every gate faces the channel.
- A source or drain on its row's rail runs straight to it on metal1. Every other terminal gets a landing up to metal3 beside its device, and a metal3 column joins it to its net's metal2 track.
- Two neighbours in a row share a landing where the same net meets. The room between diffusions is 1.71 µm then, 2.7 µm for two landings, 1.45 µm beside a rail strip and 1.0 µm between two rail strips.
- Columns of the two rows may share an x. The net whose column comes up from the lower row then takes the lower track, and a pfet is moved on until the tracks still have an order.
- Tracks are packed left edge first in that order, so short nets share a level.

## The bottom plate on VDD

C1's bottom plate went from VSS to VDD when the supplies were split (supply split note). With the plate on VSS, MB charged N2 to whatever VDD was when ZC rose, and the R-C then ran down from there. A neighbour's edge that bounced the switching pair at that moment moved the start of the ramp, and a dip of 30 mV moves the trip by about τ·ΔV/VDD, near 0.2 ns. On the array bench at tt the victim's ZC moved by 5 ps while its OUT moved by 112 ps. With the plate on VDD, MB shorts the capacitor, so every ramp starts from no charge whatever VDD is, and the refill of 1.3 pC when ZC falls stays inside the cell instead of flowing through the bonds. The schematic of the delay with the plate on VDD gave −12.0 ps at +2 ns, against −114.6 ps with the plate on VSS (array bench at tt, neighbours 2 and 4 ns after the victim). The drawn cell with the plate on VDD ends `signoff run signoff/cfd_delay.toml -j 2` with SIGNOFF PASS, and Δ is 10.86 ns at tt as before.

The strap to VDD first ran from the VDD rail down to the plate's strip. With the planted fault's tenth-size capacitor the strip lies below the rail, the rectangle was drawn inverted, the plate stayed unconnected, and the fault's build failed LVS in the clean-clone run of 1a00cac. The strap now spans from the lower to the higher of the two, so it joins the plate at any size.
