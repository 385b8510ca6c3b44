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

All figures below come from the whole signoff run of every configuration that `.ci/run` (`make test`) ran in a fresh clone of commit 8203289 with an empty HOME, in 24.3 minutes of wall time and 135.3 minutes of user CPU time on 8 cores. A fresh clone of d3cd485, whose benches the bench CPU time note compares, took 358.2 minutes of user CPU time on the same machine in the same session, so CI now takes 38 % of it. That run failed, because its model bench ran past its 15-minute time-out under the load of CI, so its figure leaves out the rest of that bench. The run ended SIGNOFF OPEN for signoff/cfd.toml, where everything that failed is listed in signoff/pending, and SIGNOFF PASS for cfd_ladder, cfd_divider and cfd_zcc_pre. Nothing here is signed off. doc/datasheet.md has the same figures with the curves.

The ladder, the divider and the first stage of the zero-crossing comparator are drawn and simulated from their extraction, with the first stage's parallel fingers merged (layout/merge_parallel.py). Every other block is simulated from its schematic with estimated wire loads. signoff labels a row "on the schematic" while any block of the bench is a schematic, so the figures marked "extracted core" below carry that label in its output.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | extracted core | met |
| time walk, 9 steps after trim | ±300 ps | 96 ps | 30 ps | 138 ps | extracted core | met |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 155 ps | 126 ps | 193 ps | extracted core | met |
| input offset before trim, 30 seeds | σ 1 mV | σ 0.84 mV | | | extracted core | met |
| first-stage offset alone, 30 seeds | σ 1 mV | σ 0.70 mV | | | extracted first stage | met |
| residual offset after the search, 20 seeds | ±0.15 mV | −0.057 to +0.052 mV | | | extracted core | met |
| arming threshold in pulse terms, 20 seeds | 1 to 4 mV | 2.00 to 2.94 mV | | | schematic | met |
| supply current at a steady baseline | 4.4 mA | 4.30 mA | | | extracted core | met |
| bias start-up, ramp of 100 ns | 2 µs | 0.40 µs | 0.45 µs | 0.17 µs | schematic | met |
| model against transistors, OUT edge over the nine steps | 80 ps | 40.9 ps | | | model and extracted core | met |
| logic bench failures, 202 noiseless cases | 0 | 0 | | | logic and comparator model | met |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic | met |
| routing violations of cfd_trim | 0 | 0 | | | routed layout | met |
| worst slack, slow corner (ss_100C_1v60), 5 % derate | ≥ 0 | 0.287 ns | | | routed layout | met |
| worst slack, fast corner (ff_n40C_1v95), 5 % derate | ≥ 0 | 0.125 ns | | | routed layout | met |
| DRC and LVS of the three drawn cells | clean | clean | | | layout | met |

The project's own rows, on 20 mismatch seeds at each corner, with the code found at 27 °C and 1.8 V and the sweep at the corner:

| Row | Limit | tt, worst seed | ss_cold, worst seed | ff_hot, worst seed | Status |
|---|---|---|---|---|---|
| pulse errors | 0 | 0 | 0 | 0 | met |
| walk | ±300 ps | 239 ps (seed 18) | 219 ps (seed 4) | 541 ps (seed 19); 6 of 20 over 300 ps | pending |
| arming lead at 5 mV | ≥ 0.3 ns | 3.57 ns (seed 2) | 6.56 ns (seed 2) | 1.43 ns (seed 4) | met |
| ZC low before the 5 mV crossing | ≥ 0.5 ns | 3.50 ns (seed 20) | 3.64 ns (seed 4) | 2.48 ns (seed 15) | met |
| residual at the corner | ±0.15 mV | −0.057 to +0.052 mV | −0.079 to +0.077 mV | −0.094 to +0.127 mV | met |
| search bias, centre of the decision interval at code 32, nominal chip | ±0.005 mV | −0.00001 mV | | | met |
| code step at the corner against 27 °C and 1.8 V, nominal chip | ±1 % | | +3.64 % | +1.21 % | pending |
| arming threshold in pulse terms, every seed | 1 to 4 mV | 2.00 to 2.94 mV | 1.99 to 2.92 mV | 1.88 to 2.89 mV | met |
| arming threshold sigma in pulse terms | 0.4 mV | 0.268 mV | 0.267 mV | 0.316 mV | met |
| arming release below the baseline | ≥ 0.5 mV | 1.48 mV (seed 1) | 1.42 mV (seed 1) | 1.39 mV (seed 1) | met |
| start-up of the constant-gm reference | 2 µs | 0.53 µs | 0.68 µs | 0.42 µs | met |
| pulse errors with seeded noise on the baseline, nominal chip | 0 | 0 | 0 | 0 | met |
| model's arming lead at 5 mV, nominal chip | ≥ 0.3 ns | 4.61 ns | | | met |
| seeded chips within 0.094 mV after the search, 50 µV rms at the comparator model | ≥ 95 % | 96.5 % of 400 | | | met |
| self-checking failures of the search on those 400 chips | 0 | 0 | | | met |

