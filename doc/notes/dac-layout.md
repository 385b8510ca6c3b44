# Trim DAC layout

cfd_trimdac is drawn by layout/cfd_trimdac.tcl from its schematic, which needed no change. The 65 unit sources (the 63 units of the binary groups, the fixed unit F and the rounding unit R) form one array of five rows by thirteen units in a single n-well. Each unit is one finger with the schematic's size (pfet_01v8, W = 1.585 µm, L = 4 µm). The steering switches and their inverters sit in eight slices to the right of the array, and MUW (L = 19 µm) has a row of its own above it. The cell measures 118.66 × 46.85 µm, of which the units' n-well with its tie ring takes 90.9 × 39.7 µm.

## Array

Two fingers share a 0.86 µm source strip, and the cells of two are parted by 0.28 µm breaks in the diffusion, so every finger lies on one 4.86 µm pitch and every unit has a drain strip of its own. Every unit then sees the same diffusion on both sides: its own drain edge on one, the shared source and the next finger on the other. Dummies surround the units:

- column 13 of every row, the partner of column 12 in its cell,
- one two-finger cell at either end of every row,
- a full row of dummies below the array and another above it.

A dummy's gate is contacted below its row onto its own strip, so the dummy is wholly on VDD and drops out of LVS. In the first cut the dummies' gates hung from the VBP bar like the units', and LVS failed with one pfet too many, because signoff's LVS drops a dummy only when its drain, gate and source share one net. The units' gates hang from a poly bar over each row, which meets VBP on li at the left.

Each drain falls on metal1 to a metal2 track in the channel under its row, one track for each net that the row holds. The tracks run to metal3 buses beside the well ring, and metal4 takes each bus to its slice. The fixed unit's track is TRN itself. Every source rises to a VDD track over an n-tap strip in the channel above its row, so the well is tied within about 2.5 µm of every unit.

## Assignment

Rows from the top, columns 0 to 12 from the left; digits are code bits.

| Row | Units | Bit 5 | Bit 4 | Bit 3 | Bit 2 | Bit 1 | Bit 0, F, R |
|---|---|---|---|---|---|---|---|
| 4 | `5345245555345` | 7 | 3 | 2 | 1 | | |
| 3 | `545R455543524` | 6 | 4 | 1 | 1 | | R |
| 2 | `5513450543155` | 6 | 2 | 2 | | 2 | bit 0 |
| 1 | `425345554F545` | 6 | 4 | 1 | 1 | | F |
| 0 | `5435555425435` | 7 | 3 | 2 | 1 | | |

Every group but bit 0 is made of pairs that mirror through the centre unit (row 2, column 6), and that unit is bit 0. A linear gradient across the array, in threshold, oxide, stress or temperature, moves a unit's current in proportion to its distance from the centre, so over a mirrored pair it cancels. Each group's current therefore keeps its binary weight to first order, and in particular at the 31 to 32 transition, where the 32 units of bit 5 replace the 31 of bits 0 to 4 and the largest step error would otherwise come from a gradient. F and R mirror each other. F only shifts the balance, which the trim takes out, and a gradient on R is a small part of its half step.

The pairs were dealt to the groups so that each group's second moments along x and y stay in proportion to its size, which also spreads bits 5 and 4 over every row, and so that no row holds more than five drain nets. That keeps each channel to at most six tracks with VDD.

## Figures

The dac bench (bench/dac.sp) steps the DAC through the 64 codes into the lower load halves of cfd_zcc_pre (res_high_po W = 17.2 µm, L = 15.3 µm from TRP and from TRN to VSS) from the schematic of cfd_bias. dnl_lsb is the largest deviation of one step from the mean step, in LSB. The pair's own current is left out, so the taps sit near 10 mV rather than 0.2 V, which moves a unit only through its output conductance. The locked row holds 20 seeds at tt, and the configuration's own row holds the same 20 seeds at every corner.

| Figure | Schematic | Extracted layout |
|---|---|---|
| DNL, nominal chip, tt | 0.0039 LSB | 0.0033 LSB |
| DNL, 20 seeds, tt | 0.052 to 0.220 LSB | 0.040 to 0.274 LSB |
| DNL, 20 seeds, ss_cold | 0.060 to 0.250 LSB | 0.046 to 0.314 LSB |
| DNL, 20 seeds, ff_hot | 0.044 to 0.190 LSB | 0.035 to 0.235 LSB |
| code step at tt | 0.1255 mV | 0.1257 mV |
| step_corners, ss_cold | +2.63 % | +2.64 % |
| step_corners, ff_hot | +1.22 % | +1.20 % |
| wadj_step, tt | −0.0127 mV | −0.0127 mV (−0.012695) |
| search_bias, tt | −0.0002 µV | +0.0113 µV |

