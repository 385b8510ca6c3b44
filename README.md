# lightpulse-cfd

lightpulse-cfd is a constant-fraction timing discriminator channel for a photomultiplier-read scintillator calorimeter, on SKY130 at 1.8 V. Each negative pulse of 5 mV to 500 mV below a 0.6 V baseline gives one CMOS timing pulse whose rising edge marks the zero crossing of the shaped signal. The shaping is done by a distributed R-C delay line of res_high_po and MIM capacitors against a resistive fraction of the prompt signal, so the crossing does not move with amplitude. A trimmed zero-crossing comparator marks the crossing, an arming comparator admits only real pulses, and in test mode a successive-approximation search in SystemVerilog trims the comparator offset and shifts the code out for the tester to fuse.

```
IN ──┬── cfd_ladder ─────── DEL ──┐   cfd_testsw shorts both to VBL in test mode
     ├── cfd_divider (0.25) ─ FRAC ┴── cfd_zcc_pre ── cfd_gain x5 ── cfd_d2s ── ZC ─┬─ cfd_delay ── ZCD ─┐
     │                                    ▲ cfd_trimdac                              └───────────────────┤
     └── cfd_arm_pre (IN - VBL) ── cfd_arm_gain x2 ── cfd_d2s ── ARM ──────────────── cfd_latch ── OUT ◄┘
cfd_trim (SystemVerilog): CLK TEST ZC TRIM[5:0] -> CODE[5:0] RND SDO     cfd_bias -> VBP VBN VBQ
```

## Results

All figures below come from the whole signoff run of every configuration that `.ci/run` (`make test`) ran in a fresh clone of commit 541aaae with an empty HOME. It took 22.5 minutes on 8 cores and exited 0. The run ended SIGNOFF OPEN for signoff/cfd.toml, where everything that failed is listed in signoff/pending, and SIGNOFF PASS for cfd_ladder, cfd_divider and cfd_zcc_pre. Nothing here is signed off.

The ladder, the divider and the first stage of the zero-crossing comparator are drawn and simulated from their extraction, with the first stage's parallel fingers merged (layout/merge_parallel.py). Every other block is simulated from its schematic with estimated wire loads. signoff labels a row "on the schematic" while any block of the bench is a schematic, so the figures marked "extracted core" below carry that label in its output.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | extracted core | met |
| time walk, 9 steps after trim | ±300 ps | 109 ps | 29 ps | 141 ps | extracted core | met |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 204 ps | 174 ps | 252 ps | extracted core | met |
| input offset before trim, 30 seeds | σ 1 mV | σ 0.84 mV | | | extracted core | met |
| first-stage offset alone, 30 seeds | σ 1 mV | σ 0.70 mV | | | extracted first stage | met |
| residual offset after the search, 20 seeds | ±0.15 mV | −0.015 to +0.060 mV | | | extracted core | met |
| arming threshold in pulse terms, 20 seeds | 1 to 4 mV | 2.04 to 2.98 mV | | | schematic | met |
| supply current at a steady baseline | 4.4 mA | 4.28 mA | | | extracted core | met |
| bias start-up, ramp of 100 ns | 2 µs | 0.40 µs | 0.45 µs | 0.17 µs | schematic | met |
| DRC and LVS of the three drawn cells | clean | clean | | | layout | met |
| model against transistors | 80 ps | | | | | model not built |
| logic bench, reset test, flow | | | | | | not built |

The project's own rows, on 20 mismatch seeds at each corner, with the code found at 27 °C and 1.8 V and the sweep at the corner:

| Row | Limit | tt, worst seed | ss_cold, worst seed | ff_hot, worst seed | Status |
|---|---|---|---|---|---|
| pulse errors | 0 | 0 | 5 (seed 17) | 0 | pending |
| walk | ±300 ps | 240 ps (seed 9) | 192 ps (seed 13); no walk on seed 17 | 485 ps (seed 3); 7 of 20 over 300 ps | pending |
| arming lead at 5 mV | ≥ 0.3 ns | 3.39 ns (seed 2) | 5.82 ns (seed 2) | 0.007 ns (seed 4); 2 of 20 under 0.3 ns | pending |
| ZC low before the 5 mV crossing | ≥ 0.5 ns | 4.09 ns (seed 15) | 3.61 ns (seed 1) | 1.54 ns (seed 3) | met |
| residual at the corner | ±0.15 mV | −0.015 to +0.060 mV | −0.068 to +0.055 mV | −0.142 to +0.107 mV | met |
| arming release below the baseline | ≥ 0.5 mV | 1.53 mV (seed 11) | 1.47 mV (seed 14) | 1.34 mV (seed 15) | met |
| arming threshold, nominal chip | 1 to 4 mV (stretch) | 2.46 mV | 2.47 mV | 2.55 mV | met |
| start-up of the constant-gm reference | 2 µs | 0.53 µs | 0.68 µs | 0.42 µs | met |
| pulse errors with seeded noise on the baseline, nominal chip | 0 | 0 | 0 | 0 | met |

