# lightpulse-cfd

lightpulse-cfd is a constant-fraction timing discriminator channel for a photomultiplier-read scintillator calorimeter, on SKY130 at 1.8 V. Each negative pulse of 5 mV to 500 mV below a 0.6 V baseline gives one CMOS timing pulse whose rising edge marks the zero crossing of the shaped signal. The shaping is done by a distributed R-C delay line of res_high_po and MIM capacitors against a resistive fraction of the prompt signal, so the crossing does not move with amplitude. A trimmed zero-crossing comparator marks the crossing, an arming comparator admits only real pulses, and in test mode a successive-approximation search in SystemVerilog trims the comparator offset and shifts the code out for the tester to fuse.

```
IN ──┬── cfd_ladder ─────── DEL ──┐   cfd_testsw shorts both to VBL in test mode
     ├── cfd_divider (0.25) ─ FRAC ┴── cfd_zcc_pre ── cfd_gain x5 ── cfd_d2s ── ZC ─┬─ cfd_delay ── ZCD ─┐
     │                                    ▲ cfd_trimdac (CODE, RND, WADJ)            └───────────────────┤
     └── cfd_arm_pre (IN - VBL) ── cfd_arm_gain x2 ── cfd_arm_d2s ── ARM ──────────── cfd_latch ── OUT ◄┘
cfd_trim (SystemVerilog): CLK TEST ZC TRIM[5:0] -> CODE[5:0] RND WADJ SDO     cfd_bias -> VBP VBN VBQ VBG
```

## Results

All figures below come from the whole signoff run of every configuration that `.ci/run` (`make test`) ran in a fresh clone of commit 8b80585 with an empty HOME, in 27.5 minutes of wall time and 142.0 minutes of user CPU time on 8 cores. That is within the 150 minutes of user CPU time that a 2-core machine can spend within CI's 120 minutes (bench CPU time note). The run ended SIGNOFF OPEN for signoff/cfd.toml, where everything that failed is listed in signoff/pending, and SIGNOFF PASS for cfd_ladder, cfd_divider, cfd_zcc_pre, cfd_arm_pre, cfd_trimdac, cfd_lumped and cfd_lumped_channel. Nothing here is signed off. doc/datasheet.md has the same figures with the curves.

The ladder, the divider, the first stage of the zero-crossing comparator and the arming preamplifier are drawn and simulated from their extraction, with the two stages' parallel fingers merged (layout/merge_parallel.py). The trim DAC is drawn but simulated from its schematic in the channel benches (Layout below). Every other block is simulated from its schematic with estimated wire loads. signoff labels a row "on the schematic" while any block of the bench is a schematic, so the figures marked "extracted core" below carry that label in its output.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | extracted core | met |
| time walk, 9 steps after trim | ±300 ps | 46 ps | 97 ps | 51 ps | extracted core | met |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 167 ps | 128 ps | 199 ps | extracted core | met |
| input offset before trim, 30 seeds | σ 1 mV | σ 0.73 mV | | | extracted core | met |
| first-stage offset alone, 30 seeds | σ 1 mV | σ 0.43 mV | | | extracted first stage | met |
| residual offset after the search, 20 seeds | ±0.15 mV | −0.063 to +0.028 mV | | | extracted core | met |
| arming threshold in pulse terms, 20 seeds | 1 to 4 mV | 1.76 to 2.84 mV | | | extracted core | met |
| supply current at a steady baseline | 4.4 mA | 4.10 mA | | | extracted core | met |
| bias start-up, ramp of 100 ns | 2 µs | 0.37 µs | 0.46 µs | 0.16 µs | schematic | met |
| model against transistors, OUT edge over the nine steps | 80 ps | 33.5 ps | | | model and extracted core | met |
| logic bench failures, 222 noiseless cases | 0 | 0 | | | logic and comparator model | met |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic | met |
| routing violations of cfd_trim | 0 | 0 | | | routed layout | met |
| worst slack, slow corner (ss_100C_1v60), 5 % derate | ≥ 0 | 0.258 ns | | | routed layout | met |
| worst slack, fast corner (ff_n40C_1v95), 5 % derate | ≥ 0 | 0.100 ns | | | routed layout | met |
| DRC, LVS and LEF of the six drawn cells | clean | clean | | | layout | met |