The extraction reads every unit with its own mismatch draw, where the schematic draws each group once at its mult, so the seeds are other chips and only the spreads compare. Their worst cases stay under half of the 0.7 LSB limit. The step, its drift and the walk adjustment move by less than 0.2 % and 0.03 points, so the DAC rows of signoff/cfd.toml hold as before, and step_corners stays pending as it was.

The trim bench on four seeds of the whole channel with the extracted DAC meets every row that it feeds. The README's figures on 20 seeds with the DAC from its schematic put the residual at −0.063 to +0.028 mV at tt and −0.089 to +0.100 mV at ff_hot.

| Seed | Code | Residual, tt | Walk, tt | Residual, ff_hot | Drift, ff_hot | Walk, ff_hot | Arming lead, ff_hot | Lobe, ff_hot |
|---|---|---|---|---|---|---|---|---|
| 1 | 29 | −0.036 mV | 39 ps | −0.009 mV | +0.005 mV | 69 ps | 3.66 ns | 3.93 ns |
| 2 | 33 | −0.035 mV | 23 ps | −0.028 mV | +0.003 mV | 47 ps | 4.08 ns | 3.52 ns |
| 3 | 29 | −0.057 mV | 80 ps | −0.080 mV | −0.025 mV | 223 ps | 2.46 ns | 2.64 ns |
| 4 | 40 | +0.022 mV | 167 ps | +0.042 mV | +0.032 mV | 232 ps | 2.71 ns | 6.27 ns |

No seed gives a pulse error at either corner.

## Runs

All on the layout of fd60533, whose GDS the commit of this note leaves unchanged:

- `signoff run signoff/cfd_trimdac.toml -j 1`: DRC, LVS and LEF clean, both DNL rows met, SIGNOFF PASS.
- `signoff sim signoff/cfd_trimdac.toml dac --corner tt --samples 0 -j 1`, and the same with `--schematic`, for the nominal chip.
- `signoff sim signoff/cfd_trimdac.toml dac --corner tt` and `--corner ss_cold,ff_hot`, each with `--schematic`, for the schematic's seeds.
- `signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot`, `wadj --corner tt`, `interval --corner tt` and `trim --corner tt,ff_hot --samples 4 -j 2`, each run at one thread.

The schematic's channel figures are those of the README. The step bench at tt with the DAC from its schematic and the other drawn cells extracted (a scratch copy of signoff/cfd.toml without the DAC's [[cell]] entry) gives 0.12552 mV.

## Extraction in the channel

The channel benches simulate the DAC from its extraction with its parallel units merged by layout/merge_parallel.py (build/extracted/cfd_trimdac.merged.spice, `make layout`), as they do the two first stages. Each binary group becomes one instance, and so do the 61 dummies, which keeps one unit's w and l and counts the units with `mult` and `m`.

### Merged units

bench/finger_check.sp writes ten of the DAC's units (pfet_01v8, W = 1.585 µm, L = 4 µm) three ways: ten instances, one instance of W = 15.85 µm with nf = 10, and one of W = 1.585 µm with m = 10. One more unit, diode-connected on 0.5 µA, sets the gate, and the drains sit at 10 mV. It runs through `signoff sim`, and so with signoff's own .spiceinit and its `ngbehavior=hsa`, from a scratch copy of signoff/cfd_trimdac.toml that lists it as a bench (`signoff sim build/scratch/finger_check.toml finger_check --corner tt,ss_cold,ff_hot --samples 0 -j 2` at b18d35d). Each corner's process is read at −20, 27 and 85 °C at 1.8 V. The table gives the current of each merged device against the ten instances, which draw 0.502 µA a unit.

| Process | Temperature | nf = 10, summed W | m = 10 |
|---|---|---|---|
| tt | −20, 27, 85 °C | −0.0003 % | below 1e-10 % |
| ss | −20 °C | +1.224 % | below 1e-10 % |
| ss | 27 °C | +1.118 % | below 1e-10 % |
| ss | 85 °C | +1.020 % | below 1e-10 % |
| ff | −20 °C | −1.250 % | below 1e-10 % |
| ff | 27 °C | −1.142 % | below 1e-10 % |
| ff | 85 °C | −1.041 % | below 1e-10 % |

