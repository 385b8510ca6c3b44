# Walk window

A trimmed chip passes the walk row only while its residual b at the comparator stays inside a window around zero, because b moves the 5 mV edge by about b/K and the negative lobe stops pulling ZC low before the crossing when b is too negative. We measure that window on the nominal chip at tt, ss_cold and ff_hot with `make walk-window` and choose the walk adjustment from it.

## Bench

The target (cfdmeas/walkwindow.py) runs the channel bench's own search and sweep in a deck of its own, bench/walk.sp, and moves the balance after the search through the DAC's own units only, so IN, VBL and the arming path see exactly the channel bench's pulses (R28).

- The search runs at 27 °C and 1.8 V as in the channel bench, and the tester's code is fused with a shift of +1, 0 or −1 code.
- In the sweep, the bench's own sources drive the DAC's RND and WADJ pins, each high or low. The deck uses a copy of the channel level that the target writes from spice/cfd_channel.spice, in which those two pins are wired apart from the logic's outputs. During the search they follow the logic.
- The twelve combinations are the states 0 to 11 of the deck (`--at state=...`), one thread a run and two runs at a time.

b is counted as the trim bench reads the balance at the corner: the nominal chip's own residual at the corner in normal operation (trim bench, WADJ high) plus the injected steps. One code more lowers the balance by the step bench's step at the corner, RND raises it by half that step, and WADJ low takes out the wadj bench's step at the corner. The target runs those three benches on the nominal chip first. It writes build/walk_window/CORNER.csv (b_mv, walk_ps, lobe_ns, arm_lead_ns) and prints the edges of each corner's window, where the walk crosses ±300 ps by linear interpolation between the two neighbouring points, and their intersection.

## Table

The table is the final design: flat gain stages (stage gains note), the first stage with its L = 0.7 µm pair (first-stage gain note) and the walk adjustment of −0.0126 mV, on the nominal chip with the extracted ladder, divider and first stage, code 32 found at every corner. b counts the adjustment, so the edges do not depend on it.

| Corner | Code step | Adjustment step | Residual, WADJ high | Residual without the adjustment |
|---|---|---|---|---|
| tt | 0.1255 mV | −0.0127 mV | −0.0146 mV | −0.0019 mV |
| ss_cold | 0.1250 mV | −0.0126 mV | −0.0135 mV | −0.0009 mV |
| ff_hot | 0.1326 mV | −0.0132 mV | −0.0183 mV | −0.0051 mV |

| Code | RND | WADJ | b, tt | walk, tt | b, ss_cold | walk, ss_cold | b, ff_hot | walk, ff_hot |
|---|---|---|---|---|---|---|---|---|
| 33 | low | high | −0.140 mV | 470 ps | −0.139 mV | 341 ps | −0.151 mV | 608 ps |
| 33 | low | low | −0.128 mV | 406 ps | −0.126 mV | 282 ps | −0.138 mV | 500 ps |
| 33 | high | high | −0.077 mV | 185 ps | −0.076 mV | 92 ps | −0.085 mV | 239 ps |
| 33 | high | low | −0.065 mV | 132 ps | −0.063 mV | 60 ps | −0.071 mV | 179 ps |
| 32 | low | high | −0.015 mV | 49 ps | −0.014 mV | 102 ps | −0.018 mV | 59 ps |
| 32 | low | low | −0.002 mV | 90 ps | −0.001 mV | 126 ps | −0.005 mV | 89 ps |
| 32 | high | high | +0.048 mV | 225 ps | +0.049 mV | 241 ps | +0.048 mV | 250 ps |
| 32 | high | low | +0.061 mV | 254 ps | +0.062 mV | 266 ps | +0.061 mV | 290 ps |
| 31 | low | high | +0.111 mV | 373 ps | +0.112 mV | 368 ps | +0.114 mV | 433 ps |
| 31 | low | low | +0.124 mV | 399 ps | +0.124 mV | 390 ps | +0.128 mV | 467 ps |
| 31 | high | high | +0.174 mV | 505 ps | +0.174 mV | 483 ps | +0.181 mV | 593 ps |
| 31 | high | low | +0.186 mV | 526 ps | +0.187 mV | 505 ps | +0.194 mV | 623 ps |

No state gives a pulse error. The lobe is at least 1.54 ns (ff_hot, b = −0.151 mV) and the arming lead at least 1.01 ns (the same point).

