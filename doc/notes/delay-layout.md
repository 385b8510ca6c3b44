# Fixed delay layout

cfd_delay is drawn by layout/cfd_delay.tcl from xschem/cfd_delay.sch. The cell measures 65.7 × 30.46 µm (2027 µm² by signoff's count), set by the length of R1 and the two MIMs beside the rows. `signoff run signoff/cfd_delay.toml -j 2` on the layout of commit 66110c4 passes DRC (KLayout deck and Magic's full rules), LVS (17 devices, 4 ports), extraction and the LEF check, and meets function_delay with no pulse error at tt and delay_push at every corner. It ends SIGNOFF PASS in 38.4 s of user CPU time. The trip is a comparison of N2 with a divider's tap, which keeps it off the supply's noise (delay window note, section Supply push).

![cfd_delay](../layout/cfd_delay.png)

## Floor plan

From the bottom up:

- RB (res_high_po of the kit's 0.35 µm cell, 33.5 µm long), RA (50 µm) and R1 (1 × 40 µm) along x. RA and RB start at NR's column on the left. R1 runs from its N1 head left of the rows to its N2 head right of them.
- The VSS rail on a p-tap strip, across the whole cell. RB's VSS head rises to it on metal1.
- The nfet row: MN1, MN4, MNB, MNA and MN3.
- The track channel, seven levels of metal2 tracks.
- The pfet row in its n-well: MP1, MB as two fingers of 5 µm, MP4 and MP3, then the lvt devices MPA, MPB and MT. NO's four devices (MPA, MNA, MP3, MN3) stand side by side, since NO carries the comparator's output and each femtofarad on it lets the supply time the edge.
- The VDD rail on an n-tap strip over the rows.

CR (cap_mim_m3_1, 14.6 × 11.6 µm) stands left of the rows between the N1 and NR columns and the rows, with its top plate fed on metal4 from NR's column and its bottom plate's strip strapped up to the VDD rail. C1 (18 × 18 µm) stands right of the N2 column, fed into its top plate on metal4 from the N2 head, with its bottom plate's strip along its top edge strapped on metal4 to the VDD rail's end, as before. RA's VDD head reaches the VDD rail on metal2 and a metal3 column between the rows and the N2 column, apart from C1's bottom plate, so that the planted fault that moves that plate leaves the divider as it is.

The rows and the channel come from layout/logic_procs.tcl (shared drawing procs below). The pins are on metal2 at the ends of their tracks (A at the left end of its track, Y at the right end of its own), and on metal1 for VDD and VSS on the rails at the left end.

The first cut put CR 1.2 µm from NR's column, and both DRC decks flagged the MIM's spacing to unrelated metal3 (capm.11, 1.34 µm, and capm.2b_a), and the VDD column 0.3 µm from MT's landing flagged m3.2. CR now keeps 1.5 µm and the column 0.8 µm from the rows.

## Matching

RA and RB are of one width, so NR's share of the supply holds over the corners, and the pair MPA and MPB has one size and one orientation. R1, C1 and CR are of the ladder's own types (res_high_po and cap_mim_m3_1), so the delay follows the shaper's R-C over the corners.

| Part | Drawn as | Why |
|---|---|---|
| MB | two fingers of W = 5 µm side by side, one landing shared | keeps the pfet row 5 µm high; LVS merges the two |
| R1 | one piece of 1 × 40 µm | series pieces would add a head each |
| RA, RB | one piece each of the 0.35 µm cell, 50 and 33.5 µm | the cell's length; 0.69 µm pieces would not fit under the rows |
| C1, CR | one MIM each, 18 × 18 and 14.6 × 11.6 µm | the schematic's sizes; CR is narrow along x to stand between the columns and the rows |

## Figures on the extraction

The channel bench of the cell's own configuration at tt, with every other leaf from its schematic (`signoff run signoff/cfd_delay.toml -j 2`, layout of 66110c4): no pulse error, walk 22.9 ps, arming lead 6.92 ns, Δ 10.73 ns.

The channel bench of signoff/cfd.toml at each corner on the core macro's extraction, nominal chip, before the comparator (the clean-clone run of 20b2813) and after it (`signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2` on commit 517db9c):

| Channel, nominal chip | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors, before and after | 0 and 0 | 0 and 0 | 0 and 0 |
| walk (ps), before and after | 46.3 and 44.1 | 98.0 and 94.9 | 61.1 and 58.0 |
| crossing (ns), before and after | 4.12 and 4.07 | 4.70 and 4.70 | 3.71 and 3.73 |
| arming lead (ns), before and after | 5.59 and 5.48 | 10.05 and 8.90 | 2.87 and 3.06 |
| ARM_D past ZCD (ns), before and after | 9.62 and 9.73 | 7.13 and 8.28 | 12.76 and 12.57 |
| Δ (ns), before and after | 10.86 and 10.74 | 14.82 and 13.66 | 8.33 and 8.52 |

Δ now follows the R-C and the supply's share on NR, which RA and RB set at every corner, while the old inverter's threshold moved with the corner's thresholds and made Δ 8 % longer at ss_cold. R1 and C1 were sized so that Δ stays at tt, and it is 1.1 % shorter there, 7.8 % shorter at ss_cold and 2.2 % longer at ff_hot, where the arming lead is shortest. The extraction adds 46 fF to N2 (37 fF of it to VDD, against C1's 0.65 pF), 32 fF to NR (18 fF to VDD), and 8 fF each to NO and N4. The comparator's own delay, 0.8 to 1.5 ns with these loads, makes the drawn delay about 8 % longer than its schematic at every corner.