The crossing of FRAC − DEL now lies at 3.95 ns at tt, later than the 3.2 ns that the ladder was tuned for, because the extracted ladder carries about 9 % more capacitance at each node and the arming pair loads IN with about 10 pF. That puts the delay near 3.0 ns, still below tr(1 − f) = 3.75 ns, and a retune of the ladder to the new loads is still to be made. The seeds rows that stay unmet after three recorded attempts are in signoff/pending with their best figures, and doc/notes/seeds.md gives the attempts and the causes. The stretch rows: walk within 150 ps is met at every corner on the nominal chip, jitter within 150 ps is missed at every corner, and the crossing of FRAC − DEL at ss_cold (4.49 ns) lies past the 4.0 ns of the project's stretch row.

The jitter estimate comes with σv of 46.7, 41.2 and 54.7 µV and a slope of 0.229, 0.237 and 0.217 mV/ns at 5 mV (tt, ss_cold, ff_hot). On the nominal chip the same run gives a pin fraction of 0.57, 0.59 and 0.55, a crossing of FRAC − DEL at 3.95, 4.49 and 3.49 ns, a fixed delay of 6.34, 8.49 and 4.88 ns, an arming lead of 3.97, 6.77 and 1.35 ns, 627, 866 and 363 mV across the first-stage pair, and code 32 at each corner. The arming threshold spreads with σ 0.31 mV at tt and 0.46 mV at ff_hot on the seeds, with about 0.55 mV of hysteresis.

The walk curve at tt on the nominal chip, from the same run (delay from pulse start to the OUT edge, and its deviation from the mean of 13.397 ns):

| Amplitude | 5 mV | 8.89 | 15.8 | 28.1 | 50 | 88.9 | 158 | 281 | 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | 13.494 | 13.460 | 13.440 | 13.418 | 13.401 | 13.378 | 13.361 | 13.337 | 13.288 |
| walk (ps) | +96 | +62 | +43 | +21 | +4 | −19 | −37 | −61 | −109 |

## Layout

| Cell | Area | Matching |
|---|---|---|
| cfd_ladder | 297 × 41 µm | eight equal sections at one pitch, a dummy resistor and MIM at each end, every section under the same metal |
| cfd_divider | 59 × 41 µm | four equal units in one row and one orientation, a dummy at each end |
| cfd_zcc_pre | 78 × 127 µm | cross-quad input pair in its own n-well on TAIL with dummy fingers, loads in a cross-quad with the DAC taps crossing between them, tail in its own VDD well |

![cfd_ladder](doc/layout/cfd_ladder.png)
![cfd_divider](doc/layout/cfd_divider.png)
![cfd_zcc_pre](doc/layout/cfd_zcc_pre.png)

The pictures are generated by layout/plot.py (`make pictures`) from the layouts that the scripts in layout/ write.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | photomultiplier pulse, 5 to 500 mV below a 0.6 V baseline, from a 50 Ω source |
| VBL | analog in | baseline reference, 0.6 V through 50 Ω |
| OUT | out | timing pulse, rising at the delayed zero crossing, falling when the input returns inside the arming release level; 0.2 pF load |
| CLK | in | 10 MHz test clock, used in test mode only |
| TEST | in | test mode when high |
| TRIM[5:0] | in | fused trim code, used when TEST is low |
| SDO | out | in test mode, a start bit and then the found code, MSB first |
| VDD, VSS | supply | 1.71 to 1.89 V, −20 to 85 °C |

## Building and testing

The project needs the chip tools of this machine (ngspice, xschem, Magic, Verilator through ngspice's vlnggen, KLayout's Python module for the pictures, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

From a fresh clone, after `python3 -m pip install -e '.[test]'`:

```
make walk    # the channel at the typical corner, with its walk curve
make test    # netlists, layouts, co-simulation libraries, pytest, signoff run on every configuration, the pending list
make pictures  # the layout pictures in doc/layout
```

`.ci/run` installs what these need and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the twelve leaf cells as xschem schematics |
| spice/ | the SPICE levels cfd_shaper, cfd_zcc, cfd_arm, cfd_channel and the co-simulated logic |
| rtl/ | cfd_trim in SystemVerilog and its d_cosim wrapper |
| layout/ | Magic Tcl scripts of the drawn cells, the finger merge and the picture script |
| bench/ | ngspice testbenches and the tester model used by the channel bench |
| cfdmeas/ | waveform measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design notes and the layout pictures |
