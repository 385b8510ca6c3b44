# First-stage gain over the corners

The first stage, cfd_zcc_pre, now has an L = 0.7 µm pair, a tail of 126 VBQ units and slightly shorter loads. Its gain holds within −2.9 and −3.2 % of its tt value at ss_cold and ff_hot on the extracted cell, against −2.1 and −6.4 % before, and its pole and DAC step stay where they were. The tt gain rises from 4.531 to 4.714.

| Part | Before | Now | Reason |
|---|---|---|---|
| pair | pfet_01v8_lvt W=600 L=0.5 nf=20 a half, 600 µm² a device | W=660 L=0.7 nf=22 a half, 924 µm² a device | output resistance at ff_hot, gm kept near 8.7 mS |
| tail | 120 pfet_01v8 units W=4 L=1 on VBQ, 1.34 mA | 126 units, 1.40 mA | the longer pair's gm back to that of L = 0.5, so the DAC step stays |
| loads | res_high_po W=17.2 L=16.1, two a side | W=17.2 L=15.3 | the drop stays 0.45 V at tt with the larger tail |
| C2, C3 (output to VSS) | 5.5 × 5.5 µm MIM | 3 × 3 µm MIM | pole back near 400 MHz |
| C1 (across) | 4 × 4 µm MIM | unchanged | |

The bodies stay on TAIL in the pair's own n-well, and the layout keeps its floor plan.

## Cause

The constant-gm VBQ loop holds the pair's gm·R within about 1 % from tt to ff_hot, but the pair's output resistance sits in parallel with the loads. At ff_hot the tail current is 1.44 times that at tt and the loads are 12 % lower, so the drop across them rises from 0.45 to 0.57 V while VSG falls from 0.47 to 0.33 V. The pair keeps only 0.36 V across it, and its output resistance falls from 3.7 to 2.6 times the loads. The ratio falls with temperature even at a constant VSD, because gm·ro in weak inversion goes as VA/(n·kT/q).

Against tt, the output resistance moves the gain by +4.0 % at ss_cold, where the pair keeps 0.86 V, and by −7.8 % at ff_hot. At ss_cold the loop's gm·RQ is 4.4 % low at −20 °C and the pair gives a further 1.9 % against the loop's units. Both corners therefore lie below tt, and a fix must raise ff_hot without taking ss_cold further down.

Operating point of the schematic in the gains bench, nominal chip:

| Figure | before, tt | ss_cold | ff_hot | now, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pair gm, a side | 8.75 mS | 7.37 mS | 10.08 mS | 8.71 mS | 7.45 mS | 9.96 mS |
| gm·R | 5.89 | 5.56 | 5.96 | 5.60 | 5.36 | 5.61 |
| ro / R | 3.7 | 4.4 | 2.6 | 6.2 | 6.9 | 4.8 |
| VSD of the pair | 0.62 V | 0.86 V | 0.36 V | 0.69 V | 0.92 V | 0.43 V |
| VSD of the tail (vdsat) | 0.72 V | 0.49 V (0.21) | 0.96 V | 0.66 V | 0.44 V (0.21) | 0.89 V |

At ss_cold the input at 0.6 V, VSG of 0.67 V and the tail's 0.44 V fill the 1.71 V supply, and the tail keeps 0.23 V above its vdsat. At ff_hot the pair's VSD of 0.43 V is 0.26 V above its vdsat.

## Attempts

Each line is the gains bench at the three corners on the schematic of the first stage (a scratch copy of the `signoff sim signoff/cfd.toml gains` decks with the cell replaced), loads as before unless given. The deviations are from the same design's tt gain. The step and jitter figures of the attempts come from `signoff sim ... --schematic` with the attempt's netlist, against the same benches on the schematic before (step drift +3.71 and +1.24 %).