The project's own rows, on 20 mismatch seeds at each corner, with the code found at 27 °C and 1.8 V and the sweep at the corner, and on the nominal chip where marked:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse errors | 0 | 0 | 0 | 0 | met |
| walk, worst seed | ±300 ps | 175 ps (seed 16) | 184 ps (seed 8) | 399 ps (seed 13); the other 19 at most 257 ps | pending |
| arming lead at 5 mV, worst seed | ≥ 0.3 ns | 5.07 ns (seed 20) | 8.61 ns (seed 20) | 1.82 ns (seed 20) | met |
| ZC low before the 5 mV crossing, worst seed | ≥ 0.5 ns | 3.41 ns (seed 17) | 3.45 ns (seed 7) | 2.51 ns (seed 6) | met |
| residual at the corner, walk adjustment included | ±0.15 mV | −0.063 to +0.028 mV | −0.102 to +0.024 mV | −0.089 to +0.100 mV | met |
| drift of the fused code from 27 °C and 1.8 V | ±0.035 mV | | −0.053 to +0.045 mV, 4 of 20 outside | −0.051 to +0.050 mV, 3 of 20 outside | pending |
| walk of the nominal chip (dispersion) | 60 ps | 46 ps | 97 ps | 51 ps | pending |
| stage gains against their tt values, nominal chip | ±5 % | 0.0 % | −4.4 % | −4.1 % | met |
| walk-adjustment step, nominal chip | −0.0125 mV ± 10 % | −0.0127 mV | | | met |
| search bias, centre of the decision interval at code 32, nominal chip | ±0.005 mV | −0.0002 µV | | | met |
| code step at the corner against 27 °C and 1.8 V, nominal chip | ±1 % | | +2.63 % | +1.22 % | pending |
| arming threshold in pulse terms, every seed | 1 to 4 mV | 1.76 to 2.84 mV | 1.68 to 2.80 mV | 1.66 to 2.92 mV | met |
| arming threshold sigma in pulse terms | 0.4 mV | 0.305 mV | 0.316 mV | 0.344 mV | met |
| arming release below the baseline, worst seed | ≥ 0.5 mV | 1.17 mV (seed 18) | 1.11 mV (seed 18) | 1.10 mV (seed 18) | met |
| start-up of the constant-gm references (tails, gain stages) | 2 µs | 0.53, 0.36 µs | 0.68, 0.51 µs | 0.43, 0.27 µs | met |
| pulse errors with seeded noise on the baseline, nominal chip | 0 | 0 | 0 | 0 | met |
| model's arming lead at 5 mV, nominal chip | ≥ 0.3 ns | 6.14 ns | | | met |
| arming threshold at the three-sigma edges of 60 seeds, nominal chip | 1 to 4 mV | 1.43, 3.34 mV | 1.39, 3.33 mV | 1.26, 3.45 mV | met |
| release at the low edge | ≥ 0.5 mV | 0.87 mV | 0.78 mV | 0.75 mV | met |
| pulse errors at either edge | 0 | 0 | 0 | 0 | met |
| arming lead at 5 mV at the high edge | ≥ 0.3 ns | 4.21 ns | 8.04 ns | 0.43 ns | met |
| ARM_D still high after ZCD at 5 mV, high edge | ≥ 1 ns | 6.42 ns | 4.00 ns | 8.27 ns | met |
| walk at either edge | ±300 ps | 48 ps | 97 ps | 52 ps | met |
| calibration mode, 10 seeds: kept code against the code shifted out | 0 | | 0 | 0 | met |
| calibration mode, 10 seeds: pulse errors | 0 | | 0 | 0 | met |
| calibration mode, 10 seeds: walk, worst seed | ±300 ps | | 234 ps | 248 ps | met |
| calibration mode, 10 seeds: arming lead at 5 mV, worst seed | ≥ 0.3 ns | | 9.20 ns | 1.97 ns | met |
| calibration mode, 10 seeds: residual at the corner | ±0.15 mV | | −0.041 to +0.047 mV | −0.074 to +0.049 mV | met |
| calibration mode, nominal chip: kept code after a 50 mV pulse on bit 5's sample, less the quiet code | 0 | 0 | 0 | 0 | met |
| seeded chips within 0.094 mV after the search, 50 µV rms at the comparator model | ≥ 95 % | 96.5 % of 400 | | | met |
| self-checking failures of the search on those 400 chips | 0 | 0 | | | met |

