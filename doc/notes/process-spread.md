# Process spread between device flavours

The kit's corners move every device flavour together, but its statistics give each flavour a global threshold shift of its own, sw_vth0_sky130_fd_pr__FLAVOUR_mc with σ 6 mV for nfet_01v8 and nfet_01v8_lvt, 9 mV for pfet_01v8 and 23 mV for pfet_01v8_lvt (the comments under the parameters in the continuous models' models_global.spice). The continuous models that signoff reads set all four to zero, so no corner shows a step between flavours. Several of our references and operating points rest on such a step.

## The parameters

Every bench that holds the circuit includes bench/flavour.spice, which sets the four kit parameters from dvt_nfet, dvt_nfet_lvt, dvt_pfet and dvt_pfet_lvt, in volts of the kit's parameter and zero by default. signoff repeats each `at` parameter at the end of the deck, where the last definition wins, so `--at dvt_nfet_lvt=-0.018` or a row's `at` reaches the models through the file. With the defaults, the arming, step and channel benches print the same figures as before the file, to every digit, at tt, ss_cold and ff_hot. With dvt_nfet_lvt = −18 mV alone, the nominal chip's arming threshold at ff_hot is 3.47 mV and its +3σ mismatch edge 4.42 mV, as in the design review (R42).

The models scale each parameter with L and W, and the pfet_01v8_lvt's delvto counts its parameter twice (inside the scaled term and again at the end), while a positive value lowers |VT| of both pfet flavours. We measured the shift of VGS at a fixed drain current on lone diode-connected devices at tt and 27 °C (scratch decks on signoff's header and .spiceinit, commit 28cdec5):

| Device | W / L (µm) | Parameter | VGS shift |
|---|---|---|---|
| nfet_01v8 | 4 / 1 | +6 mV | +6.52 mV |
| nfet_01v8_lvt | 4 / 1 | +6 mV | +6.87 mV |
| nfet_01v8_lvt | 6 / 0.15, 2 fingers | +6 mV | +11.49 mV |
| pfet_01v8 | 4 / 1 | +9 mV | −10.78 mV (\|VGS\|) |
| pfet_01v8_lvt | 20 / 0.35, 2 fingers | +23 mV | −39.3 mV (\|VGS\|) |
| pfet_01v8_lvt | 30 / 1.5 | ±23 mV | −40.9 and +41.0 mV (\|VGS\|) |

A kit σ of 23 mV therefore moves a pfet_01v8_lvt by about 40 mV, and the d2s mirrors' short nfet_01v8_lvt by about twice their parameter. The rows take the kit's parameter with its own σ, as a Monte Carlo run of the kit would apply it.

## What each block depends on

- cfd_bias's VBP current is the threshold step between MN1 (nfet_01v8) and MN2 to MN5 (nfet_01v8_lvt, all W = 2 L = 1) over R1, about 90 mV. VBP sets the DAC's unit and the walk adjustment's (so the code step), the arming preamplifier's designed offset (a pfet_01v8 source on VBP into OUTN against the gm of a pair on VBQ), the tails of the arming gain stages and of both d2s stages, and the d2s stages' trip loads. This step moves the code step by ±6.3 % and the arming threshold by about ±0.15 mV (±0.27 mV at ff_hot) for each σ of either nfet flavour.
- The d2s stages mirror with nfet_01v8_lvt (M3, M4) into a trip device of the same flavour (M6) against a pfet_01v8 load on VBP (M5), so their trip point follows VBP's current and the nfet_01v8_lvt's threshold. Their output inverters are nfet_01v8 and pfet_01v8.
- Every input pair (first stage, gain stages, arming preamplifier and gain stages, both d2s stages) is pfet_01v8_lvt on a pfet_01v8 tail, and the pair's source sits a VSG of the lvt device above its input, so the tail's saturation margin and the pair's VSD shrink as the lvt device's |VT| rises. A σ of the pfet_01v8_lvt's parameter moves the lvt devices by about 40 mV. On the channel bench it moves the first stage's pair VSD (vsd_pre_mv) by about 50 mV and the arming pair's margin over VDSsat (vsd_arm_mv, 92 mV at ff_hot) by 11 to 14 mV, and the stage gains by up to 2.4 points of per cent. The d2s pairs' own margins were not read.
- The fixed delay and the latch are nfet_01v8 and pfet_01v8 inverters, so the arming lead moves with both (0.34 ns a σ of pfet_01v8 at ss_cold).

## Sensitivity on today's circuit

