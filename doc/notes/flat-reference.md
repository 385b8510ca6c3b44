# Flat reference for VBP

VBP sets the DAC's unit, the walk adjustment's unit and the arming preamplifier's designed offset, hysteresis and cascode bias. Its current is the threshold step between nfet_01v8 and nfet_01v8_lvt across R1, which moves with each flavour's own global threshold shift, and the kit's statistics draw that shift with σ 6 mV for either nfet while no corner shows it: ±3σ of the step moved VBP's current by −18 % and +18 % on the nominal chip, and with it the code step and the arming threshold (process spread note). This note describes a current-mode bandgap core on the kit's vertical PNP that takes its place, with the tails of cfd_arm_gain, cfd_d2s and cfd_arm_d2s on a new output VBT.

The core is in the channel. It took three attempts, because the trim bench's fused seeds at the temperature extremes sit close to the edge of their walk window (R46), and a flat step exposed a drift that the old reference's rising step had cancelled:

- The first cell (commit 01e3d81) met every row but seeds_walk, where seed 19 walked 329 ps at ff_hot (section Seed 19 at ff_hot).
- The first stage's loads at four times their area with the adjustment at the window's centre (commit 2c8e73e) met ff_hot and missed at ss_cold (section Second attempt).
- The VBQ loop's units at L = 2 µm, so that the first stage's gain no longer follows the supply, with R1 and R2 chosen again for a flat step on that loop (section In the channel) holds every row that was met, takes step_corners and every flavour row of the nfet step into the met rows, and halves the drift's code-following term at ss_cold.

Every figure names its commit, and cfd_bias is from its extraction in all of them.

## In the channel

Commit 41b5b61 puts the core in the channel with these changes against the first cell:

| Part | First cell | In the channel | Why |
|---|---|---|---|
| MQ1 to MQ5 (VBQ loop units) | pfet_01v8_lvt W = 30 µm, L = 0.5 µm | W = 120 µm in eight fingers, L = 2 µm | the short units' channel-length modulation made the first stage's gm and gain follow the supply (section What sets the drift at ss_cold) |
| RQ | 1.41 × 29.3 µm | 1.41 × 23.1 µm | keeps the loop's current with the longer units (step drift note, attempt 1) |
| R1 | 1.41 × 60.7 µm | 1.41 × 76.7 µm | the PTAT share that makes the step flat on the new loop |
| R2A, R2B | eight of 55.0 and 52.8 µm | eight of 48.9 and 46.9 µm | the same current at tt, R2B still 4 % short |
| MUW | L = 9 µm | L = 8 µm | the walk adjustment at the window's centre, −0.0301 mV |
| MO (cfd_arm_pre) | W = 12.1 µm, L = 4 µm | W = 12.1 µm, L = 3.7 µm | 8 % more offset current, which puts the arming threshold back near 2.5 mV at tt and keeps the low edge at ff_hot above 1 mV |