The five gain stages hold their gain within 4.4 % of tt at every corner on a constant-gm reference of their own, and the first stage within 3.2 % with its L = 0.7 µm pair (stage gains and first-stage gain notes). In normal operation the walk adjustment moves every chip's balance by −0.0127 mV into the middle of the nominal chip's walk window, which runs from −0.097 to +0.065 mV over the three corners (walk adjustment and walk window notes, `make walk-window`). With both, 59 of the 60 seed runs walk within ±300 ps. Seed 13 at ff_hot walks 399 ps and keeps +0.100 mV of residual there, of which +0.046 mV is the drift of its fused code; the trim bench now reads the walk and the residual of each seed in one run. A code found at 27 °C drifts with σ 0.023 and 0.025 mV at ss_cold and ff_hot, and the drift budget (`make drift-budget`) puts most of it in the code step's change times the correction and in the first stage's loads. The budget of the walk window leaves about 0.017 to 0.020 mV either side of the rounding for drift, search noise and step error, which a fused code meets only within about half a sigma, so seeds_walk and drift stay in signoff/pending after three recorded attempts (seeds, drift budget and walk window notes). The nominal chip walks 103 ps at ss_cold, where the 500 mV edge comes early and the adjustment cannot move it (walk dispersion note), and the code step moves by +2.63 % at ss_cold from its 27 °C value (step drift note); both stay pending too. On 60 seeds (`make arming-edges`, outside CI) the arming threshold is 2.389 ± 0.314, 2.369 ± 0.318 and 2.357 ± 0.363 mV at tt, ss_cold and ff_hot, within the arming budget's sigma of 0.4 mV. The arming-edge rows move the nominal chip's threshold to the centre plus and minus three sigma at each corner and hold every pulse, the lead, the release and the walk there. The latch holds the arming decision for about 3 ns after ARM falls, so a late, short ARM at ss_cold still times its pulse, and the fixed delay is set by ff_hot alone (9.68, 12.83 and 7.45 ns). The 5 mV pulse is timed with 0.3 ns of lead up to a threshold of 3.79, 4.01 and 3.61 mV (arming edges note, `make arming-sweep`). The stretch rows: walk within 150 ps is met at every corner on the nominal chip, jitter within 150 ps is met only at ss_cold, and the crossing of FRAC − DEL (4.07 ns at tt and 4.60 ns at ss_cold) lies past the 4.0 ns of the project's stretch row, because the longer first-stage pair loads FRAC and DEL (first-stage gain note).

The trim DAC steps 0.1255 mV at tt (the step bench), so it spans about −3.9 to +4.0 mV (trim span note). The trim and offset benches ramp the balance up and down and take the mean of both edges, which removes the 0.009 mV that a rising ramp alone reads late (ramp error note). The search shows no bias of its own: on the nominal chip the centre of its decision interval around code 32 lies at −0.0002 µV (search bias note). It takes 37 cycles, with bits 1 and 0 decided by a majority of five samples and bits 3 and 2 by a majority of three (search noise note). The search benches start from the settled operating point and raise TEST at 0.2 µs, since the start-up rows cover the supply ramp (search start note), and the channel sweeps space their pulses 100 ns apart (bench CPU time note). The flow bench routes cfd_trim with its WADJ output, with no violation.

The jitter bench carries the arming comparator on IN and VBL as the channel does (jitter note). It gives σv of 41.3, 32.4 and 47.5 µV and a slope of 0.250, 0.256 and 0.243 mV/ns at 5 mV (tt, ss_cold, ff_hot). On the nominal chip the channel bench gives a pin fraction of 0.57, 0.59 and 0.55, a crossing of FRAC − DEL at 4.07, 4.60 and 3.62 ns, a fixed delay of 9.68, 12.83 and 7.45 ns, an arming lead of 6.37, 10.10 and 3.38 ns, and code 32 at each corner.

The walk curve at tt on the nominal chip, from the same run (delay from pulse start to the OUT edge, and its deviation from the mean of 16.640 ns):

| Amplitude | 5 mV | 8.89 | 15.8 | 28.1 | 50 | 88.9 | 158 | 281 | 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | 16.689 | 16.677 | 16.656 | 16.634 | 16.627 | 16.625 | 16.629 | 16.630 | 16.591 |
| walk (ps) | +49 | +37 | +16 | −6 | −13 | −14 | −10 | −10 | −49 |

## Layout

| Cell | Area | Matching |
|---|---|---|
| cfd_ladder | 297 × 41 µm | eight equal sections at one pitch, a dummy resistor and MIM at each end, every section under the same metal |
| cfd_divider | 59 × 41 µm | four equal units in one row and one orientation, a dummy at each end |
| cfd_zcc_pre | 103 × 123 µm | cross-quad input pair in its own n-well on TAIL with dummy fingers, loads in a cross-quad with the DAC taps crossing between them, tail in its own VDD well |
| cfd_arm_pre | 371 × 147 µm | cross-quad input pair in its own n-well on TAIL with two dummies at each end, load halves in a cross-quad, cascodes in their own wells, the designed offset's sinks placed about the mirror (arming layout note) |
| cfd_trimdac | 119 × 47 µm | 5 × 13 array of equal units on one pitch, every binary group in pairs mirrored through the centre unit (bit 0), a ring of dummies, the steering switches in slices beside it (DAC layout note) |
| cfd_lumped | 292 × 41 µm | one resistor under a row of eight MIM units, a dummy resistor and MIM at each end (lumped shaper note) |

