# Walk window

A trimmed chip passes the walk row only while its residual b at the comparator stays inside a window around zero, because b moves the 5 mV edge by about b/K and the negative lobe stops pulling ZC low before the crossing when b is too negative. We measure that window on the nominal chip at tt, ss_cold and ff_hot with `make walk-window` and choose the walk adjustment from it.

## Bench

The target (cfdmeas/walkwindow.py) runs the channel bench's own search and sweep in a deck of its own, bench/walk.sp, and moves the balance after the search through the DAC's own units only, so IN, VBL and the arming path see exactly the channel bench's pulses (R28).

- The search runs at 27 °C and 1.8 V as in the channel bench, and the tester's code is fused with a shift of +1, 0 or −1 code.
- In the sweep, the bench's own sources drive the DAC's RND and WADJ pins, each high or low. The deck uses a copy of the channel level that the target writes from spice/cfd_channel.spice, in which those two pins are wired apart from the logic's outputs. During the search they follow the logic.
- The twelve combinations are the states 0 to 11 of the deck (`--at state=...`), one thread a run and two runs at a time.

b is counted as the trim bench reads the balance at the corner: the nominal chip's own residual at the corner in normal operation (trim bench, WADJ high) plus the injected steps. One code more lowers the balance by the step bench's step at the corner, RND raises it by half that step, and WADJ low takes out the wadj bench's step at the corner. The target runs those three benches on the nominal chip first. It writes build/walk_window/CORNER.csv (b_mv, walk_ps, lobe_ns, arm_lead_ns) and prints the edges of each corner's window, where the walk crosses ±300 ps by linear interpolation between the two neighbouring points, and their intersection.

## Table

Nominal chip with the extracted ladder, divider and first stage, code 32 found at every corner, walk adjustment −0.025 mV.

| Corner | Code step | Adjustment step | Residual, WADJ high | Residual without the adjustment |
|---|---|---|---|---|
| tt | 0.1250 mV | −0.0253 mV | −0.0268 mV | −0.0015 mV |
| ss_cold | 0.1265 mV | −0.0258 mV | −0.0256 mV | +0.0003 mV |
| ff_hot | 0.1309 mV | −0.0263 mV | −0.0463 mV | −0.0200 mV |

| Code | RND | WADJ | b, tt | walk, tt | b, ss_cold | walk, ss_cold | b, ff_hot | walk, ff_hot |
|---|---|---|---|---|---|---|---|---|
| 33 | low | high | −0.152 mV | 534 ps | −0.152 mV | 532 ps | −0.177 mV | 1581 ps |
| 33 | low | low | −0.127 mV | 385 ps | −0.126 mV | 386 ps | −0.151 mV | 508 ps |
| 33 | high | high | −0.089 mV | 219 ps | −0.089 mV | 234 ps | −0.112 mV | 236 ps |
| 33 | high | low | −0.064 mV | 119 ps | −0.063 mV | 151 ps | −0.085 mV | 122 ps |
| 32 | low | high | −0.027 mV | 70 ps | −0.026 mV | 49 ps | −0.046 mV | 108 ps |
| 32 | low | low | −0.002 mV | 96 ps | +0.000 mV | 30 ps | −0.020 mV | 138 ps |
| 32 | high | high | +0.036 mV | 193 ps | +0.038 mV | 115 ps | +0.019 mV | 258 ps |
| 32 | high | low | +0.061 mV | 257 ps | +0.064 mV | 171 ps | +0.045 mV | 336 ps |
| 31 | low | high | +0.098 mV | 347 ps | +0.101 mV | 245 ps | +0.085 mV | 439 ps |
| 31 | low | low | +0.124 mV | 402 ps | +0.127 mV | 295 ps | +0.111 mV | 506 ps |
| 31 | high | high | +0.161 mV | 480 ps | +0.164 mV | 368 ps | +0.150 mV | 600 ps |
| 31 | high | low | +0.186 mV | 528 ps | +0.190 mV | 413 ps | +0.176 mV | 657 ps |

Code 32 with RND low and WADJ high is normal operation. No state gives a pulse error. A positive b makes the 5 mV edge late, a negative b makes it early. At the most negative b the lobe shrinks (ZC low 2.11, 2.68 and 0.21 ns before the 5 mV crossing at tt, ss_cold and ff_hot), and at ff_hot, b = −0.177 mV, ZC no longer falls before the crossing, so the 5 mV edge comes 1.6 ns early and the arming lead has no value. Everywhere else the lead is at least 1.19 ns (ff_hot) and the lobe at least 1.51 ns.

| Corner | Lower edge | Upper edge | Width |
|---|---|---|---|
| tt | −0.1075 mV | +0.0790 mV | 0.187 mV |
| ss_cold | −0.1050 mV | +0.1293 mV | 0.234 mV |
| ff_hot | −0.1210 mV | +0.0333 mV | 0.154 mV |
| every corner | −0.1050 mV | +0.0333 mV | 0.138 mV |

The edges agree within 0.003 mV with the architecture's table, which moved b with the VBL source (−0.107 to +0.035 mV at every corner), so on the nominal chip the VBL step did not set them. An earlier run of the same target with the first cut's adjustment of −0.036 mV (commit 8e1c69a) put its points elsewhere and gave −0.1078 to +0.0791 mV at tt, −0.1059 to +0.1290 mV at ss_cold and −0.1242 to +0.0334 mV at ff_hot. The lower edge at ff_hot differs by 0.003 mV between the two runs, because the walk curve bends there and the points of this run lie 0.039 mV apart around it, against 0.028 mV in the first. The first run had a point at −0.1231 mV with 292 ps, so its −0.1242 mV is the closer estimate.

## Choice of the adjustment

The search rounds a chip to within half a step of its balance at 27 °C, and the adjustment moves that interval as a whole. The nominal chip's own residual at the corner without the adjustment (−0.0015, +0.0003 and −0.0200 mV) is shared by every chip, so it is taken out of each corner's window before the windows are intersected. The adjustment plus the rounding must then lie between −0.1010 and +0.0533 mV in this run (−0.1042 and +0.0534 mV in the first), with the centre at −0.0238 mV (−0.0254 mV). We take −0.025 mV, 0.20 of a code step, which leaves 0.015 to 0.016 mV beyond the rounding on either side at ff_hot for the step error, the search noise, the bench's error and the drift.

The centre of the plain intersection, −0.036 mV, would put the rounding interval 0.005 mV inside the lower edge at ff_hot, because every chip is 0.020 mV lower there than at 27 °C. The design review's R33 counted on about −0.025 mV as well.

## Runs

- `make walk-window` on commit 3e6e03f: the table, the edges and the choice. It writes build/walk_window/tt.csv, ss_cold.csv and ff_hot.csv and runs 36 channel runs of about 45 s each at tt and about a minute at ss_cold, two at a time (about 25 minutes with the reference benches).
- The first run: the same two `signoff sim` commands that the target runs, on commit 8e1c69a, and its report from `python3 -m cfdmeas.walkwindow --report-only` on commit 59e5f4c. The target itself first stopped after the reference benches, because signoff sim exits 1 for the missed step_corners row (pending), which it now accepts.
