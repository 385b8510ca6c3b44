# lightpulse-cfd

lightpulse-cfd is a constant-fraction timing discriminator channel for a photomultiplier-read scintillator calorimeter, on SKY130 at 1.8 V. Each negative pulse of 5 mV to 500 mV below a 0.6 V baseline gives one CMOS timing pulse whose rising edge marks the zero crossing of the shaped signal. The shaping is done by a distributed R-C delay line of res_high_po and MIM capacitors against a resistive fraction of the prompt signal, so the crossing does not move with amplitude. A trimmed zero-crossing comparator marks the crossing, an arming comparator admits only real pulses, and in test mode a successive-approximation search in SystemVerilog trims the comparator offset and shifts the code out for the tester to fuse.

```
IN ──┬── cfd_ladder ─────── DEL ──┐   cfd_testsw shorts both to VBL in test mode
     ├── cfd_divider (0.25) ─ FRAC ┴── cfd_zcc_pre ── cfd_gain x5 ── cfd_d2s ── ZC ─┬─ cfd_delay ── ZCD ─┐
     │                                    ▲ cfd_trimdac                              └───────────────────┤
     └── cfd_arm_pre (IN - VBL) ── cfd_gain x2 ── cfd_d2s ── ARM ──────────────────── cfd_latch ── OUT ◄┘
cfd_trim (SystemVerilog): CLK TEST ZC TRIM[5:0] -> CODE[5:0] RND SDO          cfd_bias -> VBP VBN
```

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads, no layout yet), from the whole `signoff run signoff/cfd.toml` that `make test` ran in a fresh clone of commit fc5a395. That run ended SIGNOFF OPEN: every binding transistor row was met, and what failed is listed in signoff/pending (the model, the logic bench, the reset test and the flow, none of which is built yet). Nothing here is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | met |
| time walk, 9 steps after trim | ±300 ps | 93 ps | 47 ps | 106 ps | met on the schematic; the extracted core is not drawn yet |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 208 ps | 197 ps | 270 ps | met |
| input offset before trim, 30 seeds | σ 1 mV | σ 0.72 mV | | | met |
| residual offset after the search, 20 seeds | ±0.15 mV | −0.038 to +0.045 mV | | | met |
| arming threshold, 20 seeds | 1 to 4 mV | 1.30 to 3.70 mV | | | met |
| supply current at a steady baseline | 4.4 mA | 4.16 mA | | | met |
| bias start-up, ramp of 100 ns | 2 µs | 0.40 µs | 0.45 µs | 0.21 µs | met |
| model against transistors | 80 ps | | | | model not built |
| logic bench, reset test, flow | | | | | not built |

The jitter estimate comes with σv of 49, 47 and 59 µV and a slope of 0.235, 0.238 and 0.218 mV/ns at 5 mV (tt, ss_cold, ff_hot). The project's own rows, printed by the same run at tt, ss_cold and ff_hot: pulse errors with seeded noise on the baseline 0, 0 and 0; arming lead at 5 mV 0.72, 2.88 and 0.51 ns; crossing of FRAC − DEL at 5 mV 3.16, 3.72 and 2.66 ns; arming threshold without mismatch 2.47, 2.31 and 1.92 mV, with 0.47 mV of hysteresis at tt. The fixed delay is 2.77, 3.85 and 2.10 ns, the smallest VSD − VDSsat of the input pairs 444, 670 and 195 mV, and the code found by the search 32 at each corner. The stretch rows miss the 150 ps jitter at every corner and meet the 150 ps walk at every corner.

The walk curve at tt, from the same run (delay from pulse start to the OUT edge, and its deviation from the mean of 8.935 ns):

| Amplitude | 5 mV | 8.89 | 15.8 | 28.1 | 50 | 88.9 | 158 | 281 | 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | 9.028 | 8.994 | 8.971 | 8.948 | 8.925 | 8.904 | 8.882 | 8.879 | 8.883 |
| walk (ps) | +93 | +59 | +36 | +13 | −10 | −32 | −53 | −56 | −52 |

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

The project needs the chip tools of this machine (ngspice, xschem, Verilator through ngspice's vlnggen, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

From a fresh clone, after `python3 -m pip install -e '.[test]'`:

```
make walk    # the channel at the typical corner, with its walk curve
make test    # netlists, co-simulation libraries, pytest, signoff run on every configuration, the pending list
```

`.ci/run` installs what these need and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the eleven leaf cells as xschem schematics |
| spice/ | the SPICE levels cfd_shaper, cfd_zcc, cfd_arm, cfd_channel and the co-simulated logic |
| rtl/ | cfd_trim in SystemVerilog and its d_cosim wrapper |
| bench/ | ngspice testbenches and the tester model used by the channel bench |
| cfdmeas/ | waveform measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design notes |
