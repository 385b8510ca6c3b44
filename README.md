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

RESULTS_TABLE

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