| Corner | Lower edge | Upper edge | Width |
|---|---|---|---|
| tt | −0.1035 mV | +0.0800 mV | 0.184 mV |
| ss_cold | −0.1297 mV | +0.0782 mV | 0.208 mV |
| ff_hot | −0.0971 mV | +0.0650 mV | 0.162 mV |
| every corner | −0.0971 mV | +0.0650 mV | 0.162 mV |

The window moved twice on the way.

| Design | Every corner | Width | Centre of adjustment plus rounding | Margin beyond the rounding |
|---|---|---|---|---|
| before flat gains (commit 3e6e03f) | −0.1050 to +0.0333 mV | 0.138 mV | −0.0254 mV | 0.016 mV |
| flat gain stages (circuits of e0e1080) | −0.1041 to +0.0679 mV | 0.172 mV | −0.0126 mV | 0.0235 mV |
| final, with the first stage's L = 0.7 µm pair | −0.0971 to +0.0650 mV | 0.162 mV | −0.0109 mV | 0.0183 mV |

With flat gains the nominal chip's 5 mV edge at ff_hot is no longer late, so ff_hot's upper edge moved from +0.033 to +0.068 mV. The longer first-stage pair loads FRAC and DEL with 1.15 pF more, the crossing comes about 0.1 ns later, and the window narrows by 0.010 mV.

## Choice of the adjustment

The search rounds a chip to within half a step of its balance at 27 °C, and the adjustment moves that interval as a whole. The nominal chip's own residual at the corner without the adjustment is shared by every chip, so it is taken out of each corner's window before the windows are intersected. On the design with flat gain stages the adjustment plus the rounding had to lie between −0.0986 and +0.0734 mV, centred at −0.0126 mV, and we took −0.0125 mV, 0.10 of a code step (MUW at L = 19 µm). On the final design the same interval is −0.0920 to +0.0701 mV, centred at −0.0109 mV. The adjustment of −0.0126 mV at tt sits 0.0017 mV below that centre, which leaves 0.0166 mV on the lower side and 0.0200 mV on the upper, and we kept it: a move of 0.0017 mV is near the 0.003 mV by which the lower edge at ff_hot has moved between runs whose points were spaced differently, and it would take MUW to about L = 22 µm.

The first design of the adjustment took −0.025 mV from the window before flat gains, where the nominal chip's residual at ff_hot of −0.020 mV moved the centre. The centre of the plain intersection then was −0.036 mV.

## Budget of the window

Every term of a trimmed chip's residual beyond the rounding must fit in the 0.0166 mV below and 0.0200 mV above it, and the lower edge is also where the 5 mV lobe stops pulling ZC low well before the crossing (at ff_hot the lobe is 2.62 ns at b = −0.085 mV and 1.79 ns at −0.138 mV).

| Term | Size | Source |
|---|---|---|
| rounding of the search | ±0.0625 mV at tt, ±0.065 mV at ff_hot | half the code step |
| drift of the code fused at 27 °C | σ 0.024 mV at ss_cold, 0.023 mV at ff_hot | trim bench on 20 seeds, drift budget note |
| search noise, 50 µV rms at the comparator | σ 0.030 mV beyond the rounding | logic bench: residual σ 47 µV against the 36 µV of rounding alone (search noise note) |
| DAC step error | below what 20 seeds resolve on the schematic | trim bench residuals at 27 °C, which stay within half a step of their centre on the 20 seeds at every corner; the drawn array's step error is the trim DAC's own row, pending |
| bench's reading | 0.0023 mV | ramp error note |

The terms beyond the rounding add to about σ 0.039 mV, against a margin of 0.017 to 0.020 mV, so a fused code keeps the walk within ±300 ps at every corner only on a chip whose drift and search noise together stay within about half a sigma. The seeds rows see the drift but not the search noise, because the transistor benches run noiseless, and they pass on the 20 seeds. A chip calibrated at its operating temperature keeps only the rounding, the step error and the search noise, whose σ of 0.030 mV is still about 1.6 times the margin, so the search's own noise must fall too (more samples a bit) before every chip fits.

## On the extracted channel

With every leaf drawn, the same target on the channel from the leaves' merged extractions (`make walk-window JOBS=7` on commit b4a0f39, the walk adjustment still −0.0127 mV) gives the window below. The states run in the order of the table above, from code 33 with RND low and WADJ high down to code 31 with RND high and WADJ low, and no state gives a pulse error.

