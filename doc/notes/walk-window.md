# Walk window

A trimmed chip passes the walk row only while its residual b at the comparator stays inside a window around zero, because b moves the 5 mV edge by about b/K and the negative lobe stops pulling ZC low before the crossing when b is too negative. We measure that window on the nominal chip at tt, ss_cold and ff_hot with `make walk-window` and choose the walk adjustment from it.

## Bench

The target (cfdmeas/walkwindow.py) runs the channel bench's own search and sweep in a deck of its own, bench/walk.sp, and moves the balance after the search through the DAC's own units only, so IN, VBL and the arming path see exactly the channel bench's pulses (R28).

- The search runs at 27 °C and 1.8 V as in the channel bench, and the tester's code is fused with a shift of +1, 0 or −1 code.
- In the sweep, the bench's own sources drive the DAC's RND and WADJ pins, each high or low. The deck uses a copy of the channel level that the target writes from spice/cfd_channel.spice, in which those two pins are wired apart from the logic's outputs. During the search they follow the logic.
- The twelve combinations are the states 0 to 11 of the deck (`--at state=...`), one thread a run and two runs at a time.

b is counted as the trim bench reads the balance at the corner: the nominal chip's own residual at the corner in normal operation (trim bench, WADJ high) plus the injected steps. One code more lowers the balance by the step bench's step at the corner, RND raises it by half that step, and WADJ low takes out the wadj bench's step at the corner. The target runs those three benches on the nominal chip first. It writes build/walk_window/CORNER.csv (b_mv, walk_ps, lobe_ns, arm_lead_ns) and prints the edges of each corner's window, where the walk crosses ±300 ps by linear interpolation between the two neighbouring points, and their intersection.

## Table

The table is the design with the flat gain stages (stage gains note): the nominal chip with the extracted ladder, divider and first stage, code 32 found at every corner, and the walk adjustment it was run with (−0.025 mV). b counts that adjustment, so the edges do not depend on it.

| Corner | Code step | Adjustment step | Residual, WADJ high | Residual without the adjustment |
|---|---|---|---|---|
| tt | 0.1250 mV | −0.0253 mV | −0.0274 mV | −0.0021 mV |
| ss_cold | 0.1265 mV | −0.0257 mV | −0.0266 mV | −0.0009 mV |
| ff_hot | 0.1309 mV | −0.0263 mV | −0.0317 mV | −0.0055 mV |

| Code | RND | WADJ | b, tt | walk, tt | b, ss_cold | walk, ss_cold | b, ff_hot | walk, ff_hot |
|---|---|---|---|---|---|---|---|---|
| 33 | low | high | −0.153 mV | 504 ps | −0.153 mV | 401 ps | −0.163 mV | 659 ps |
| 33 | low | low | −0.127 mV | 375 ps | −0.127 mV | 271 ps | −0.136 mV | 453 ps |
| 33 | high | high | −0.090 mV | 214 ps | −0.090 mV | 128 ps | −0.097 mV | 267 ps |
| 33 | high | low | −0.065 mV | 115 ps | −0.064 mV | 63 ps | −0.071 mV | 153 ps |
| 32 | low | high | −0.027 mV | 42 ps | −0.027 mV | 97 ps | −0.032 mV | 45 ps |
| 32 | low | low | −0.002 mV | 91 ps | −0.001 mV | 128 ps | −0.006 mV | 89 ps |
| 32 | high | high | +0.035 mV | 192 ps | +0.037 mV | 211 ps | +0.034 mV | 204 ps |
| 32 | high | low | +0.060 mV | 256 ps | +0.062 mV | 266 ps | +0.060 mV | 279 ps |
| 31 | low | high | +0.098 mV | 340 ps | +0.100 mV | 341 ps | +0.099 mV | 384 ps |
| 31 | low | low | +0.123 mV | 399 ps | +0.126 mV | 390 ps | +0.126 mV | 452 ps |
| 31 | high | high | +0.160 mV | 472 ps | +0.163 mV | 459 ps | +0.165 mV | 546 ps |
| 31 | high | low | +0.185 mV | 523 ps | +0.189 mV | 503 ps | +0.191 mV | 605 ps |

No state gives a pulse error. The lobe is at least 1.42 ns (ff_hot, b = −0.163 mV) and the arming lead at least 0.81 ns (the same point).