With `ngbehavior=hsa` the summed device is binned on W/nf, so it matches at tt, and without it it draws 16.7 % less at 27 °C (the tt run's own deck, run again by ngspice with SPICE_USERINIT_DIR at a copy of signoff's .spiceinit without that line). At ss and ff it misses by about 1 % even with hsa, because the kit adds the corner's threshold shift through a term that scales with the instance's own w (merged fingers note). That is what moved the step drift to +2.71 % at ss_cold and +1.26 % at ff_hot, in place of +2.64 % and +1.20 %, when the first merge summed W, and left tt where it was. With one unit's w and m the merged device equals its units at every corner and temperature.

On the dac bench, nominal chip (`signoff sim signoff/cfd_trimdac.toml dac --corner tt,ss_cold,ff_hot --samples 0` at b18d35d, and the same from scratch copies whose [[cell]] entry points `extracted` at the merged netlist, or at one made by the script of 149da7c):

| Netlist | DNL, tt | DNL, ss_cold | DNL, ff_hot | Step, tt | Step, ss_cold | Step, ff_hot |
|---|---|---|---|---|---|---|
| Magic's own | 0.0033 LSB | 0.0033 LSB | 0.0035 LSB | 686.49 µV | 654.55 µV | 728.89 µV |
| merged with m | 0.0033 LSB | 0.0033 LSB | 0.0035 LSB | 686.49 µV | 654.55 µV | 728.89 µV |
| merged with summed W | 0.0033 LSB | 0.0386 LSB | 0.0353 LSB | 686.49 µV | 660.67 µV | 723.78 µV |

The summed merge moved each group by its own fraction, so the nominal chip's DNL grew tenfold at ss_cold and ff_hot. On the whole channel the mended merge gives the step and offset benches of the unmerged extraction to every printed digit (merged fingers note).

### Figures with the merged extraction

At commit b18d35d, on the nominal chip (`signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot --samples 0 -j 2`, and `wadj` and `interval` at tt):

| Figure | DAC from its schematic (README) | Merged extraction |
|---|---|---|
| code step at tt | 0.1255 mV | 0.12571 mV |
| step_corners, ss_cold | +2.63 % | +2.729 % |
| step_corners, ff_hot | +1.22 % | +1.270 % |
| wadj_step, tt | −0.0127 mV | −0.012696 mV |
| search_bias, tt | −0.0002 µV | +0.0109 µV |

The step moves by +0.15 % and step_corners by up to 0.1 point, against 0.2 % and 0.03 points for Magic's netlist with the first stages merged the old way (Figures above). The rest comes from the first stages, whose fingers now merge without the summed width as well (merged fingers note). step_corners stays pending as before.

The trim bench on four seeds with the merged DAC (`signoff sim signoff/cfd.toml trim --corner tt --samples 4 -j 1` and `--corner ff_hot --samples 4 -j 2`) meets every row it feeds at both corners, and no seed gives a pulse error.

| Seed | Code, tt | Residual, tt | Walk, tt | Code, ff_hot | Residual, ff_hot | Drift, ff_hot | Walk, ff_hot | Arming lead, ff_hot | Lobe, ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 31 | −0.008 mV | 50 ps | 31 | −0.033 mV | −0.017 mV | 29 ps | 3.35 ns | 3.42 ns |
| 2 | 31 | +0.006 mV | 108 ps | 31 | +0.015 mV | 0.000 mV | 147 ps | 3.25 ns | 6.17 ns |
| 3 | 36 | −0.071 mV | 139 ps | 35 | +0.009 mV | −0.019 mV | 132 ps | 2.35 ns | 6.14 ns |
| 4 | 29 | +0.025 mV | 169 ps | 30 | −0.045 mV | +0.023 mV | 73 ps | 4.16 ns | 3.25 ns |

Each code is found at 27 °C and 1.8 V on the corner's process. These are other chips than those of the table above, since the merged netlist draws a threshold for each group where Magic's draws one for each unit.

### CPU time

Each pair below ran side by side at one thread, the DAC from its schematic in a scratch copy of signoff/cfd.toml without the DAC's [[cell]] entry, at commit b18d35d. User CPU time of the whole `signoff sim` command (`/usr/bin/time`), so each figure includes the extraction and matching of the drawn cells once:

| Run | DAC from its schematic | Merged extraction |
|---|---|---|
| step, tt | 114.3 s | 114.0 s |
| offset, tt, nominal chip | 18.1 s | 20.1 s |
| trim, tt, four seeds | 204.4 s | 205.4 s |

Magic's own netlist took the step bench at tt to about 4.0 minutes, and the merged one costs nothing measurable. The bench CPU time note has what this adds to CI.

## Shared drawing procs

The script's grid, paint, tap and pin procs are now in layout/device_procs.tcl, which it shares with cfd_zcc_pre and cfd_arm_pre. The cell's GDS, LEF and extraction are the same as before the move (note Arming preamplifier layout, section Shared drawing procs).