The walk on the seeds at ff_hot stays unmet after three recorded attempts and stands in signoff/pending with its best figure; doc/notes/seeds.md gives the attempts and the causes. The code step moves by +3.64 % at ss_cold and +1.21 % at ff_hot from its value at 27 °C and 1.8 V, against the ±1 % of the project's row, and stands in signoff/pending after three recorded attempts (step drift note). The arming bench on 60 seeds (`make arming-seeds`, outside CI) gives a threshold sigma of 0.353, 0.353 and 0.409 mV at tt, ss_cold and ff_hot, so ff_hot lies just above the 0.4 mV of the arming budget there, which signoff/pending lists too (arming mismatch note). The stretch rows: walk within 150 ps is met at every corner on the nominal chip, jitter within 150 ps is met only at ss_cold, and the crossing of FRAC − DEL at ss_cold (4.48 ns) lies past the 4.0 ns of the project's stretch row.

The trim DAC steps 0.1251 mV at tt (the model bench's fit of the DAC ramps), so it spans −3.88 to +4.00 mV (trim span note). The trim and offset benches ramp the balance up and down and take the mean of both edges, which removes the 0.009 mV that a rising ramp alone reads late (ramp error note). The search shows no bias of its own: on the nominal chip the centre of its decision interval around code 32 lies at −0.00001 mV (search bias note). It takes 37 cycles, with bits 1 and 0 decided by a majority of five samples and bits 3 and 2 by a majority of three (search noise note). The search benches start from the settled operating point and raise TEST at 0.2 µs, since the start-up rows cover the supply ramp (search start note), and the channel sweeps space their pulses 100 ns apart (bench CPU time note). The flow bench routes cfd_trim in 155 cells on a 64.3 µm square die.

The jitter bench carries the arming comparator on IN and VBL as the channel does (jitter note). It gives σv of 40.5, 33.4 and 49.1 µV and a slope of 0.261, 0.265 and 0.254 mV/ns at 5 mV (tt, ss_cold, ff_hot). On the nominal chip the channel bench gives a pin fraction of 0.57, 0.59 and 0.55, a crossing of FRAC − DEL at 3.95, 4.48 and 3.50 ns, a fixed delay of 7.39, 9.86 and 5.69 ns, an arming lead of 4.50, 7.45 and 2.02 ns, 624, 864 and 360 mV across the first-stage pair, and code 32 at each corner.

The walk curve at tt on the nominal chip, from the same run (delay from pulse start to the OUT edge, and its deviation from the mean of 14.460 ns):

| Amplitude | 5 mV | 8.89 | 15.8 | 28.1 | 50 | 88.9 | 158 | 281 | 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | 14.552 | 14.519 | 14.500 | 14.477 | 14.457 | 14.439 | 14.425 | 14.412 | 14.365 |
| walk (ps) | +91 | +59 | +39 | +16 | −3 | −22 | −35 | −49 | −96 |

## Layout

| Cell | Area | Matching |
|---|---|---|
| cfd_ladder | 297 × 41 µm | eight equal sections at one pitch, a dummy resistor and MIM at each end, every section under the same metal |
| cfd_divider | 59 × 41 µm | four equal units in one row and one orientation, a dummy at each end |
| cfd_zcc_pre | 103 × 123 µm | cross-quad input pair in its own n-well on TAIL with dummy fingers, loads in a cross-quad with the DAC taps crossing between them, tail in its own VDD well |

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

The project needs the chip tools of this machine (ngspice, xschem, Magic, Verilator through ngspice's vlnggen, Icarus Verilog, OpenVAF, the OpenROAD flow scripts in $FLOW_HOME, KLayout's Python module for the layout pictures, the SKY130 kit under PDK_ROOT), the Python packages numpy, scipy and matplotlib, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

From a fresh clone, after `python3 -m pip install -e '.[test]'`:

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

`.ci/run` installs what these need and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the thirteen leaf cells as xschem schematics |
| spice/ | the SPICE levels cfd_shaper, cfd_zcc, cfd_arm, cfd_channel and the co-simulated logic |
| rtl/ | cfd_trim in SystemVerilog and its d_cosim wrapper |
| model/ | the Verilog-A model, one module a block, and the subcircuit that joins them |
| layout/ | Magic Tcl scripts of the drawn cells, the finger merge and the picture script |
| flow/ | the OpenROAD flow configuration, constraints and script of cfd_trim |
| bench/ | ngspice testbenches, the tester model used by the channel bench, the logic bench and the Icarus reset test |
| cfdmeas/ | waveform measurements, the model fit and the logic bench driver |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review table, design notes and the layout pictures |