| b, tt | walk, tt | b, ss_cold | walk, ss_cold | b, ff_hot | walk, ff_hot |
|---|---|---|---|---|---|
| −0.141 mV | 477 ps | −0.140 mV | 399 ps | −0.150 mV | 1257 ps |
| −0.128 mV | 361 ps | −0.127 mV | 283 ps | −0.137 mV | 553 ps |
| −0.078 mV | 121 ps | −0.077 mV | 48 ps | −0.084 mV | 105 ps |
| −0.065 mV | 82 ps | −0.064 mV | 58 ps | −0.071 mV | 58 ps |
| −0.015 mV | 60 ps | −0.014 mV | 106 ps | −0.018 mV | 58 ps |
| −0.002 mV | 89 ps | −0.001 mV | 142 ps | −0.004 mV | 102 ps |
| +0.048 mV | 251 ps | +0.049 mV | 278 ps | +0.049 mV | 317 ps |
| +0.061 mV | 285 ps | +0.062 mV | 307 ps | +0.062 mV | 356 ps |
| +0.111 mV | 403 ps | +0.112 mV | 410 ps | +0.115 mV | 499 ps |
| +0.124 mV | 431 ps | +0.124 mV | 434 ps | +0.128 mV | 533 ps |
| +0.174 mV | 537 ps | +0.175 mV | 536 ps | +0.181 mV | 656 ps |
| +0.186 mV | 561 ps | +0.188 mV | 557 ps | +0.194 mV | 685 ps |

The windows are −0.1151 to +0.0672 mV at tt, −0.1290 to +0.0586 mV at ss_cold and −0.1070 to +0.0444 mV at ff_hot, so −0.1070 to +0.0444 mV at every corner. The rounding interval with the adjustment at the centre of that window is −0.1025 to +0.0489 mV with an adjustment of −0.0268 mV, which leaves 0.0128 mV either side. The walk adjustment note takes that step. The lobe is at least 1.01 ns (ff_hot, b = −0.150 mV) and the arming lead at least 1.47 ns at the same point.

## With the flat reference

On the channel with VBP from the bandgap core (flat reference note), the same target gives the windows below. Against the extracted channel's windows above, the edges moved by 0.005 mV at most (the lower edge at ff_hot).

| Design | tt | ss_cold | ff_hot | Adjustment at the centre | Margin |
|---|---|---|---|---|---|
| bandgap (commit d27790f) | −0.1177 to +0.0674 mV | −0.1301 to +0.0571 mV | −0.1121 to +0.0433 mV | −0.0298 mV | 0.0148 mV |
| bandgap, first-stage loads of 1097 µm² (commit 0802783) | −0.1164 to +0.0676 mV | −0.1283 to +0.0581 mV | −0.1112 to +0.0431 mV | −0.0295 mV | 0.0143 mV |
| bandgap, VBQ loop units at L = 2 µm (commit d778b8e, the channel today) | −0.1177 to +0.0677 mV | −0.1285 to +0.0600 mV | −0.1122 to +0.0425 mV | −0.0301 mV | 0.0149 mV |

At ff_hot the 5 mV edge's delay rises with b by 3 to 4 ns a millivolt away from zero and by 6 ns a millivolt across it, where ZC stops resting on the lobe's side before the pulse (lobe_ns from 4.1 to 6.6 ns). The window is therefore narrowest at ff_hot on both references, and a fused chip there keeps about 0.015 mV beyond its rounding against a drift of σ 0.015 to 0.026 mV. These come from `make walk-window JOBS=8` on d27790f and on d778b8e and `make walk-window JOBS=4` on 0802783. The last row is the design in the channel, and the walk adjustment sits at its centre (walk adjustment note).

## Runs

- `make walk-window JOBS=6` on commit 9030cbc: the table of the final design and its edges.
- `make walk-window JOBS=5` on commit 5c6bca9 (the circuits of e0e1080): the window with flat gain stages and the choice of −0.0125 mV.
- `make walk-window` on commit 3e6e03f: the window before flat gains and the first choice of −0.025 mV. It writes build/walk_window/tt.csv, ss_cold.csv and ff_hot.csv and runs 36 channel runs of about 45 s each at tt and about a minute at ss_cold, two at a time unless JOBS is set (about 25 minutes with the reference benches, 15 minutes at five).
- The first run: the same two `signoff sim` commands that the target runs, on commit 8e1c69a, and its report from `python3 -m cfdmeas.walkwindow --report-only` on commit 59e5f4c. The target itself first stopped after the reference benches, because signoff sim exits 1 for the missed step_corners row (pending), which it now accepts.