Every drawn cell writes a LEF abstract with its layout (build/layout/CELL.lef), which its configuration checks. The channel benches simulate cfd_ladder, cfd_divider, cfd_zcc_pre and cfd_arm_pre from their extraction. They simulate cfd_trimdac from its schematic, because its extraction costs more CPU time than CI has, and signoff/pending lists that. The lumped variant's channel (signoff/cfd_lumped_channel.toml) simulates cfd_lumped in place of cfd_ladder.

![cfd_ladder](doc/layout/cfd_ladder.png)
![cfd_divider](doc/layout/cfd_divider.png)
![cfd_zcc_pre](doc/layout/cfd_zcc_pre.png)
![cfd_arm_pre](doc/layout/cfd_arm_pre.png)
![cfd_trimdac](doc/layout/cfd_trimdac.png)
![cfd_lumped](doc/layout/cfd_lumped.png)

The pictures are generated by layout/plot.py (`make pictures`) from the layouts that the scripts in layout/ write.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | photomultiplier pulse, 5 to 500 mV below a 0.6 V baseline, from a 50 Ω source |
| VBL | analog in | baseline reference, 0.6 V through 50 Ω |
| OUT | out | timing pulse, rising at the delayed zero crossing, falling when the input returns inside the arming release level; 0.2 pF load |
| CLK | in | 10 MHz test clock, used in test mode only |
| TEST | in | test mode when high |
| KEEP | in | calibration mode when high: the code of the last completed search stays on the DAC after TEST falls, in place of TRIM[5:0]; held low at power-up, as TEST is |
| TRIM[5:0] | in | fused trim code, used when TEST is low and no kept code is valid |
| SDO | out | in test mode, a start bit and then the found code, MSB first |
| VDD, VSS | supply | 1.71 to 1.89 V, −20 to 85 °C |

## Building and testing

The project needs the chip tools of this machine (ngspice, xschem, Magic, Verilator through ngspice's vlnggen, Icarus Verilog, OpenVAF, the OpenROAD flow scripts in $FLOW_HOME, KLayout's Python module for the layout pictures, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

A fresh clone needs only `make walk` and `make test`. Both first install the project's Python package with numpy, scipy, matplotlib and pytest (`python3 -m pip install -e '.[test]'`, run again whenever pyproject.toml changes). xschem and pip need a writable HOME.

```
make walk           # the channel at the typical corner, with its walk curve
make test           # netlists, layouts, co-simulation libraries, models, pytest, signoff run on every configuration, the pending list
make logic          # the logic bench, the reset test and the search on seeded noisy chips
make flow           # cfd_trim through the stock OpenROAD flow into build/flow
make model-walk     # long record: the model's walk curve at 200 amplitudes at each corner, build/model/walk_CORNER.csv
make model-jitter   # long record: the jitter estimate against amplitude at each corner, build/model/jitter_CORNER.csv
make arming-seeds   # the arming bench on 60 seeds at each corner (SEEDS=N, SEED=N), outside CI
make walk-window    # the nominal chip's walk against a residual injected through the DAC's units, at each corner (JOBS=N), outside CI
make drift-budget   # each matched device of the comparator chain moved alone, its share of the drift at ss_cold and ff_hot, outside CI
make pictures       # the layout pictures in doc/layout
```

The two long records run the model bench and the jitter bench at each corner and then the model alone. They take about 20 minutes on three cores and are not part of CI; their last results are in the datasheet. The datasheet plots are made by `python3 doc/plots.py --run build/signoff/cfd --name RUN --model build/model` after a whole run.

`.ci/run` installs the system packages that the build uses, makes a HOME when the one it is given is empty or not writable, and runs `make test`.

Every leaf schematic has an xschem symbol beside it (xschem/CELL.sym), with its pins in the order of its .subckt line, so that it can be placed in another schematic. The symbols are generated by `python3 xschem/symbols.py` from the schematics' pins. Note that xschem takes a cell's .subckt pin order from a symbol beside its schematic, so a symbol edited by hand can reorder the netlists that the benches use, and tests/test_symbols.py checks both orders against the schematics alone (leaf symbols note).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the fourteen leaf cells as xschem schematics, cfd_lumped among them, their symbols and the symbol generator |
| spice/ | the SPICE levels cfd_shaper, cfd_zcc, cfd_arm, cfd_channel, their lumped-shaper variants and the co-simulated logic |
| rtl/ | cfd_trim in SystemVerilog and its d_cosim wrapper |
| model/ | the Verilog-A model, one module a block, and the subcircuit that joins them |
| layout/ | Magic Tcl scripts of the drawn cells, the finger merge and the picture script |
| flow/ | the OpenROAD flow configuration, constraints and script of cfd_trim |
| bench/ | ngspice testbenches, the tester model used by the channel bench, the logic bench and the Icarus reset test |
| cfdmeas/ | waveform measurements, the model fit and the logic bench driver |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review table, design notes and the layout pictures |