The trimmed chips on the same macro, 20 seeds at ss_cold and ff_hot (`signoff sim signoff/cfd.toml trim --corner ss_cold,ff_hot --samples 20 -j 2` on commit 517db9c), and calibration mode on 10 (`signoff sim signoff/cfd.toml keep --corner ss_cold,ff_hot --samples 10 -j 2`), against the clean-clone run of 20b2813. Mismatch is drawn in netlist order, so the latch's and the decoupling cells' draws moved with the delay's new devices.

| Worst seed | ss_cold, before and after | ff_hot, before and after |
|---|---|---|
| seeds_walk | 264.4 and 260.5 ps | 248.3 and 251.5 ps |
| seeds_arm_lead | 8.80 and 7.83 ns | 0.38 and 0.54 ns |
| seeds_lobe | 3.14 and 3.14 ns | 2.17 and 2.17 ns |
| residual_corners | −0.093 to +0.042 mV, the same | −0.096 to +0.024 mV, the same |
| drift (pending) | −0.0352 and −0.0351 mV | −0.0311 and −0.0312 mV |
| keep_walk | 261.3 and 261.2 ps | 247.8 and 248.9 ps |
| keep_arm_lead | 8.92 and 8.05 ns | 0.91 and 1.60 ns |

No seed has a pulse error, and every kept code equals the code shifted out. The comparator's mismatch spreads Δ less than the old inverter's did: on 12 seeds of the delay alone at ff_hot in development decks, σ(Δ) was 0.39 ns with the inverter and 0.18 ns with the first comparator, which is why the lead's worst seed at ff_hot went up.

## Configuration

signoff/cfd_delay.toml lists cfd_delay alone in [library], runs the channel bench (bench/channel.sp), and includes every other leaf as a subcircuit of its schematic netlist (build/xschem/CELL.subckt.spice, `make netlists`), as the stages' configurations do, so every other leaf is simulated from its schematic. cfd_latch and cfd_testsw are set up the same way.

The first form listed all thirteen leaves in [library] with `layout = ""`, and the run ended SIGNOFF FAIL with "has no layout yet; met on the schematic" on function_delay, because an analog row must hold on extracted netlists of every listed cell. Dropping `layout = ""` alone gave the same failure.