The step moves +0.16 % at ss_cold and +0.27 % at ff_hot from its 27 °C, 1.8 V value (0.1249, 0.1246 and 0.1263 mV at tt, ss_cold and ff_hot), against +0.59 and +0.63 % on the first cell. The walk window (`make walk-window JOBS=8` on the circuits of d778b8e) is −0.1177 to +0.0677 mV at tt, −0.1285 to +0.0600 mV at ss_cold and −0.1122 to +0.0425 mV at ff_hot, centred by an adjustment of −0.0301 mV with 0.0149 mV beyond the rounding, and the wadj bench reads −0.0300 mV at tt. The trim bench on the committed draw (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 8` on d778b8e, the same circuits but MO):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk, worst seed | 191 ps (seed 11) | 270 ps (seed 3) | 253 ps (seed 5) |
| drift, σ and range | | 0.018 mV, −0.035 to +0.032 mV | 0.015 mV, −0.031 to +0.016 mV |
| drift against c − 32 | | +0.0024 mV a code (correlation 0.65) | +0.0011 mV a code |

One seed of 40 drifts 0.0002 mV past the drift row's 0.035 mV, against 5 of 40 on the first cell and 8 of 40 on the threshold-step channel. The larger cell draws the mismatch again, so these are other chips than the first cell's. On another draw (`--seed 2`, ss_cold and ff_hot) 1 of 40 fused chips walks past 300 ps (311 ps at ff_hot, residual +0.044 mV), against 3 of 40 for the threshold-step channel on its own second draw, and the drift's σ is 0.021 and 0.018 mV against 0.026 and 0.026 mV.

The arming threshold of the nominal chip was 2.383, 2.361 and 2.086 mV at tt, ss_cold and ff_hot with the longer loop units, 0.02 to 0.08 mV below the first cell's, and the low edge at ff_hot read 0.98 mV against the arm_edge rows' 1 mV. MO at L = 3.7 µm raises it to 2.564, 2.539 and 2.268 mV. On 60 seeds (`make arming-edges SEEDS=60 FLAVOUR_TERM=no` on 41b5b61) the spread is 2.513 ± 0.308, 2.489 ± 0.309 and 2.221 ± 0.335 mV, with edges of 1.217 and 3.225 mV at ff_hot, and the arm_edge bench meets every row at both edges of every corner (threshold at least 1.220 mV, release 0.743 mV, lead 0.44 ns at ff_hot's high edge, ARM_D hold 3.54 ns at ss_cold's high edge, walk at most 91 ps).

## Circuit

Two branches share one pfet_01v8_lvt mirror (MPA1 and MPA2 in branch A, the diode MPB1 and MPB2 in branch B) and one nfet_01v8_lvt pair (the diode MNA1 and MNA2, with MNB1 and MNB2 on its gate). The pair's sources sit on the two emitter nodes:

- EA carries QA, one PNP, and R2A to VSS.
- EB carries R1 in series with QB1 to QB8 (node EB1), and R2B to VSS.

With equal branch currents and a matched pair, EA and EB sit at one voltage, so QA and the eight QB run at equal current with UT ln 8 across R1, and each branch carries

I = VBE/R2 + UT ln 8 / R1.

MPO1 and MPO2 copy one branch into MN1, the VBN diode. MN2 to MN5 sink VBP's four diode units MP1 to MP4, which are kept as before (pfet_01v8 W = 4 µm, L = 1 µm, about 10 µA each at tt), and MNT1 to MNT4 sink VBT's four units MT1 to MT4 of the same size. Every mirror is of one flavour, so a global threshold shift of any flavour moves both sides of it alike.

The input-referred code step is the DAC unit over the first stage's gm. The VBQ loop makes that gm follow 1/RQ, and the unit follows VBE/R2 + UT ln 8 / R1. R1, R2A, R2B and RQ are res_high_po strips of one width (1.41 µm), in one array, so the step goes as (VBE + (R2/R1) UT ln 8) times a ratio of like resistors, a bandgap voltage that R2/R1 sets flat.

### Loop gain and the low state

The loop closes through the nfet diode in branch A and the pfet diode in branch B. Its gain is (ZA + 1/gm)/(ZB + 1/gm), with ZA = R2A ∥ re at EA and ZB = R2B ∥ (R1 + re) at EB, and re the emitter resistance of one side. At the working point ZB > ZA, so the gain is below one and the point is stable. While the PNPs carry nothing, both nodes see only R2, and with R2A = R2B the gain is one and the operating point solver found states with EA at 0.35 to 0.56 V and no current in the PNPs. R2B is therefore drawn 4 % shorter than R2A. Wherever the PNPs are off the gain is then R2A/R2B = 1.04, the loop leaves that region by itself, and only the zero state needs the start-up branch.

### Start-up

MS3 (pfet_01v8 W = 0.42 µm, L = 8 µm, gate on VSS) pulls ST up with about 1 µA. MS2 (nfet_01v8 W = 4 µm, L = 1 µm) senses EA and holds ST low once EA carries a VBE. Until then MS1 pulls PG low, which turns the whole mirror on. At EA's working voltage (0.62 V at 85 °C on ff to 0.80 V at −20 °C on ss) MS2 is well above its threshold, so ST sits within a few millivolts of VSS and MS1 is off.

The forced-start copy in bench/startup.sp gets its 20 µA kick out of xforced.pg, the core's mirror gate. The extracted netlist keeps the net's name from its label, so the same line serves the schematic and the extraction. The locked startup row keeps reading VBP's unit current.

## Sizes

| Part | Size | Why |
|---|---|---|
| MPA, MPB, MPO | pfet_01v8_lvt W = 40 µm (two fingers of 20), L = 4 µm, two of each | low VSG for the headroom at ss_cold; L = 4 µm keeps the supply term of the loop within about ±1 % over ±5 % of VDD |
| MNA, MNB | nfet_01v8_lvt W = 40 µm (two fingers of 20), L = 4 µm, two of each | near weak inversion, so MNB still saturates with its drain 0.16 V above its source at ss_cold |
| QA, QB1 to QB8 | pnp_05v5_W3p40L3p40, one against eight | UT ln 8 = 53.8 mV at 27 °C; the larger emitter keeps the current density moderate |
| R1 | res_high_po 1.41 × 76.7 µm (60.7 µm on the first cell) | sets the UT ln 8 term |
| R2A, R2B | eight segments of 1.41 × 48.9 µm and of 1.41 × 46.9 µm (55.0 and 52.8 µm on the first cell) | VBE term; R2/R1 sets the step's temperature slope, and the 4 % is the loop-gain margin above |
| MN1 to MN5, MNT1 to MNT4 | nfet_01v8 W = 2 µm, L = 1 µm | their output conductance adds a positive supply term that cancels part of the VBQ loop's negative one in the code step |
| MS1, MS2, MS3 | W/L = 1/1, 4/1 and 0.42/8 µm | start-up comparator on EA |
| MCT | pfet_01v8 W = L = 20 µm, three units | decap on VBT, as MC1 on VBP, against the kick of the d2s stages |

The core runs about 10 µA in each branch at tt, and the cell draws 205 µA from the ramped supply against 137 µA before (startup bench, ibias_ua).

### Choosing R2/R1

R1 and R2 were scaled together to put the step at tt back on its old value, and their ratio was set on the step bench, which reads the step at 27 °C and 1.8 V and at the corner in one deck. On the schematic the step moves with temperature at tt by −1.73 % at −20 °C and +1.26 % at 85 °C, and with supply by +1.70 % at 1.71 V and −1.57 % at 1.89 V. The supply term is the VBQ loop's (the step drift note found it in the L = 0.5 µm units). The corners pair a low supply with cold and a high one with heat, so a small positive temperature slope cancels most of the supply term at both ends. What is left is the same sign at both corners, about +0.6 %, and no ratio of R2 to R1 moves it. In these runs it was smallest (+0.5 to +0.8 %) with the short sinks and L = 4 µm core devices, and +0.9 to +1.1 % with L = 8 µm devices of twice the width.

## Figures

Before: commit 28cdec5 (threshold-step VBP on the extracted cell). After: commits 5d0f243 and 626d543 (the same circuits), with cfd_bias from its extraction in both. Nominal chip unless a row says seeds.

| Figure | Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| code step at 27 °C, 1.8 V | step | 0.12576 mV | 0.12575 mV | 0.12253 mV | 0.12756 mV | 0.13088 mV | 0.12607 mV |
| code step at the corner | step | 0.12576 mV | 0.12575 mV | 0.12586 mV | 0.12831 mV | 0.13253 mV | 0.12687 mV |
| step_drift_pct (row step_corners, ±1 %) | step | 0 | 0 | +2.716 % | +0.589 % | +1.261 % | +0.633 % |
| walk_ps | channel | 45.7 | 38.8 | 86.0 | 81.3 | 42.9 | 39.4 |
| arm_lead_ns | channel | 5.919 | 5.918 | 10.223 | 10.168 | 2.999 | 3.249 |
| pulse_errors | channel | 0 | 0 | 0 | 0 | 0 | 0 |
| gain_dev_pct | gains | −0.52 | −0.53 | −4.32 | −4.32 | −4.01 | −4.03 |
| arming threshold | arming | 2.412 mV | 2.402 mV | 2.401 mV | 2.440 mV | 2.328 mV | 2.131 mV |
| arming release | arming | 1.841 mV | 1.843 mV | 1.770 mV | 1.811 mV | 1.807 mV | 1.651 mV |
| arming threshold, 20 seeds | arming | 1.721 to 2.971 mV, σ 0.309 | 1.580 to 2.773 mV, σ 0.301 | 1.721 to 2.969 mV, σ 0.319 | 1.601 to 2.850 mV, σ 0.311 | 1.478 to 3.002 mV, σ 0.348 | 1.264 to 2.512 mV, σ 0.293 |
| arming release, 20 seeds | arming | 1.142 to 2.360 mV | 1.044 to 2.205 mV | 1.081 to 2.301 mV | 1.004 to 2.210 mV | 0.960 to 2.425 mV | 0.804 to 2.004 mV |
| settle_us, 100 ns ramp | startup | 0.62 µs | 0.47 µs | 0.67 µs | 0.51 µs | 0.56 µs | 0.48 µs |
| settle_us, 10 µs ramp | startup | 0 | 0 | 0 | 0.07 µs | 0 | 0 |
| VBP unit current | startup | 10.00 µA | 9.99 µA | 8.59 µA | 8.75 µA | 11.60 µA | 11.16 µA |
| idd_ma (row supply, 4.4 mA) | supply | 4.086 | 4.153 | | | | |
| wadj_step_mv (row −0.0295 to −0.0241) | wadj | −0.0269 | −0.0269 | | | | |
| search bias | interval | 0.00004 mV | 0.00003 mV | | | | |

The figures of the trimmed seeds are in the section below.

### Trimmed seeds

The trim bench on 20 seeds at ss_cold and ff_hot, code found at 27 °C and 1.8 V. Before: the clean-clone run of 1368d11 named in the README. After: `signoff sim signoff/cfd.toml trim --corner ss_cold,ff_hot --samples 20 -j 2` on 626d543. The new cell changes the order of the netlist, so the seeds are other chips than before.

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| pulse errors | 0 | 0 | 0 | 0 |
| walk, worst seed (row seeds_walk, 300 ps) | 295 ps (seed 6) | 284 ps (seed 3) | 265 ps (seed 12) | 329 ps (seed 19) |
| arming lead, worst seed | 9.03 ns | 8.01 ns | 1.37 ns | 1.74 ns |
| lobe, worst seed | 3.14 ns | 3.34 ns | 2.59 ns | 2.45 ns |
| residual at the corner | −0.108 to +0.047 mV | −0.090 to +0.049 mV | −0.076 to +0.031 mV | −0.081 to +0.049 mV |
| drift (row drift, ±0.035 mV) | −0.086 to +0.049 mV | −0.065 to +0.044 mV | −0.036 to +0.054 mV | −0.033 to +0.021 mV |
| seeds beyond ±0.035 mV of drift | | 5 | | 0 |

Seed 19 at ff_hot misses seeds_walk with 329 ps, and seed 11 there walks 277 ps. Both keep a positive residual at ff_hot (+0.049 and +0.036 mV). Seed 19's drift is +0.021 mV, inside the drift row, and its residual at 27 °C +0.028 mV, near the top of the rounding interval that the walk adjustment places at −0.090 to +0.036 mV. The walk window's upper edge at ff_hot is +0.044 mV (walk window note), and on the old nominal chip a residual of +0.049 mV there walked 317 ps. The window leaves 0.0128 mV above the rounding interval, less than the drift that the drift row allows, so any chip near the top of its interval with a positive drift of that size misses at ff_hot, with either reference. The drift at ff_hot is smaller than before on every seed.

### Arming over its spread

`make arming-edges SEEDS=60` on 626d543 rewrote bench/arm_edges.spice from the new spread:

| Corner | centre before | centre after | sigma before | sigma after | low edge after | high edge after |
|---|---|---|---|---|---|---|
| tt | 2.348 mV | 2.331 mV | 0.297 mV | 0.321 mV | 1.368 mV | 3.294 mV |
| ss_cold | 2.336 mV | 2.367 mV | 0.304 mV | 0.332 mV | 1.370 mV | 3.363 mV |
| ff_hot | 2.247 mV | 2.042 mV | 0.344 mV | 0.339 mV | 1.026 mV | 3.059 mV |

With the new file the arming bench gives 1.028 mV and a release of 0.546 mV at ff_hot's low edge (rows 1 mV and 0.5 mV), and the arm_edge bench meets its rows at both edges of every corner: no pulse error, lead at least 1.12 ns (ff_hot, high edge), ARM_D hold at least 3.92 ns (ss_cold, high edge), walk at most 86 ps. The ff_hot centre fell by 0.21 mV, partly because VBP's current at ff_hot is 3.8 % below the old one, and the low edge's margin is now thin.

### Flavour shifts

Each flavour's global threshold shift set to ±3σ through its sw_vth0_..._mc parameter, VBP's unit current at tt on the schematic of ec4c3b5 (the sizes of the drawn cell), against the old cell in the same deck:

| Shift | New VBP unit | Old VBP unit |
|---|---|---|
| none | 10.064 µA | 10.063 µA |
| nfet_01v8 +18 mV, −18 mV | −0.23 %, +0.22 % | +17.0 %, −17.8 % |
| nfet_01v8_lvt +18 mV, −18 mV | −0.13 %, +0.12 % | −18.6 %, +17.6 % |
| pfet_01v8 +27 mV, −27 mV | +0.45 %, −0.49 % | +0.59 %, −0.62 % |
| pfet_01v8_lvt +69 mV, −69 mV | +1.10 %, −1.12 % | 0 |

The largest move is the pfet_01v8_lvt mirror's at ±3σ (23 mV each). A shift changes the diode's VSG and so the VSD of MPA against MPB, and L = 4 µm leaves about 1.1 %. Core devices of L = 8 µm at twice the width took it to ±0.77 %, but they cost four times the gate area and moved the step drift to +0.85 % at both corners.

On the nominal chip at ff_hot with the extracted cell, an nfet_01v8_lvt shift of −18 mV now takes the arming threshold from 2.131 to 2.084 mV, −25.5 mV to 2.075 mV and +25.5 mV to 2.299 mV. What is left comes from the three nfet_01v8_lvt devices of cfd_arm_d2s, not from the reference.

### Every row of the channel configuration

`signoff run signoff/cfd.toml --only spec -j 2` on 597ece3 and on 28cdec5, one after the other:

| | before (28cdec5) | after (597ece3) |
|---|---|---|
| rows passed | 44 of 47 | 44 of 48 |
| rows failed | drift, step_corners, dispersion (all pending) | seeds_walk (329 ps, ff_hot seed 19); drift and dispersion (pending); the pending row of step_corners, which is met now |
| jitter at 5 mV, worst corner | 195.9 ps | 195.7 ps |
| input offset before trim, 30 seeds | σ 0.705 mV | σ 0.636 mV |
| model against transistors | 68.2 ps | 71.4 ps |
| user CPU time | 3883.9 s | 3664.5 s |

The CPU time does not grow with the larger cell within what this shared machine repeats. The configurations of cfd_trimdac, cfd_zcc_pre and cfd_arm_pre, whose benches carry the new port, meet their rows with `signoff run signoff/CELL.toml --only spec -j 2` on 597ece3 (228.1, 85.4 and 144.9 s).

### The flavour rows

The flavour rows of the process spread note on this cell, on the nominal chip, flavour cases 1 to 4 in that order (nfet_01v8 less nfet_01v8_lvt at −3σ and +3σ, then pfet_01v8_lvt less pfet_01v8 at −3σ and +3σ). Every row is met but the stage gains, which come from the lvt pairs' headroom against their loads and not from the reference.

| Row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| arming threshold (1 to 4 mV) | 2.44, 2.38, 2.43, 2.52 | 2.44, 2.44, 2.45, 2.43 | 2.21, 2.09, 2.31, 1.10 |
| release (≥ 0.5 mV) | 1.88, 1.81, 1.84, 2.00 | 1.82, 1.80, 1.79, 1.82 | 1.74, 1.59, 1.78, 0.73 |
| code step at 27 °C and 1.8 V (0.115 to 0.135 mV) | 0.1254, 0.1262, 0.1282, 0.1250 | 0.1271, 0.1280, 0.1314, 0.1254 | 0.1257, 0.1264, 0.1269, 0.1268 |
| code step at the corner (0.115 to 0.135 mV) | 0.1254, 0.1262, 0.1282, 0.1250 | 0.1276, 0.1290, 0.1300, 0.1252 | 0.1266, 0.1271, 0.1265, 0.1322 |
| code 0 against code 32 at 27 °C (≤ −3.5 mV) | −3.89, −3.91, −3.97, −3.88 | −3.94, −3.97, −4.07, −3.89 | −3.90, −3.92, −3.93, −3.93 |
| code 63 against code 32 at 27 °C (≥ 3.5 mV) | 4.01, 4.04, 4.10, 4.00 | 4.07, 4.10, 4.21, 4.01 | 4.02, 4.05, 4.06, 4.06 |
| stage gains against tt (±5 %) | +0.6, −0.9, −3.0, +0.7 | −3.7, −4.9, −10.3, −0.5 | −3.8, −4.2, −2.1, −23.8 |
| pulse errors, code 32 held (0) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| arming lead at 5 mV (≥ 0.3 ns) | 6.25, 5.59, 5.90, 5.51 | 10.43, 9.98, 9.80, 10.45 | 3.40, 3.03, 3.17, 4.52 |
| walk of the nominal chip (≤ 300 ps) | 40, 38, 103, 27 | 82, 82, 86, 70 | 43, 37, 47, 89 |

The spans at the corner differ from those at 27 °C by up to 0.18 mV (ff_hot, flavour case 4) and reach at least −3.88 and +4.00 mV. The arming threshold at ff_hot with the pfet step at +3σ (1.10 mV) keeps only 0.10 mV above its row, because the lower |VT| of the lvt devices moves the arming path's trip points.

### Second attempt: larger loads and a centred adjustment

The bandgap cell lowers the step's part of the drift, and the first stage's loads are the largest term left in the drift budget. Commit 0802783 draws the four loads at W = 34.4 µm and L = 31.9 µm (1097 µm² against 263 µm², the same resistance, since the head resistance halves with the width), which halves the body's mismatch and takes the heads' by the root of two. cfd_zcc_pre grows from 12626 to 16030 µm² and meets its configuration. The walk window of the bandgap-biased channel (`make walk-window JOBS=8` on d27790f, and `JOBS=4` on 0802783 with the new loads) is:

| Design | tt | ss_cold | ff_hot | Adjustment at the centre | Margin beyond the rounding |
|---|---|---|---|---|---|
| bandgap, loads of 263 µm² | −0.1177 to +0.0674 mV | −0.1301 to +0.0571 mV | −0.1121 to +0.0433 mV | −0.0298 mV | 0.0148 mV |
| bandgap, loads of 1097 µm² | −0.1164 to +0.0676 mV | −0.1283 to +0.0581 mV | −0.1112 to +0.0431 mV | −0.0295 mV | 0.0143 mV |

The loads' larger capacitance costs 0.001 mV of the window. MUW at L = 8.2 µm puts the walk adjustment at −0.0295 mV at tt (wadj bench), the centre of the second window. On 20 seeds at every corner (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 6` on 0802783):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| walk, worst seed | 254 ps (seed 18) | 313 ps (seed 3), 303 ps (seed 15) | 253 ps (seed 3) |
| residual at the corner | −0.083 to +0.050 mV | −0.106 to +0.058 mV | −0.095 to +0.023 mV |
| drift, σ | | 0.030 mV | 0.018 mV |