Change of each figure of the nominal chip with one flavour's parameter at −σ and at +σ (6, 6, 9 and 23 mV), against its value with every parameter at zero. Every leaf from its extraction, as signoff/cfd.toml lists them (`signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 --at dvt_FLAVOUR=-S,S` on the benches of commit 7c3cdf2, with the flavour rows left out of the configuration, so that the runs carry no flavour case; the channel figures from the channel bench).

| Figure | Flavour | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| arming threshold (mV) | nfet_01v8 | −0.150 / +0.166 | −0.159 / +0.161 | −0.256 / +0.282 |
| arming threshold (mV) | nfet_01v8_lvt | +0.150 / −0.125 | +0.156 / −0.149 | +0.280 / −0.240 |
| arming threshold (mV) | pfet_01v8 | +0.020 / −0.020 | +0.021 / −0.029 | +0.018 / −0.017 |
| arming threshold (mV) | pfet_01v8_lvt | +0.020 / −0.001 | +0.046 / −0.039 | +0.096 / −0.160 |
| arming release (mV) | nfet_01v8 | −0.120 / +0.137 | −0.137 / +0.140 | −0.213 / +0.236 |
| arming release (mV) | nfet_01v8_lvt | +0.127 / −0.098 | +0.129 / −0.127 | +0.232 / −0.193 |
| arming release (mV) | pfet_01v8 | +0.028 / −0.028 | +0.030 / −0.030 | +0.026 / −0.024 |
| arming release (mV) | pfet_01v8_lvt | +0.010 / +0.010 | +0.034 / −0.028 | +0.082 / −0.135 |
| code step at 27 °C, 1.8 V (µV) | nfet_01v8 | −8.0 / +8.0 | −8.1 / +8.1 | −7.9 / +7.9 |
| code step at 27 °C, 1.8 V (µV) | nfet_01v8_lvt | +8.0 / −8.0 | +8.2 / −8.2 | +8.0 / −8.0 |
| code step at 27 °C, 1.8 V (µV) | pfet_01v8 | +0.2 / −0.2 | +0.3 / −0.3 | +0.2 / −0.2 |
| code step at 27 °C, 1.8 V (µV) | pfet_01v8_lvt | +1.3 / −1.0 | +1.8 / −1.5 | +0.7 / −0.5 |
| largest stage-gain deviation (points of %) | nfet_01v8 | +0.16 / −0.16 | +0.28 / −0.28 | +0.06 / −0.06 |
| largest stage-gain deviation (points of %) | nfet_01v8_lvt | −0.00 / +0.00 | +0.01 / −0.01 | +0.03 / −0.03 |
| largest stage-gain deviation (points of %) | pfet_01v8 | −0.05 / +0.05 | −0.06 / +0.06 | −0.03 / +0.02 |
| largest stage-gain deviation (points of %) | pfet_01v8_lvt | −0.74 / +1.12 | −1.98 / +1.77 | +1.09 / −2.39 |
| arming lead at 5 mV (ns) | nfet_01v8 | +0.36 / −0.40 | +0.27 / −0.27 | +0.48 / −0.57 |
| arming lead at 5 mV (ns) | nfet_01v8_lvt | −0.20 / +0.13 | −0.17 / +0.14 | −0.41 / +0.28 |
| arming lead at 5 mV (ns) | pfet_01v8 | +0.11 / −0.11 | +0.34 / −0.31 | +0.04 / −0.04 |
| arming lead at 5 mV (ns) | pfet_01v8_lvt | +0.04 / −0.09 | −0.04 / +0.01 | −0.03 / +0.06 |
| walk, nominal chip (ps) | nfet_01v8 | −11.3 / +4.0 | −8.4 / +11.6 | +5.0 / +26.8 |
| walk, nominal chip (ps) | nfet_01v8_lvt | +6.5 / −9.8 | +9.0 / −6.1 | +24.6 / +6.2 |
| walk, nominal chip (ps) | pfet_01v8 | −2.8 / +0.2 | +0.4 / −1.3 | +1.0 / +0.2 |
| walk, nominal chip (ps) | pfet_01v8_lvt | +29.7 / −11.2 | −4.2 / −2.1 | −5.9 / +21.0 |

With every parameter at zero the figures are 2.41, 2.40 and 2.33 mV of threshold, 1.84, 1.77 and 1.81 mV of release, 0.12576, 0.12253 and 0.13088 mV of code step, −0.52, −4.32 and −4.01 % of gain deviation, 5.92, 10.22 and 3.00 ns of lead and 45.7, 86.0 and 42.9 ps of walk at tt, ss_cold and ff_hot. The walk reads to about ±4 ps, so its smaller changes are the reading's. The code never moved from 32 in these runs.