The configuration also runs the supply push bench (bench/delay_push.sp) at every corner, and its row delay_push stands in signoff/cfd_delay.toml itself, since signoff/cfd_delay.limits.toml is a locked copy and a row added there failed the lock check.

The extraction names the merged netlist through [vars] netlist, as signoff/cfd_arm_pre.toml does. `signoff extract` refuses to run while `extracted` points at a file that does not exist yet, so the Makefile clears the variable for the extraction of the three cells (SELF_MERGED).

## Planted faults

tests/faults/delay_cap_tenth.patch enters C1 as W = 2 instead of W = 18 in the schematic and in the layout script alike. The kit's MIM cell draws W = 1.9 at its minimum of 2 µm, which LVS would not match to a schematic of W = 1.9 (signoff allows 1 %), so the patch uses W = 2. tests/faults/delay_plate_vss.patch moves C1's bottom plate to VSS in both, as it was drawn before the supplies were split (below), and leaves RA's VDD head on its own column to the VDD rail.

With each patch applied to the tree of commit 517db9c and `make netlists layout`, `signoff sim signoff/cfd.toml channel --corner tt -j 2` read walk_tt at 2364 ps with the tenth-size capacitor, and `signoff sim signoff/cfd.toml array --corner tt -j 2` read crosstalk_tt at 38.4 ps with the plate on VSS (at +4 ns), against 44.1 and 6.4 ps without them.

## Shared drawing procs

layout/logic_procs.tcl holds the row and channel procs of cfd_delay, cfd_latch and cfd_testsw. It is sourced after layout/device_procs.tcl, whose procs it uses and does not change. A device can be of the kit's lvt flavour, and a resistor of another width's cell, with both defaults as before, so cfd_latch and cfd_testsw draw exactly as they did (the XOR of each cell's GDS against the clean clone's is empty).

- Every FET is one finger of the kit's cell, nfets with the gate pad on top and pfets with it below, so every gate faces the channel.
- A source or drain on its row's rail runs straight to it on metal1. Every other terminal gets a landing up to metal3 beside its device, and a metal3 column joins it to its net's metal2 track.
- Two neighbours in a row share a landing where the same net meets. The room between diffusions is 1.71 µm then, 2.7 µm for two landings, 1.45 µm beside a rail strip and 1.0 µm between two rail strips.
- Columns of the two rows may share an x. The net whose column comes up from the lower row then takes the lower track, and a pfet is moved on until the tracks still have an order.
- Tracks are packed left edge first in that order, so short nets share a level.

## The bottom plate on VDD

C1's bottom plate went from VSS to VDD when the supplies were split (supply split note). With the plate on VSS, MB charged N2 to whatever VDD was when ZC rose, and the R-C then ran down from there. A neighbour's edge that bounced the switching pair at that moment moved the start of the ramp, and a dip of 30 mV moves the trip by about τ·ΔV/VDD, near 0.2 ns. On the array bench at tt the victim's ZC moved by 5 ps while its OUT moved by 112 ps. With the plate on VDD, MB shorts the capacitor, so every ramp starts from no charge whatever VDD is, and the refill of 1.3 pC when ZC falls stays inside the cell instead of flowing through the bonds. The schematic of the delay with the plate on VDD gave −12.0 ps at +2 ns, against −114.6 ps with the plate on VSS (array bench at tt, neighbours 2 and 4 ns after the victim). The drawn cell with the plate on VDD ends `signoff run signoff/cfd_delay.toml -j 2` with SIGNOFF PASS, and Δ is 10.86 ns at tt as before.

The strap to VDD first ran from the VDD rail down to the plate's strip. With the planted fault's tenth-size capacitor the strip lies below the rail, the rectangle was drawn inverted, the plate stayed unconnected, and the fault's build failed LVS in the clean-clone run of 1a00cac. The strap now spans from the lower to the higher of the two, so it joins the plate at any size.