The extraction of the larger loads numbers the first stage's devices in another order, so their mismatch is drawn again and every chip's code and rounding move. Seeds 3 and 15 at ss_cold keep +0.031 and +0.030 mV at 27 °C and drift +0.025 and +0.028 mV, which puts them at the window's upper edge. The drift at ss_cold did not fall on these seeds (σ 0.030 mV against 0.027 mV on the first attempt's), so the loads are not what sets it there, and the budget's sum (0.022 mV) is below what both draws read.

### A fused chip over other draws

The trim bench on the channel of today (commit e994ae3, clean clone's build), on another draw (`signoff sim signoff/cfd.toml trim --corner ss_cold,ff_hot --samples 20 --seed 2 -j 6`), gives:

| Figure | ss_cold | ff_hot |
|---|---|---|
| walk, worst seeds | 329 ps (residual +0.071 mV) | 361 and 346 ps (+0.062 and +0.058 mV) |
| seeds over 300 ps | 1 of 20 | 2 of 20 |
| drift, σ | 0.026 mV | 0.026 mV |

So today's chip misses seeds_walk on 3 of 40 fused chips of another draw, as the design review's own draw found (R46), while the committed draw passes with 295 ps. The rounding takes ±0.063 mV of a window about 0.155 mV wide at ff_hot, and the drift's σ of 0.02 to 0.03 mV is larger than what is left. Over the three draws of this note, 6 of 120 fused chips at ss_cold and ff_hot walk past 300 ps. If each chip misses with about 5 %, the row's 40 chips all pass on about one draw in eight. Every change that draws the mismatch again (a new cell, a layout that extracts its devices in another order, the supply split or the core's macro) therefore most likely misses the row, whatever it does to the circuit. The reference joins the channel once the fused chip's margin at the temperature extremes holds, which takes the drift down by about four times, or a window about 0.05 mV wider.

### What sets the drift at ss_cold

The drift of the fused seeds at ss_cold follows their code. A straight line through drift against c − 32 on each draw gives:

| Channel | Draw | Slope at ss_cold | Correlation | σ of drift, all and about the line | Slope at ff_hot |
|---|---|---|---|---|---|
| threshold-step reference (e994ae3) | seed 2 | +0.0024 mV a code | 0.35 | 0.026, 0.025 mV | −0.0005 mV a code |
| bandgap (d27790f) | committed | +0.0042 mV a code | 0.78 | 0.027, 0.018 mV | −0.0010 mV a code |
| bandgap, larger loads (0802783) | committed | +0.0039 mV a code | 0.65 | 0.030, 0.024 mV | −0.0007 mV a code |

One code more lowers the balance by a step, so the step's own change gives −(c − 32) times that change: −0.0033 mV a code at ss_cold with the threshold-step reference (+2.72 %) and −0.0008 mV with the bandgap (+0.59 %). What is left is a term near +0.005 mV a code with either reference, about 4 % of the chip's offset at 27 °C, which moves with the offset as a term of the chain's own gain would. The offsets behind the first stage reach the input divided by its gain, and the loop's gm·RQ is 4.4 % low at −20 °C (first-stage gain note), which is the size and sign of that term. The threshold-step reference's rising step cancelled most of it, and the flat step leaves it, so the drift at ss_cold is larger with the bandgap. These are correlations on 20 seeds each, not a run of that term on its own.

The gains bench with temperature and supply set apart (`--at temp=-20,27,85 --at vdd=1.71,1.8,1.89` at ss_cold and ff_hot, on the extraction of e994ae3) puts that change of the first stage's gain in the supply. At ss and −20 °C its gain rises 3.7 % from 1.71 to 1.8 V and moves 0.4 % from 27 to −20 °C at 1.8 V, so from the search's conditions to ss_cold it falls 3.2 %. At ff it falls 2.7 % from 27 to 85 °C at 1.8 V, and 1.89 V gives back 1.4 %, so ff_hot loses 1.3 %. The supply term is the VBQ loop's short units (step drift note). With those units at L = 2 µm and W = 120 µm and RQ at L = 23.1 µm (attempt 1 of the step drift note), the schematic of the bandgap-biased channel (commit 9c02a94 with that edit) halves the gain's supply term and falls only 1.0 % to ss_cold, but 2.8 % to ff_hot, where the first stage's gain is 5.2 % below tt on the schematic. On the extraction (commit d778b8e) the largest stage deviation at ff_hot is −4.75 %, within gain_flat's 5 %, and the drift's code-following term at ss_cold falls from +0.0042 to +0.0024 mV a code (section In the channel). The supply term that drove the drift at ss_cold was also what held the gains at ff_hot, so gain_flat keeps only 0.25 % at ff_hot, and a first stage whose gain holds over temperature on its own (the pair's output resistance at ff_hot, first-stage gain note) would take both further.

## Step drift and the drift budget

The step now moves +0.59 % at ss_cold and +0.63 % at ff_hot from its 27 °C, 1.8 V value on the extracted cell, against +2.72 % and +1.26 % before, so the row step_corners is met. The step's change times the chip's correction (c − 32) is the first-stage pair's term of the drift budget. It scales with the step's change, so on the codes of the budget's 20 seeds it falls from σ 0.029 to about 0.006 mV at ss_cold and from 0.010 to about 0.005 mV at ff_hot. That estimate is the old share scaled by the ratio of the step's changes and was not run on its own.

VBT carries the same current as VBP, because its sinks mirror MN1 as VBP's do. The arming gain stages and both d2s stages therefore see the same current over the corners as before within the old and new VBP's difference (−3.8 % at ff_hot, +1.9 % at ss_cold).

## Design failures

### Headroom at ss_cold

The first core had pfet_01v8_lvt units of 4 × 2 µm and nfet_01v8_lvt units of 10 × 2 µm at 20 µA a branch. At ss_cold the stack of VBE (0.79 V), MNB's drain to source and the pfet diode's VSG (0.84 V) left MNB 0.09 V, it left saturation, and the loop's current at −20 °C and 1.71 V fell 11 % below its 27 °C value in the operating-point runs. Half the current, L = 4 µm and ten times the width took MNB's VDS at ss_cold to 0.16 to 0.18 V and the pfet's VSG to 0.74 V.

### Low states of the operating point

With R2A = R2B the operating point of the same runs sat with EA and EB1 equal and the PNPs off at −20 °C (EA 0.51 to 0.56 V), because the loop gain there is exactly one. R2B 4 % shorter makes that region regenerative (section Loop gain).

### Seed 19 at ff_hot

The first trim run of the drawn cell missed seeds_walk on one seed of 40, seed 19 at ff_hot with 329 ps. Its drift is inside the drift row, and its residual at ff_hot lies above the walk window's upper edge (section Trimmed seeds). No change of the reference moves that edge, and the walk adjustment's own row leaves it at most 0.0026 mV more negative, which is not enough. With MUW widened from 1.585 to 2.2 µm, which makes the adjustment about −0.0374 mV at every corner, seed 19 still walks 310 ps at ff_hot (its residual there +0.0425 mV). An adjustment from the gain stages' constant-gm loop would grow by about 1.44 times from tt to ff_hot (the ratio of a gain stage's current to a VBP unit's there), so at the top of its row, −0.0295 mV at tt, it would be about −0.0425 mV at ff_hot. With MUW at W = 2.503 µm, which gives that adjustment at ff_hot, seed 19 walks 299.5 ps, within 0.5 ps of the row and well inside the ±4 ps to which a 100 ps step reads the walk, so that was not taken either. The window at ff_hot is 0.151 mV wide against the rounding interval's 0.126 mV, which leaves 0.0128 mV of drift each side, while the drift row allows 0.035 mV, so a fused chip near the top of its interval with a positive drift of 0.02 mV misses at ff_hot with either reference (R46). The cell therefore waited for a wider margin at ff_hot, which the third attempt gave by taking the first stage's supply term out (section In the channel).

### Supply term against the flavour shift

Core devices of L = 8 µm and 80 µm width halved the supply term of the core, and with sinks of L = 4 µm the step drift went to +2.05 % at ss_cold and −0.15 % at ff_hot, because the core's own positive supply term no longer cancelled part of the VBQ loop's. Short sinks (W = 2 µm, L = 1 µm) put that term back in a flavour that moves nothing else.

## Runs

- Step bench: `signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot -j 2` on 5d0f243 (after) and on 28cdec5 (before); 32.7 s of user CPU time with -j 1 before.
- Channel, gains, supply, arming and startup: `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot -j 2` (supply at tt), startup with `--at tramp=100n` and `--at tramp=10u`, on 626d543 (after) and with -j 1 on 28cdec5 (before). User CPU time after: channel 99.0 s, arming 154.1 s (its 20 seeds and both edges included), gains 11.0 s, supply 30.4 s, startup 9.3 and 12.2 s; before: 94.6, 146.7, 11.4, 29.6, 7.6 and 10.1 s.
- wadj and interval: `signoff sim signoff/cfd.toml wadj --corner tt -j 2` and `interval`, on 626d543 (14.2 and 14.9 s).
- Single conditions of the step (one temperature or one supply at a time) and the choice of R2/R1: a scratch copy of bench/step.sp with the corner's temperature and supply as deck parameters, on the schematic, through a scratch copy of signoff/cfd.toml without the drawn cfd_bias. Not committed.
- Flavour shifts: a scratch deck with both cells, each flavour's sw_vth0_..._mc set by `--at`, on the schematic of ec4c3b5; the arming threshold under a shift from a scratch copy of bench/arming.sp with the parameter, on 9fbdee5. Not committed.
- Trim seeds: `signoff sim signoff/cfd.toml trim --corner ss_cold,ff_hot --samples 20 -j 2` on 626d543, 1194.6 s of user CPU time for the 40 runs.
- Arming spread: `make arming-edges SEEDS=60` on 626d543 (415.6 s), then `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 0 --at edge=-1,1 -j 2` (29.6 s) and `signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot -j 2` (181.6 s) on 9fbdee5.
- CPU time of the channel with the larger cell: `signoff sim signoff/cfd.toml channel --corner tt -j 1`, twice on 28cdec5 (45.4 and 56.4 s) and twice on 626d543 (54.8 and 57.1 s), one after the other on a shared machine. The cell's merged extraction holds 76 devices and 225 capacitors against 38 and 116, and the difference lies within the spread of the runs.
- Core sizing and the low states: operating-point runs of the core alone on the corners' model files, in a scratch folder. Not committed.
- Walk adjustment widened: `signoff sim signoff/cfd.toml trim --corner ff_hot --samples 20 -j 4` on a scratch copy of 597ece3 with MUW at W = 2.2 µm in the schematic and in the merged extraction, not committed.
- Flavour rows: `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 --at flavour=1,2,3,4 -j 8` for the arming, step, gains and channel_held benches, on a scratch merge of 01e3d81 with the flavour parameters of 4e9c18a, not committed.
- Adjustment of a constant-gm unit at ff_hot: the same command on a scratch merge of 01e3d81 with the flavour parameters of 4e9c18a, MUW at W = 2.503 µm in the schematic and in the merged extraction, not committed.
- The bandgap cell on the present benches (d27790f): `make walk-window JOBS=8` (4.4 min of wall time, 20.7 min of user CPU time) and `signoff sim signoff/cfd.toml trim --corner ff_hot,ss_cold --samples 20 -j 6` (25.1 min of user CPU time), which reads seed 19 at ff_hot at 329.2 ps as on 626d543.
- VBT's start-up row: `signoff sim signoff/cfd.toml startup --corner tt,ss_cold,ff_hot --at tramp=100n,10u -j 2` on 9c02a94, settle_vbt_us at most 0.48 µs (ss_cold, 100 ns ramp) against 2 µs, 20.3 s of user CPU time.
- Second attempt (0802783): `make walk-window JOBS=4`, `signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot -j 3` (−0.0295, −0.0300 and −0.0294 mV), `signoff run signoff/cfd_zcc_pre.toml -j 2` and `signoff run signoff/cfd_trimdac.toml -j 2` (both SIGNOFF PASS), and the trim bench above (35.2 min of user CPU time for 60 runs).
- Another draw of today's channel: the trim bench with `--seed 2` in a clean clone of e994ae3 (24.0 min of user CPU time for 40 runs).
- Gains over temperature and supply apart: `signoff sim signoff/cfd.toml gains --corner ss_cold,ff_hot --samples 0 --at temp=-20,27,85 --at vdd=1.71,1.8,1.89 -j 4` in the same clone, and with `--schematic --corner ss_cold,ff_hot,tt` on the scratch edit of the VBQ loop's units.
- Third attempt: a scratch clone of 9c02a94 with the VBQ loop and R1, R2 edited in schematic and layout, committed as d778b8e; `signoff run signoff/cfd_bias.toml -j 2` (SIGNOFF PASS, 74595 µm²), the step bench at the three corners for each choice of R1 and R2, `make walk-window JOBS=8` (25.1 min of user CPU time), the wadj bench, and the trim bench on the committed draw (38.7 min of user CPU time for 60 runs) and with `--seed 2` at ss_cold and ff_hot (28.5 min for 40 runs).
- The arming threshold on the final circuits (41b5b61): `signoff sim signoff/cfd.toml arming arm_edge --corner tt,ss_cold,ff_hot -j 8` before and after MO's change and after the new edges, `signoff run signoff/cfd_arm_pre.toml -j 2` (SIGNOFF PASS), and `make arming-edges SEEDS=60 FLAVOUR_TERM=no JOBS=8` (9.8 min of user CPU time).
