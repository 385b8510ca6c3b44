# Output inverters of the d2s stages on the switching pair

On the split of 0048837, cfd_d2s and cfd_arm_d2s sit whole on VDDA and VSSA, so the rail-to-rail edges of ZC and ARM return through the quiet bonds that four channels share, beside the first stage and the gain stages. We moved only the output inverter of each stage (XM7, XM8) to the switching pair. The pair, the mirror and the second stage (XM0 to XM6, with R1 and MC1 on the tail's bias) stay on the quiet pair.

- cfd_d2s and cfd_arm_d2s have two more pins, VDDO and VSSO. XM7's source and body are on VDDO, XM8's source is on VSSO, and XM8's body stays on VSS, the substrate.
- cfd_zcc and cfd_arm take VDDD and VSSD and pass them to their d2s instance. spice/cfd_channel.spice passes its own VDDD and VSSD.
- Every block bench that holds cfd_zcc or cfd_arm ties the new pins to its package's vddd and vssd nodes, and its 60 fF load on ZC or ARM now returns to vssd, where the driver is.

The only signal between the domains is Z, which swings rail to rail on the quiet pair and drives the inverter's gates. No bias crosses. A bounce between VSSA and VSSD moves the inverter's trip point by the same few millivolts, which Z crosses within picoseconds.

## Layout

XM7 is placed in an n-well of its own with a tap ring on VDDO, right of the pair and beside the drops of Z and OUT to XM8. XM8's source strip stops short of the substrate ring and lands on a metal2 VSSO pin. Because XM7 no longer sits in the VDD well at the top, OUT no longer runs through the channel. Its wiring falls from 7.8 to 2.7 fF in cfd_d2s and from 8.0 to 3.5 fF in cfd_arm_d2s (d2s layout note). The pair and the mirror are drawn as before, with their common centroids unchanged.

| Cell | Size | Area | Own configuration |
|---|---|---|---|
| cfd_d2s | 59.36 × 45.59 µm | 2 721 µm² | SIGNOFF PASS, 32.9 s of user CPU time |
| cfd_arm_d2s | 59.36 × 47.89 µm | 2 858 µm² | SIGNOFF PASS, 54.3 s of user CPU time |

Both come from `signoff run signoff/CELL.toml -j 2` on fd93881 (DRC, LVS with 8 ports, extraction, LEF, lock and the locked row).

## Crosstalk on four channels

The array bench, `signoff sim CONFIG array --corner CORNER -j 1 --out build/scratch/NAME`, gives the victim's largest shift over the neighbours' offsets (shift_ps), here with the offset where it occurs. No channel lost or added a pulse in any run.

For the schematic runs, CONFIG is a scratch copy of signoff/cfd.toml without the [[cell]] entries of cfd_d2s and cfd_arm_d2s, so those two cells simulate from their schematics and every other leaf from its merged extraction. The split's copy ran in a worktree at 0048837 and the candidate's at fdd4142 (its channel runs at e3d331b, whose schematics and the other leaves' extractions are the same), so the two differ only in the split. For the extracted runs, CONFIG is signoff/cfd.toml, on 0048837 and on fd93881.

| Corner | Schematic, 0048837 | Schematic, fdd4142 | Extracted, 0048837 | Extracted, fd93881 |
|---|---|---|---|---|
| tt | 141.4 ps (+2 ns) | 120.4 ps (+2 ns) | 116.9 ps (+2 ns) | 103.8 ps (+2 ns) |
| ss_cold | 112.2 ps (+3 ns) | 97.5 ps (+3 ns) | 95.8 ps (+3 ns) | 95.3 ps (+3 ns) |
| ff_hot | 67.9 ps (+1 ns) | 27.2 ps (+4 ns) | 155.7 ps (+4 ns) | 147.4 ps (+4 ns) |

On the schematic the candidate lowers the worst shift at every corner. On the extracted leaves each circuit's worst shift sits at the same offset in both (+2 ns at tt, +3 ns at ss_cold, +4 ns at ff_hot), and the candidate lowers it by 13 ps at tt, 8 ps at ff_hot and 0.5 ps at ss_cold. What the inverter split removes is the shift at other offsets, for example at +1 ns at ff_hot, where it falls from −93.1 to −18.8 ps. The peaks that are left come by another path. The neighbours' delay outputs and latches switch on VDDD and VSSD at about the time that the victim's ZCD reaches its latch, so that path may lie in the switching domain itself, but it was not traced here.

The reference windows of a run read within 4.4 to 22.9 ps of each other, the widest spread being that of the candidate's schematic run at tt.

Each array run took 7.0 to 11.4 minutes of user CPU time on a loaded machine, with no difference between the circuits beyond that spread.

## Single channel

The channel bench, `signoff sim CONFIG channel --corner tt,ss_cold,ff_hot -j 1`, nominal chip:

| Figure | Corner | Schematic, 0048837 | Schematic, fdd4142 | Extracted, 0048837 | Extracted, fd93881 |
|---|---|---|---|---|---|
| walk | tt | 38.5 ps | 39.4 ps | 41.0 ps | 42.8 ps |
| walk | ss_cold | 99.3 ps | 99.6 ps | 99.8 ps | 99.9 ps |
| walk | ff_hot | 50.3 ps | 52.9 ps | 56.2 ps | 59.2 ps |
| arming lead | tt | 5.833 ns | 5.832 ns | 5.674 ns | 5.675 ns |
| arming lead | ss_cold | 10.264 ns | 10.264 ns | 10.151 ns | 10.142 ns |
| arming lead | ff_hot | 3.103 ns | 3.108 ns | 2.941 ns | 2.959 ns |
| crossing | tt | 4.061 ns | 4.096 ns | 3.903 ns | 4.049 ns |
| crossing | ss_cold | 4.647 ns | 4.629 ns | 4.599 ns | 4.601 ns |
| crossing | ff_hot | 3.464 ns | 3.569 ns | 3.502 ns | 3.545 ns |
| pulse errors | every corner | 0 | 0 | 0 | 0 |

The walk moves by up to 3 ps, within the ±4 ps that a 100 ps step reads. The dispersion row is missed at ss_cold by both circuits, as before. The crossing of FRAC − DEL at tt comes 0.15 ns later on the extracted candidate, 4.049 ns against 3.903 ns, and passes the 4 ns of the stretch row there, where the README gave 4.05 ns before the split. ZC's fall on the lobe kicks FRAC − DEL (extracted channel note), and moving ZC's driver to other bonds can change that kick, which was not traced. The stretch row is already missed at ss_cold. The four runs took 158 to 172 s of user CPU time, 161.6 s on the extracted split and 163.7 s on the extracted candidate.

## Rows on the extracted candidate

Every run below is on the extracted leaves at e3d331b, whose circuit is that of fd93881.

| Bench | Command | Result | User CPU time |
|---|---|---|---|
| trim, 20 seeds, ss_cold | `signoff sim signoff/cfd.toml trim --corner ss_cold --samples 20 -j 1` | no pulse error, walk 56.7 to 264.9 ps, arming lead from 8.89 ns, lobe from 3.16 ns, residual −0.093 to +0.042 mV, drift −0.0352 to +0.0319 mV | 1 229 s |
| trim, 20 seeds, ff_hot | the same at ff_hot | no pulse error, walk 45.7 to 251.4 ps, arming lead from 0.476 ns, lobe from 2.20 ns, residual −0.096 to +0.024 mV, drift −0.0311 to +0.0161 mV | 1 135 s |
| arming, 20 seeds, tt | `signoff sim signoff/cfd.toml arming --corner tt --samples 20 -j 1` | threshold 1.769 to 3.122 mV, σ 0.307 mV, release from 1.249 mV, edges 1.589 and 3.432 mV, every arming row met | 88 s |
| arm_edge | `signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot -j 1` | no pulse error, lead from 0.491 ns (ff_hot, high edge), ARM_D hold from 3.51 ns, walk up to 99.3 ps, every arm_edge row met | 246 s |

Every trim row that is met today stays met. The lead at ff_hot's high arming edge is 0.491 ns against the 0.44 ns that the README gives, in line with the 4.5 fF less wiring on ARM, though the arm_edge bench was not run on 0048837 here. The edges are those committed in bench/arm_edges.spice and were not taken again from 60 seeds of the new layout. The drift at ss_cold (seed 19, −0.0352 mV) is the one that signoff/pending already holds, with the same value.

## Verdict

We keep the split inside the leaves. Its worst shift is lower than the split branch's at every corner on the schematic, by 21, 15 and 41 ps at tt, ss_cold and ff_hot, and lower by 13, 0.5 and 8 ps on the extracted leaves. The single channel's walk moves by at most 3 ps and its arming lead by at most 18 ps, and every trim, arming and arm_edge row that is met today stays met. The crossing's stretch row, already missed at ss_cold, is now missed at tt as well (4.049 ns against 4 ns). No bench is added, and the channel run costs the same (163.7 against 161.6 s), so CI's time does not grow. The third candidate, the whole d2s on the switching pair with its tail bias as a current into a diode on VDDD, was not tried, because the inverter split works.

The crosstalk of the extracted array is still far above the 30 ps that the planned row allows, at every corner. The single-offset peaks that both circuits share (+2 ns at tt, +3 ns at ss_cold, +4 ns at ff_hot) must be traced before decoupling is sized.

## The path that was left

The peaks at +2, +3 and +4 ns came through cfd_delay. Its bypass charged the capacitor to whatever VDD was when ZC rose, and the neighbours' edges bounced VDDD at that moment. With the capacitor's bottom plate on VDD, the inverter split and damped decoupling on both pairs, the largest shift is 16.7, 5.6 and 22.8 ps at tt, ss_cold and ff_hot (supply split and fixed delay layout notes).