## The flavour cases

A step between two flavours of σa and σb has σ √(σa² + σb²). Two steps matter, and bench/flavour.spice puts each at its most likely point three sigma out, where flavour a moves by 3σa²/σ and flavour b by 3σb²/σ the other way:

| flavour | Step | σ of the step | dvt_nfet | dvt_nfet_lvt | dvt_pfet | dvt_pfet_lvt |
|---|---|---|---|---|---|---|
| 1 | nfet_01v8 less nfet_01v8_lvt, −3σ | 8.49 mV | −12.73 mV | +12.73 mV | 0 | 0 |
| 2 | the same, +3σ | | +12.73 mV | −12.73 mV | 0 | 0 |
| 3 | pfet_01v8_lvt less pfet_01v8, −3σ | 24.70 mV | 0 | 0 | +9.84 mV | −64.26 mV |
| 4 | the same, +3σ | | 0 | 0 | −9.84 mV | +64.26 mV |

Flavour 3 raises the lvt devices' |VT| by about 110 mV and lowers the pfet_01v8's by about 12 mV, and flavour 4 does the opposite. The nfet step is the VBP loop's, and the pfet step sets the lvt pairs against their pfet_01v8 tails. A step between nfet_01v8 and pfet_01v8 moves the inverters, the switches and the fixed delay, and a σ of pfet_01v8 moves the lead by at most 0.34 ns (at ss_cold, against 10.2 ns) and the walk by at most 3 ps, so it has no case of its own. One parameter for both steps keeps the runs to four a corner, since signoff's `at` runs every combination of separate parameters.

## Rows and today's figures

The rows in signoff/cfd.toml hold each figure at flavour = 1 to 4 at every corner: the arming threshold (1 to 4 mV) and release (at least 0.5 mV) on the arming bench, the code step at the search's conditions and at the corner (0.115 to 0.135 mV) and the balance at codes 0 and 63 against code 32 (at most −3.5 and at least +3.5 mV, at both conditions) on the step bench, the largest stage-gain deviation (±5 %) on the gains bench, and the pulse errors, the arming lead at 5 mV (at least 0.3 ns) and the walk (at most 300 ps) on the held-code channel bench. The step bench now prints span_low and span_high, the balance at code 0 and at code 63 less that at code 32, and its sweeps span ±10 mV at the comparator in 1 mV steps, because at flavour 2 the code's ends lie beyond the old ±5 mV.

Nominal chip, `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 --at flavour=1,2,3,4` on the benches of commit 7c3cdf2, every leaf from its extraction:

| Row | Figure | Limit | Corner | flavour 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| flavour_threshold | arming threshold (mV) | 1 to 4 | tt | 2.07 | 3.29 | 2.47 | 2.51 |
|  | |  | ss_cold | 1.86 | 3.14 | 2.52 | 2.37 |
|  | |  | ff_hot | 1.34 | 4.45 | 2.51 | 1.28 |
| flavour_release | arming release (mV) | ≥ 0.5 | tt | 1.63 | 2.56 | 1.87 | 1.98 |
|  | |  | ss_cold | 1.33 | 2.41 | 1.84 | 1.76 |
|  | |  | ff_hot | 0.98 | 3.54 | 1.94 | 0.89 |
| flavour_step | code step at 27 °C, 1.8 V (mV) | 0.115 to 0.135 | tt | 0.0919 | 0.1596 | 0.1297 | 0.1236 |
|  | |  | ss_cold | 0.0879 | 0.1572 | 0.1279 | 0.1191 |
|  | |  | ff_hot | 0.0972 | 0.1644 | 0.1332 | 0.1300 |
| flavour_step_corner | code step at the corner (mV) | 0.115 to 0.135 | tt | 0.0919 | 0.1596 | 0.1297 | 0.1236 |
|  | |  | ss_cold | 0.0902 | 0.1609 | 0.1333 | 0.1211 |
|  | |  | ff_hot | 0.0988 | 0.1664 | 0.1338 | 0.1353 |
| flavour_span_low | code 0 less code 32 at 27 °C, 1.8 V (mV) | ≤ −3.5 | tt | −2.85 | −4.95 | −4.02 | −3.83 |
|  | |  | ss_cold | −2.72 | −4.87 | −3.96 | −3.69 |
|  | |  | ff_hot | −3.01 | −5.09 | −4.13 | −4.03 |
| flavour_span_high | code 63 less code 32 at 27 °C, 1.8 V (mV) | ≥ 3.5 | tt | 2.94 | 5.11 | 4.15 | 3.96 |
|  | |  | ss_cold | 2.81 | 5.03 | 4.09 | 3.81 |
|  | |  | ff_hot | 3.11 | 5.26 | 4.26 | 4.16 |
| flavour_span_low_corner | code 0 less code 32 at the corner (mV) | ≤ −3.5 | tt | −2.85 | −4.95 | −4.02 | −3.83 |
|  | |  | ss_cold | −2.80 | −4.99 | −4.13 | −3.75 |
|  | |  | ff_hot | −3.06 | −5.16 | −4.15 | −4.21 |
| flavour_span_high_corner | code 63 less code 32 at the corner (mV) | ≥ 3.5 | tt | 2.94 | 5.11 | 4.15 | 3.96 |
|  | |  | ss_cold | 2.89 | 5.15 | 4.27 | 3.88 |
|  | |  | ff_hot | 3.16 | 5.32 | 4.28 | 4.32 |
| flavour_gain | largest stage-gain deviation (%) | ±5 | tt | +0.6 | −0.9 | −3.0 | +0.7 |
|  | |  | ss_cold | −3.8 | −4.9 | −10.3 | −0.5 |
|  | |  | ff_hot | −3.9 | −4.1 | −2.1 | −23.9 |
| flavour_function | pulse errors | 0 | tt | 0 | 0 | 0 | 0 |
|  | |  | ss_cold | 0 | 0 | 0 | 0 |
|  | |  | ff_hot | 0 | 1 | 0 | 0 |
| flavour_lead | arming lead at 5 mV (ns) | ≥ 0.3 | tt | 6.38 | 4.09 | 5.85 | 5.53 |
|  | |  | ss_cold | 10.85 | 9.13 | 9.74 | 10.51 |
|  | |  | ff_hot | 4.23 | none (5 mV lost) | 2.90 | 4.24 |
| flavour_walk | walk, nominal chip (ps) | ≤ 300 | tt | 23 | 59 | 111 | 21 |
|  | |  | ss_cold | 84 | 114 | 92 | 68 |
|  | |  | ff_hot | 57 | none (5 mV lost) | 48 | 86 |

On the threshold-step reference the nfet step broke the code step at every corner (0.088 to 0.164 mV), the span at flavour 1 (±2.7 mV at ss_cold) and the arming threshold at ff_hot flavour 2 (4.45 mV), where the 5 mV pulse is lost. The pfet step breaks the stage gains at ss_cold flavour 3 (−10.3 %) and ff_hot flavour 4 (−23.9 %). In the second of these the first gain stage's pair keeps 0.30 V of VSD against 0.42 V at zero, the first stage's gain falls from 4.55 to 3.59 and its bandwidth rises from 438 to 546 MHz, and the arming pair's VSD margin (vsd_arm_mv) falls from 92 to 35 mV. At ff_hot flavour 2 that margin is −7.9 mV, so the arming pair leaves saturation as well as its threshold rising. The release, the lead and the walk hold wherever the pulse is timed, and the walk of the nominal chip moves by up to 65 ps (111 ps at tt flavour 3). The trimmed seeds, whose worst walk keeps 5 ps of margin at ss_cold, were not run at the flavour cases. If the kit's 23 mV were meant as the pfet_01v8_lvt's threshold rather than its parameter, the pfet step's three sigma would put dvt_pfet_lvt at −32.4 mV with dvt_pfet at +15.3 mV, and the opposite. The stage gains still miss there, by −7.1 % at ss_cold (the direction of flavour 3) and −8.5 % at ff_hot (that of flavour 4), while the arming threshold stays within 2.11 to 2.45 mV (`signoff sim ... gains` and `arming` with `--at dvt_pfet=... --at dvt_pfet_lvt=...`). So the double count is not what breaks the gains. The bandgap reference of the flat reference note takes the nfet step out of VBP (the code step and the arming threshold then move by 0.2 % and 0.05 to 0.17 mV at its three sigma), and it is now in the channel (section On the bandgap channel), while the gains at the pfet step come from the lvt pairs' VSD against their resistor loads' common mode, which no reference mends. The rows that still miss stand in signoff/pending.

## On the bandgap channel

