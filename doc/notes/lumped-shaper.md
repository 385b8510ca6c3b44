# Lumped R-C shaper

cfd_lumped is the lumped-element variant of the delay network. A single res_high_po feeds DEL, and one capacitor of eight parallel cap_mim_m3_1 units holds DEL to VSS. The divider, the test switches, the comparator and everything after them are the ladder's. We built it to set its area and jitter beside the ladder's in the same channel.

| Port | Use |
|---|---|
| IN | input node, as for cfd_ladder |
| OUT | DEL, the top plates of the eight MIM units |
| VSS | bottom plates, dummies and guard rings |

## Sizing

- The capacitor is the ladder's, eight 27.7 × 27.7 µm units (12.4 pF). kT/C at DEL and the load on IN are then the same as the ladder's, so the comparison turns on the shape of the delay alone.
- The resistor is W = 36 µm, as in the ladder, which keeps its two heads near 12 Ω of its 202 Ω. Its length sets the crossing.
- L was found on the jitter bench's transient, with the cell replaced by the same kit devices and L as a parameter. The 5 mV crossing moves by about 0.145 ns per µm of L near 21 µm. L = 21.1 µm gives the ladder's crossing with the 0.62 pF of wiring that Magic extracts on OUT. The channel bench at tt then gives 4.0724 ns against the ladder's 4.0727 ns.
- R·C is 2.6 ns with the wiring, about a quarter longer than the ladder's Elmore delay of 2.1 ns at the same crossing. The ladder's eight resistors come to 282 Ω.

The cell is drawn as one row of ten MIM units over the three resistors, with a dummy resistor of the same size and a dummy MIM at each end, all tied to VSS. Every top plate drops onto one m3 bus that meets the OUT strap. The bus starts at that strap, so that nothing of OUT runs over IN. The LEF abstract is written by Magic with everything but the pins hidden.

## Figures

The shaped signal of the 5 mV pulse keeps the ladder's lobe and crossing, but rises more slowly after the crossing. Its slope at the crossing is 9 to 14 % lower over the corners. The noise referred to FRAC − DEL is 7 to 12 % lower too, so the jitter comes out only about 2 % above the ladder's at every corner.

| Figure | Shaper | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| jitter at 5 mV (ps) | ladder | 165.0 | 126.3 | 195.6 |
| | lumped | 168.2 | 129.0 | 199.8 |
| σv at the crossing (µV) | ladder | 41.31 | 32.37 | 47.51 |
| | lumped | 37.29 | 28.55 | 44.24 |
| slope at 5 mV (mV/ns) | ladder | 0.2503 | 0.2563 | 0.2429 |
| | lumped | 0.2217 | 0.2212 | 0.2215 |
| walk, 5 to 500 mV (ps) | ladder | 49.8 | 102.8 | 59.6 |
| | lumped | 52.0 | 94.7 | 68.2 |
| crossing at 5 mV (ns) | ladder | 4.0727 | 4.6002 | 3.6149 |
| | lumped | 4.0724 | 4.5729 | 3.6232 |
| lobe depth at 5 mV (mV) | ladder | 0.2876 | 0.3381 | 0.2419 |
| | lumped | 0.2894 | 0.3228 | 0.2437 |

The lumped channel meets its locked rows at every corner: no pulse error, walk within 95 ps and jitter within 200 ps. Its supply current at tt is 4.102 mA, as with the ladder, since neither shaper draws any.

| Area (µm²) | Shaper | Divider | Both |
|---|---|---|---|
| ladder | 12 085 | 2 451 | 14 536 |
| lumped | 11 889 | 2 451 | 14 340 |

The MIM units set both areas. The lumped cell saves the ladder's seven resistors and keeps the same row of ten plates, so it is only 1.6 % smaller with the divider. A smaller capacitor would shrink it, at the cost of kT/C at DEL and a longer resistor.

The walk curves at tt are in doc/datasheet/lumped_walk.png and the shaped signals FRAC − DEL of the 5 mV pulse at tt in doc/datasheet/lumped_shaped.png. Both are made by `PYTHONPATH=. python3 doc/lumped_plots.py --ladder build/signoff/cfd.sim.channel/spec/channel --lumped build/signoff/cfd_lumped_channel/spec/channel --run "..."`, which also prints the lobe depths above from the same records.

## Runs

| Figures | Command | Commit |
|---|---|---|
| ladder: walk, crossing, lobe | `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 2` | d6cd0ae |
| ladder: jitter, σv, slope | `signoff sim signoff/cfd.toml jitter --corner tt,ss_cold,ff_hot -j 2` | d6cd0ae |
| lumped: every figure | `signoff run -j 2 signoff/cfd_lumped_channel.toml` (SIGNOFF PASS) | 833f849 |
| areas | `signoff run` of signoff/cfd_ladder.toml, cfd_divider.toml and cfd_lumped.toml (each SIGNOFF PASS) | e230747 |

Both channels simulate the shaper, the divider and the first stage from their extracted layouts and the other cells from their schematics. The lumped benches share the ladder's (bench/sweep.spice, bench/jitter.spice, bench/supply.spice) and differ only in the shaper level that the deck includes. spice/cfd_shaper_lumped.spice keeps the subcircuit name cfd_shaper for this reason. The ladder's channel, jitter and supply benches at tt gave byte-identical logs and data before and after the includes were moved, and so did its noise bench at tt and its keep bench on the 20 seeds at tt (run on e7bdf40 and on 64d50f9).

## Against the source paper

The paper on on-chip constant-fraction discriminator shaping methods for the PHENIX Lead-Scintillator calorimeter measured a typical walk of ±150 ps for the lumped R-C and ±175 ps for the distributed R-C delay line, over 100:1 down to 20 mV (section V, Results). The thesis behind it (Investigation of Various Shaping Methods for the Development of a Fully-Monolithic CMOS Constant-Fraction Discriminator, abstract) gives a jitter at 20 mV of 65 ps for the distributed and 85 ps for the lumped R-C, and areas of 172 × 70 µm and 160 × 65 µm.

We see the same order with a much smaller gap. Here the lumped shaper's jitter is 2 % above the ladder's rather than about 30 %, because both carry the same capacitor and cross at the same time, and its walk, which the comparator's own dispersion dominates (walk dispersion note), is within 10 ps of the ladder's at every corner. The thesis's lumped network was also the smaller one, by about 14 %. Ours is smaller by less, since the capacitor was kept equal.
