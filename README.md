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

All figures below come from the schematic (xschem netlists with estimated wire loads, no layout yet), from `signoff run signoff/cfd.toml` on commit b7e9f8e. That run ended SIGNOFF FAIL, because the pending list was not yet in place. Every row that failed in it is now listed in signoff/pending, and CI runs the same configuration with that list. Nothing here is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | met |
| time walk, 9 steps after trim | ±300 ps | 87 ps | 43 ps | 94 ps | met on the schematic; the extracted core is not drawn yet |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 252 ps | 233 ps | 351 ps | missed at ff_hot |
| input offset before trim, 30 seeds | σ 1 mV | σ 0.72 mV | | | met |
| residual offset after the search, 20 seeds | ±0.15 mV | −0.040 to +0.039 mV | | | met |
| arming threshold, 20 seeds | 1 to 4 mV | 1.19 to 3.60 mV | | | met |
| supply current at a steady baseline | 4.4 mA | 4.16 mA | | | met |
| bias start-up, ramp of 100 ns | 2 µs | 0.40 µs | 0.45 µs | 0.21 µs | met |
| model against transistors | 80 ps | | | | model not built |
| logic bench, reset test, flow | | | | | not built |

The project's own rows, printed by the same run: pulse errors with seeded noise on the baseline 0 at every corner; arming lead at 5 mV 1.25, 2.78 and 0.78 ns; crossing of FRAC − DEL at 5 mV 3.11, 3.70 and 2.62 ns; arming threshold without mismatch 2.42, 2.13 and 2.20 mV (tt, ss_cold, ff_hot). The stretch rows miss the 150 ps jitter at every corner and meet the 150 ps walk at every corner.

The walk curve at tt, from the same run (delay from pulse start to the OUT edge, and its deviation from the mean):

| Amplitude | 5 mV | 8.89 | 15.8 | 28.1 | 50 | 88.9 | 158 | 281 | 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | 8.372 | 8.339 | 8.318 | 8.286 | 8.262 | 8.249 | 8.237 | 8.241 | 8.254 |
| walk (ps) | +87 | +55 | +34 | +2 | −22 | −36 | −48 | −43 | −30 |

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