| Design | gain, tt | ss_cold | ff_hot | other figures |
|---|---|---|---|---|
| before, W=600 L=0.5 | 4.528 | −2.4 % | −6.4 % | pole 515 MHz on the schematic |
| W=600 L=0.6 | 4.616 | −3.1 % | −4.1 % | |
| W=600 L=0.7 | 4.662 | −3.0 % | −3.3 % | gm −6.2 %, step at 27 °C +5.7 %, step drift +2.57 and +1.36 %; gate 2.66 pF a side against 1.75 pF; jitter 179 and 205 ps at tt and ff_hot against 171 and 195 ps |
| W=520 L=0.7 | 4.526 | −2.3 % | −3.9 % | gate 2.39 pF; jitter 182 and 207 ps |
| W=430 L=0.7 (600 µm²), loads L=17.0 | 4.531 | −1.2 % | −6.0 % | the denser pair's gm·R falls 2.2 % at ff_hot |
| W=600 L=0.8 | 4.674 | −2.6 % | −3.2 % | gate 3.16 pF |
| W=600 L=1.0, loads L=15.7 | 4.531 | −1.6 % | −2.9 % | gate 4.22 pF |
| bodies on VDD, W=600 L=0.5, loads L=14.9 | 4.540 | −4.1 % | +0.6 % | stage 2 −6.0 % at ff_hot |
| bodies on VDD, W=430 L=0.7, loads L=15.7 | 4.539 | −3.7 % | −0.3 % | stage 2 −4.7 % at ff_hot |
| W=800 L=0.7, loads L=14.6 | 4.548 | −4.7 % | −0.3 % | output at 0.41 V, stage 2 −6.3 % at ff_hot |
| W=600 L=0.7, 128 units, loads L=15.0 | 4.598 | −2.7 % | −3.6 % | gm −1.5 % |
| W=660 L=0.7, 126 units, loads L=15.3 (kept) | 4.711 | −3.3 % | −3.1 % | gm −0.4 %, gate 2.90 pF |

What the attempts show:

- The longer pair raises the output resistance by 1.6 to 1.8 times at L = 0.7 µm and takes most of the ff_hot loss away. Beyond L = 0.7 µm the gain comes slowly and the gate capacitance grows with the area.
- A narrower pair at the same area runs denser, and its gm·R then falls at ff_hot, which undoes the longer channel.
- The next stage's gain at ff_hot follows this stage's output common mode, because the cfd_gain pair's VSD rises with its gate. An output below about 0.45 V at tt takes stage 2 past −5 % at ff_hot, so the loads are not cut to lower the drop.
- Bodies on VDD add a body effect that raises VSD at ff_hot most, where VSB is largest, and flatten ff_hot. They take ss_cold to −4 % and leave the pair's own well on TAIL that the architecture asks for, so they were dropped.
- The longer pair loses gm at a given current, and the DAC step is the unit current over that gm. Six more tail units give it back, and the loads are shortened so that the drop stays 0.45 V.

## Runs

The design was run on the extracted cell, with `make all` rebuilding the layout, its extraction and the merged netlist. The column before comes from the same benches on the merged state (commit e0e1080), rebuilt in a scratch copy of the tree.

| Bench | before, tt | ss_cold | ff_hot | now, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| gains, first stage | 4.531 | −2.1 % | −6.4 % | 4.714 | −2.9 % | −3.2 % |
| gains, worst cfd_gain stage against its design value | 0.0 % | −4.4 % | −4.1 % | 0.0 % | −4.4 % | −4.1 % |
| gains, bw1_mhz | 399 | 345 | 482 | 399 | 351 | 470 |
| channel, walk_ps | 42 | 97 | 45 | 36 | 91 | 44 |
| channel, pulse errors | 0 | 0 | 0 | 0 | 0 | 0 |
| channel, crossing_ns | 3.97 | 4.50 | 3.52 | 4.08 | 4.60 | 3.61 |
| channel, arm_lead_ns | 4.16 | 7.30 | 1.65 | 4.30 | 7.40 | 1.79 |
| channel, vsd_pre_mv | 624 | 864 | 360 | 686 | 918 | 428 |
| jitter_ps | 161 | 123 | 190 | 165 | 126 | 196 |
| supply, idd_ma | 4.04 | | | 4.10 | | |
| step, step_search_mv | 0.1250 | | | 0.1255 | | |
| step, step_drift_pct | | +3.63 % | +1.21 % | | +2.63 % | +1.22 % |
| offset, 30 seeds | σ 0.668 mV | | | σ 0.727 mV | | |
| pre_offset (signoff/cfd_zcc_pre.toml), 30 seeds | σ 0.660 mV | | | σ 0.426 mV | | |
| model, error_ps and model_arm_lead_ns | 36.9 ps, 4.37 ns | | | 33.6 ps, 4.36 ns | | |