| Corner | Lower edge | Upper edge | Width |
|---|---|---|---|
| tt | −0.1098 mV | +0.0799 mV | 0.190 mV |
| ss_cold | −0.1330 mV | +0.0793 mV | 0.212 mV |
| ff_hot | −0.1041 mV | +0.0679 mV | 0.172 mV |
| every corner | −0.1041 mV | +0.0679 mV | 0.172 mV |

Flat gains moved the window. Before them (commit 3e6e03f, the first design of the walk adjustment) the corners gave −0.1075 to +0.0790 mV at tt, −0.1050 to +0.1293 mV at ss_cold and −0.1210 to +0.0333 mV at ff_hot, so the intersection was −0.1050 to +0.0333 mV, 0.138 mV wide, and ff_hot set its upper edge. With flat gains the nominal chip's 5 mV edge at ff_hot is no longer late, and the intersection is 0.172 mV wide.

## Choice of the adjustment

The search rounds a chip to within half a step of its balance at 27 °C, and the adjustment moves that interval as a whole. The nominal chip's own residual at the corner without the adjustment (−0.0021, −0.0009 and −0.0055 mV) is shared by every chip, so it is taken out of each corner's window before the windows are intersected. The adjustment plus the rounding must then lie between −0.0986 and +0.0734 mV, with the centre at −0.0126 mV, which leaves 0.0235 mV beyond the rounding on either side. We take −0.0125 mV, 0.10 of a code step. MUW at L = 19 µm gives −0.0126, −0.0128 and −0.0131 mV at tt, ss_cold and ff_hot (`signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot`).

The first design of the adjustment took −0.025 mV from the window before flat gains, where the nominal chip's residual at ff_hot of −0.020 mV moved the centre. The centre of the plain intersection then was −0.036 mV.

## Budget of the window

Every term of a trimmed chip's residual beyond the rounding must fit in the 0.0235 mV on either side, and the lower edge is also where the 5 mV lobe stops pulling ZC low well before the crossing (at ff_hot the lobe is 2.47 ns at b = −0.097 mV and 1.89 ns at −0.136 mV).

| Term | Size | Source |
|---|---|---|
| rounding of the search | ±0.0625 mV at tt, ±0.065 mV at ff_hot | half the code step |
| drift of the code fused at 27 °C | σ 0.024 mV at ss_cold, 0.023 mV at ff_hot | trim bench on 20 seeds, drift budget note |
| search noise, 50 µV rms at the comparator | σ 0.030 mV beyond the rounding | logic bench: residual σ 47 µV against the 36 µV of rounding alone (search noise note) |
| DAC step error | below what 20 seeds resolve on the schematic | trim bench residuals at 27 °C, which stay within half a step of their centre on the 20 seeds at every corner; the drawn array's step error is the trim DAC's own row, pending |
| bench's reading | 0.0023 mV | ramp error note |

The terms beyond the rounding add to about σ 0.039 mV, against a margin of 0.0235 mV, so a fused code keeps the walk within ±300 ps at every corner only on a chip whose drift and search noise together stay within about 0.6 sigma. The seeds rows see the drift but not the search noise, because the transistor benches run noiseless, and they pass on the 20 seeds. A chip calibrated at its operating temperature keeps only the rounding, the step error and the search noise, which is still about 1.3 times the margin, so the search's own noise must fall too (more samples a bit) before every chip fits.

## Runs

- `make walk-window JOBS=5` on commit 5c6bca9 (the circuits of e0e1080): the table, the edges and the choice of −0.0125 mV.
- `make walk-window` on commit 3e6e03f: the window before flat gains and the first choice of −0.025 mV. It writes build/walk_window/tt.csv, ss_cold.csv and ff_hot.csv and runs 36 channel runs of about 45 s each at tt and about a minute at ss_cold, two at a time unless JOBS is set (about 25 minutes with the reference benches, 15 minutes at five).
- The first run: the same two `signoff sim` commands that the target runs, on commit 8e1c69a, and its report from `python3 -m cfdmeas.walkwindow --report-only` on commit 59e5f4c. The target itself first stopped after the reference benches, because signoff sim exits 1 for the missed step_corners row (pending), which it now accepts.