VBP now comes from the bandgap core of the flat reference note, the tails of the arming gain and d2s stages from its VBT output, and the VBQ loop has longer units. The rows above on that channel, flavour cases 1 to 4 in order (`signoff run signoff/cfd.toml --only spec -j 8` on the circuits of 41b5b61 with the arming edges of 04dc471):

| Row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| arming threshold (1 to 4 mV) | 2.60, 2.53, 2.52, 2.73 | 2.55, 2.53, 2.47, 2.59 | 2.36, 2.21, 2.43, 1.25 |
| release (≥ 0.5 mV) | 2.05, 1.97, 1.95, 2.20 | 1.94, 1.92, 1.86, 1.99 | 1.89, 1.72, 1.91, 0.85 |
| code step at 27 °C and 1.8 V (0.115 to 0.135 mV) | 0.1248, 0.1250, 0.1241, 0.1266 | 0.1244, 0.1247, 0.1246, 0.1255 | 0.1262, 0.1264, 0.1248, 0.1291 |
| code step at the corner (0.115 to 0.135 mV) | 0.1248, 0.1250, 0.1241, 0.1266 | 0.1244, 0.1251, 0.1228, 0.1252 | 0.1266, 0.1267, 0.1242, 0.1330 |
| code 0 against code 32 at 27 °C (≤ −3.5 mV) | −3.87, −3.87, −3.85, −3.92 | −3.86, −3.87, −3.86, −3.89 | −3.91, −3.92, −3.87, −4.00 |
| code 63 against code 32 at 27 °C (≥ 3.5 mV) | 3.99, 4.00, 3.97, 4.05 | 3.98, 3.99, 3.99, 4.02 | 4.04, 4.05, 3.99, 4.13 |
| stage gains against tt (±5 %) | +0.7, +0.4, −2.1, +0.7 | −3.6, −4.8, −10.1, +1.8 | −4.6, −4.9, −2.1, −23.3 |
| pulse errors, code 32 held (0) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| arming lead at 5 mV (≥ 0.3 ns) | 5.96, 5.32, 5.79, 5.05 | 10.37, 9.95, 9.98, 10.24 | 3.02, 2.73, 2.92, 4.06 |
| walk of the nominal chip (≤ 300 ps) | 34, 30, 103, 41 | 88, 87, 102, 73 | 47, 43, 43, 86 |

Every row is met but the stage gains, whose cause is the lvt pairs' headroom and the VBG loop's short units (lvt headroom note), not the reference. The spans at the corner reach at least −3.81 and +3.93 mV. The arming threshold at ff_hot with the pfet step at +3σ keeps 0.25 mV above its row, and that case sets the arming edges' flavour term (section below).

## The held-code channel bench

The walk and the lead need the whole channel, and the channel bench spends part of each run on the test-mode search. bench/channel_held.sp runs the channel bench's sweep alone, from the operating point, with code 32 on TRIM from 20 ns, TEST pulsed to clear the latch and the nine pulses from 0.6 µs (bench/held.control stands in for the search's control lines). It is the channel bench's second analysis, so wherever the search finds 32 the two give the same run. On the nominal chip the search found 32 at every corner with every parameter at zero and at every flavour case, and every figure that the two benches print (pulse errors, walk, the nine delays, crossing, lobe, lead, hold, Δ, pin fraction and both headroom figures) came out the same to every printed digit, 15 runs a bench at tt, ss_cold and ff_hot (`signoff sim ... channel` and `channel_held`, `--samples 0` and `--at flavour=1,2,3,4`). The arming-edge bench now runs the same way, because its source moves only the arming input: at edge −1 and +1 at every corner the search found 32 and the new bench printed the old one's figures to every digit.

## Arming edges with the flavour term

`make arming-edges` now also runs the arming bench on the nominal chip at flavour = 1 to 4, and `python3 -m cfdmeas.armedge table --flavour` adds a flavour sigma to each side of the seeds' spread in root sum of squares. Each step contributes the move of its run that goes furthest to that side over three, and the steps add in squares, so an edge is the centre less or plus 3√(σseeds² + σflavour²). bench/arm_edges.spice is left as it is, from the seeds alone, until the circuit holds the steps, because with the flavour term its edges would break arm_edge rows that are met today. On today's circuit, with the 60-seed spread of bench/arm_edges.spice and the flavour runs above:

| Corner | Seeds' σ (mV) | Flavour σ below / above (mV) | Edges from the seeds (mV) | Edges with the flavour term (mV) |
|---|---|---|---|---|
| tt | 0.297 | 0.116 / 0.295 | 1.46 and 3.24 | 1.39 and 3.61 |
| ss_cold | 0.304 | 0.179 / 0.249 | 1.42 and 3.25 | 1.28 and 3.52 |
| ff_hot | 0.344 | 0.478 / 0.711 | 1.22 and 3.28 | 0.48 and 4.62 |

At ff_hot both edges would leave the arming rows' 1 to 4 mV, so today's circuit could not take the regenerated table.

## CPU time

User CPU time from `signoff sim CONFIG BENCH ... -j 1` under `time` on this machine, each command alone in this clone while other work loaded the machine, on the benches of this note. A command's first run also carries signoff's set-up (about 20 s for the channel benches, 16 s for the arming bench and 7 s for the gains bench), so the cost of a run is the difference between commands of different run counts. This machine took about 20 s for a channel run at tt, and the same commit's whole CI took 74.6 min on one machine and 147.4 min on the slower one that the budget counts, so each figure below is about half of what it costs there.

| New rows | Bench | Runs in CI | CPU a run | CPU in CI |
|---|---|---|---|---|
| flavour_threshold, flavour_release | arming | 12 | 1.9 s | 23 s |
| flavour_step, flavour_step_corner and the four span rows | step | 12 | 11.3 s | 136 s |
| flavour_gain | gains | 12 | 0.96 s | 12 s |
| flavour_function, flavour_lead, flavour_walk | channel_held | 12 | 15.9 s | 191 s |
| dispersion_tt, walk_tt, keep_pulse_code_tt, arm_edge_armd_cold | runs that CI makes anyway | 0 | | 0 |
| total | | 48 | | 362 s |

The step bench's price is after the change below that takes the tt pass once (12 runs in 141.6 s against 178.1 s).

The saving comes from benches that now skip the search and from faults aimed at one corner. Every printed figure of the changed benches stayed the same to every digit on the same chips.

| Change | Runs | Before | After | Saved |
|---|---|---|---|---|
| arm_edge bench on the held code | 6 | 172.0 s | 128.7 s (same command) | 43 s |
| arm_hold_short on arm_edge_armd_cold (ss_cold, high edge) in place of arm_edge_armd | 6 to 1 | 6 × 25.2 s | 18.0 s | 133 s |
| delay_cap_tenth on walk_tt in place of walk | 3 to 1 | | the ss_cold and ff_hot runs, 2 × 28.1 s | 56 s |
| shaper_ground_joined on dispersion_tt in place of dispersion | 3 to 1 | | the same | 56 s |
| arm_restart_open on keep_pulse_code_tt in place of keep_pulse_code | 3 to 1 | | 2 × 16 s of keep_pulse | 32 s |
| cfd_gain, cfd_d2s, cfd_delay and cfd_latch on the held-code channel bench; cfd_testsw keeps the search, which its locked row names | 4 of 5 | 110.7 s for the five | 82.3 s for the five (same commands) | about 23 s |
| the lumped channel's channel bench on the held code, not taken, since its locked walk row is after trim | 3 | 83.8 s | 77.4 s (same command) | 0 s |
| total | | | | about 343 s |

The hold fault fails at ss_cold on the high edge, with ARM_D 0.93 to 0.96 ns after ZCD against the row's 1 ns (latch layout note), the restart fault keeps code 31 at every corner (calibration mode note), the delay fault walks 1.3 to 3.0 ns at every corner (bench CPU time note) and the ground fault 71 ps at tt against the dispersion row's 60 ps (real supply note), so each new row catches its fault in its one run. Those figures are the notes' own; the faults were not rerun here, because `signoff run --only faults` reruns every row. The ground fault was pending only because the dispersion row misses at ss_cold, and dispersion_tt is met without it (45.7 ps).

The new rows cost 362 s and the changes save about 343 s, so CI grows by about 19 s on this machine (about 30 s on the slower one), 5 % of the new rows' price and within the spread of these measurements. The noise bench's search is the next such saving (about 7 s a run, 3 runs), and the channel bench itself could run on the held code with the same figures, with its tt runs under the delay and ground faults, for about 35 s more; neither was changed here.

Two more cuts were tried and not taken. Sweeping VBL in the step bench in 5 mV steps in place of 2 mV took 12 runs from 178.1 s to 68.0 s, but moved the step drift by up to 0.0068 % and the spans by up to 0.0026 mV, beyond their printed digits. itl2 = 200 made the step bench slower (211.5 s against 178.1 s for 12 runs).