Commands: `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot -j 2` for gains, channel, jitter and step, `--corner tt` for supply and model, `--corner tt --samples 30` for offset, and `signoff run signoff/cfd_zcc_pre.toml`, which passes DRC, LVS, extraction and its row. The before column of jitter, supply, offset, pre_offset and model is from the stage gains note, the rest from the scratch copy.

The first stage's gain rises from 4.531 to 4.714 at tt, because the output resistance that the longer pair adds is kept, so the gains bench's design value for stage 1 must move to the new tt gain. Against the old value the stage reads +4.0, +1.0 and +0.7 %.

The mismatch draws follow the order of the extracted netlist, which Magic renumbers with the drawing, so the offset seeds are other chips than before and only their statistics compare. A sigma from 30 seeds carries about 13 % of its own, so the full comparator's 0.727 against 0.668 mV is not resolved, The first stage alone falls from 0.660 to 0.426 mV. The pair's area alone gives 0.81 times, and the rest (the next stage's offset over the higher gain, and the other draws) was not separated.

The trim bench on 10 seeds (`signoff sim signoff/cfd.toml trim --corner ss_cold,ff_hot --samples 10 -j 2`) gives a drift from 27 °C and 1.8 V of σ 0.022 mV at ss_cold (−0.044 to +0.044 mV) and σ 0.024 mV at ff_hot (−0.052 to +0.032 mV), against σ 0.021 and 0.038 mV in the stage gains note. Those seeds are other chips, and a sigma from 10 seeds carries about 23 % of its own, so only the fall at ff_hot is a likely change. The residual at the corner, walk adjustment included, lies between −0.113 and +0.011 mV at ss_cold and between −0.104 and +0.014 mV at ff_hot, within the ±0.15 mV of its row, and 3 of the 20 seed runs lie outside the ±0.035 mV of the drift row, which these seeds therefore miss. The trim bench was not rerun on the design before.

## What it costs

- The pair's gate grows from 1.75 to 2.90 pF a side, which loads FRAC and DEL. The crossing of FRAC − DEL moves about 0.1 ns later at every corner, and at tt it now lies at 4.08 ns, past the 4.0 ns of the stretch row crossing. Retuning the ladder to cross about 0.1 ns earlier would give it back. The jitter rises by 3 to 6 ps.
- The supply current rises by 0.06 mA to 4.10 mA.
- The cell grows from 78 × 127 µm to 103 × 123 µm, because each pair row carries 92 fingers of 0.7 µm.

## Layout

The script is layout/cfd_zcc_pre.tcl with the new sizes. The pair keeps its two rows of 92 gate fingers of 15 µm (each half of 22 fingers drawn as 44, and two dummy fingers at each end), its own n-well on TAIL and the gate and drain crossings of the cross-quad. The tail array has three rows of 42 units. The loads keep their cross-quad with TRP and TRN crossing between the rows, and C2 and C3 are smaller MIM squares in the same places.

| Cell | Area |
|---|---|
| cfd_zcc_pre | 103 × 123 µm (12 626 µm²) |

The extraction puts 53 fF of wiring between each input and the opposite output (39 fF before), which the Miller effect multiplies by the stage gain.

## Shared drawing procs

The script's drawing procs, the input pair and the tail rows are now drawn by layout/device_procs.tcl, which cfd_arm_pre and cfd_trimdac share. The cell's GDS, LEF and extraction are the same as before the move (note Arming preamplifier layout, section Shared drawing procs).
