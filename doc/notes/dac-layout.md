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

The figures above come from the channel simulating Magic's extraction as it is, one device for each unit. CI's channel benches keep the DAC from its schematic, because the extraction's CPU time on the 100 channel runs of CI does not fit within its 150 minutes, and signoff/pending lists that. Merging the fingers with layout/merge_parallel.py, as for the first stage, was tried and dropped. That script sums W into one device with nf fingers, and the step moved to +2.71 % at ss_cold and +1.26 % at ff_hot (0.12305 and 0.13022 mV at 27 °C and 1.8 V against 0.12199 and 0.13122 mV unmerged), while tt did not move. The step bench at tt takes about 4.0 minutes of CPU time on the extraction against 1.9 minutes with the DAC from its schematic, and dropping the 61 dummies from the netlist saves only a tenth of that.

## Shared drawing procs

The script's grid, paint, tap and pin procs are now in layout/device_procs.tcl, which cfd_zcc_pre and cfd_arm_pre share. The cell's GDS, LEF and extraction are the same as before the move (note Arming preamplifier layout, section Shared drawing procs).
