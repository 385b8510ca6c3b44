# Edge readings against supply kicks

With the package model on the supply pins (1 nH and 0.2 Ω on each pin), the switching of the channel's own blocks bounces its supplies. FRAC − DEL takes kicks of several mV at every edge of ZC, ZCD, ARM_D and OUT, which is many times the 0.13 to 0.29 mV depth of the 5 mV pulse's negative lobe, and each kick rings with a period of about 0.45 ns. The old readings took the first crossing, the minimum or the value at an edge, so they read the kicks:

- crossing_ns read 26.5 ns at tt on the channel bench, where the true crossing is near 4.1 ns. The minimum of FRAC − DEL in the 100 ns window was the kick at 26 ns, when OUT and ARM fall, and the crossing was looked for after it.
- On the trim bench's residual ramps, the value of FRAC − DEL at ZC's edge took ZC's own kick, which starts about 1.5 ns before the edge. It moved residual_up_mv by 0.041 mV and residual_down_mv by 0.183 mV on tt sample 1.

These records come from a state of the design with only the ladder and the divider on the shaper's ground. Moving the arming preamplifier there too took most of the kicks off FRAC − DEL (real supply note), but the readings must not depend on it, so we changed them as well.

## Rules

| Reading | Rule |
|---|---|
| an edge of ZC, ZCD, ARM, ARM_D or ARMS | a crossing of VDD/2 after which the node stays on its new side for 0.3 ns, and which changes the side that the node last held for 0.3 ns |
| the crossing of FRAC − DEL that ends a pulse's lobe | the first rising zero crossing after the pulse start after which FRAC − DEL stays positive for 1 ns, once it has been negative for 0.5 ns at a stretch |
| the level of a ramped input at a comparator's edge | a line fitted to the input over the 30 ns that end 5 ns before the edge, taken at the edge; it starts at the input's last extreme when a turn of the ramp lies in that span, and takes the last three samples where ngspice stepped the ramp more coarsely |
| an OUT rise | every crossing counts, as before, because an extra OUT pulse is a real error |

The hold of 0.3 ns is longer than a glitch of the 0.45 ns supply ring and shorter than every logic pulse that a row reads. A real ZC lobe shorter than the hold reads as no lobe (lobe_ns = 0), so the lobe row's 0.5 ns still fails it. The positive part of FRAC − DEL lasts over 15 ns at 5 mV, and the ring crosses zero every 0.2 to 0.35 ns, so 1 ns of hold tells them apart. The trend's guard of 5 ns covers the 1.5 to 2 ns before the edge in which the comparator's later stages switch.

The rules are in cfdmeas/edges.py (settled_crossings, lobe_crossing and trend_at). They are used by:

- cfdmeas.channel: crossing_time, arm_lead, armd_hold, zcd_delay and lobe_time;
- cfdmeas.ramp: level_at_edge and level_both_ways, and through them cfdmeas.interval and cfdmeas.wadj. The check that both edges lie on opposite ramps now takes the trend's slope before each edge;
- cfdmeas.model.fit: zero_rise, pulse_edges, arm_edges, rise_after, static_points, and the measured edges of fit_delay and fit_latch. The stage outputs (o1 to o6, a1 to a3) in static_points are still read at the edge, because a stage past the first leaves its linear range within the span of a trend;
- cfdmeas.model.runs: channel_edges, and cfdmeas.model.records reads the slope at that crossing.

A kick that pulls FRAC − DEL back below zero within 1 ns of its crossing moves the reading to the last rise of that ring. The node then does cross zero there, so we report that crossing and not one of a filtered signal. On the package records this puts crossing_ns 0.10 ns after the crossing without the package at tt, and 0.19 ns before it on ff_hot sample 1, where the ring from ZC's fall lifts FRAC − DEL above zero from 3.46 ns and its next trough stays at +0.10 mV.

## Records without the package

Every channel.dat and ramp*.dat of the last clean-clone CI (256 run folders of cfd, cfd_arm_pre and cfd_lumped_channel) and the records without the package (base_channel_tt and the four base_trim runs) were read again with the cfdmeas of 436d66f and of e200621:

```
python3 -m cfdmeas.recheck --old OLD --new NEW --each FOLDER...
```

OLD and NEW hold `git archive` copies of cfdmeas at those commits. The table gives the largest difference of each figure over those folders.

| Figure | Folders | Largest difference | Resolution of the row |
|---|---|---|---|
| pulse_errors, walk_ps, delay_k0_ns to delay_k8_ns | 100 | 0 | 2 ps |
| crossing_ns, arm_lead_ns, armd_hold_ns, delta_ns, lobe_ns | 100 | 0 | 0.01 ns |
| threshold_mv, release_mv (arming, arm_pre) | 129 | 0 | 0.001 mV |
| offset_mv, offset_up_mv, offset_down_mv | 30 | 0.00007, 0.00014, 0.00003 mV | 0.001 mV |
| normal_mv, lower_mv, upper_mv, width_mv, centre_mv | 1 | 0.00011 mV at most | 0.001 mV |
| wadj_off_mv, wadj_on_mv, wadj_step_mv | 1 | 0.00010 mV at most | 0.001 mV |
| residual_up_mv | 84 | 0.00073 mV (trim, ss_cold sample 17) | 0.001 mV |
| residual_down_mv | 84 | 0.00321 mV (trim, tt sample 18) | 0.001 mV |
| residual_mv | 84 | 0.00137 mV (trim, tt sample 18) | 0.001 mV |
| drift_mv | 64 | 0.00165 mV (trim, ss_cold sample 18) | 0.001 mV |

Every figure agrees within its resolution except the residual's falling edge, and with it the residual and the drift, which differ by more than 0.001 mV on 34 of the 84 residual readings and 19 of the 64 drift readings. The records without the package are not free of the kick at ZC's own edge. On base_trim tt sample 1, FRAC − DEL follows its trend within 0.06 µV until 0.5 ns before the falling edge and is 3.16 µV below it at the edge. The old reading took that kick in, and the new one leaves it out. This is the same kick that the package makes 0.18 mV. The difference of up to 1.4 µV in residual_mv is far inside the row's ±0.15 mV, but the figures of the README and the datasheet come from the old readings.

## Records with the package

The same command over the package records (trim bench at tt and ff_hot, samples 1 and 2, and the channel bench at tt). Every other figure, including walk_ps and every OUT delay, is unchanged.

| Record | crossing_ns, old | new | residual_up_mv, old | new | residual_down_mv, old | new | residual_mv, old | new | drift_mv, old | new |
|---|---|---|---|---|---|---|---|---|---|---|
| channel, tt | 26.507 | 4.212 | | | | | | | | |
| trim, tt sample 1 | 28.334 | 4.089 | +0.0443 | +0.0031 | +0.1675 | −0.0154 | +0.1059 | −0.0061 | 0 | 0 |
| trim, tt sample 2 | 26.760 | 4.092 | +0.0546 | +0.0163 | +0.1648 | −0.0025 | +0.1097 | +0.0069 | 0 | 0 |
| trim, ff_hot sample 1 | 28.314 | 3.460 | +0.0071 | −0.0253 | −0.0184 | −0.0423 | −0.0057 | −0.0338 | −0.0365 | −0.0182 |
| trim, ff_hot sample 2 | 26.339 | 3.621 | +0.0486 | +0.0221 | +0.0130 | +0.0049 | +0.0308 | +0.0135 | −0.0150 | −0.0010 |

Without the package the same chips read, in the order of the table, crossing_ns 4.115, 4.118, 4.093, 3.648 and 3.622 ns, and residual_mv −0.0064, +0.0067, −0.0338 and +0.0135 mV with the new readings. The new readings of the package records are therefore within 0.001 mV of the chips' residuals without the package.

## Tests

Each changed reading has a case in tests/ with a kick or glitch of known size and place: kicks of 1.5 to 5 mV on FRAC − DEL before, inside and after the pulse's crossing, glitches of 0.1 to 0.2 ns on ZC, ZCD, ARM and ARM_D, and kicks of 40 to 180 µV on a ramp from 1.5 ns before the comparator's edge. Every one of them fails when the new test files run against the cfdmeas of 436d66f. Two cases pass with both: a 0.15 ns glitch of OUT still counts as a pulse error, and a ramp's trend is read correctly 20 ns after the ramp turns.

## Readings taken out of the decks

Three readings were still .meas lines of the decks, which take the first or deepest point of a window. They are now read in cfdmeas from the waveforms that the decks write.

| Figure | Bench | Old reading in the deck | Rule in cfdmeas |
|---|---|---|---|
| lobe_mv | channel (every channel run) | FRAC − DEL at the pulse start less its minimum over the whole 100 ns window | the same depth, with the minimum taken from the start to the lobe's own crossing (cfdmeas.channel, lobe_depth) |
| tin1, tin2, slope_mv_ns | jitter | the first rises of FRAC − DEL through −20 and +20 µV from 101 ns | the last rise through −20 µV at or before the lobe's own crossing and the first rise through +20 µV after it (cfdmeas.jitter, slope_times) |
| tout1, tout2, jitter_ps, sigma_uv | jitter | the first rises of the last resistor-loaded stage through −5 and +5 mV from 102 ns | the same bracket around the stage's first zero crossing after FRAC − DEL's, held for 1 ns |
| threshold_pin_mv | arming, arm_pre | VBL − V(IN) at the first rise of ARM through VDD/2 | the ramp's trend of VBL − V(IN) at ARM's settled rise, by a second cfdmeas.ramp call on the pin_mv column |

The jitter deck writes FRAC − DEL, the stage and the .noise sigma (a constant column) to jitter.dat, and the figures keep their names. cfdmeas.model jitter reads sigma_uv from the post.log beside the bench's run.log.

The lobe's own crossing does not leave out a kick that falls inside the lobe. On the package records ZC falls 2.3 ns into the 5 mV pulse and ZCD 3.1 ns into it, both before the crossing near 3.8 ns, and their ring deepens lobe_mv from 0.264 mV (the minimum before ZC falls, at 1.85 ns) to 0.355 mV at 2.95 ns. Without the package the same rule reads 0.288 mV, of which 0.020 mV is ZC's own kick at 2.42 ns. We kept the rule that matches the old figure without the package, and lobe_mv is a stretch row with no limit.

### Records without the package

The channel records are those of the last clean-clone CI run (commit 06768f6), read by `python3 -m cfdmeas.channel` of 3caf24d. The jitter and arming records of that CI hold no waveform of the readings, so their own run.sp were run again, with signoff's .spiceinit, after a wrdata line that writes them and with the meas lines kept. Every rerun printed the CI's own figures exactly.

| Figure | Folders | Largest difference | Resolution of the row |
|---|---|---|---|
| lobe_mv, against the printed figure | 3 (cfd_lumped_channel channel) | 0.00000001 mV | 0.001 mV |
| lobe_mv, against the old rule in Python | 95 (every channel.dat) | below 0.00001 mV | 0.001 mV |
| jitter_ps | 6 (jitter of cfd and cfd_lumped_channel) | 0.40 ps (cfd, ff_hot, 195.005 to 195.407 ps) | 1 ps |
| slope_mv_ns | 6 | 0.00008 mV/ns | 0.001 mV/ns |
| sigma_uv | 6 | 0.084 µV | |
| threshold_pin_mv | 69 (cfd arming) | 0.0032 mV (tt sample 18), the new reading higher on every record by 0.0008 mV at least | 0.005 mV |

Both rules take the same crossings of every jitter record. The difference comes from ngspice, which keeps each meas result to 7 significant digits, so each time was rounded by up to 0.05 ps against a secant of 18.5 ps on the stage. The new times rounded to 7 digits give the printed jitter_ps exactly on all six records. VBL − V(IN) on the arming records falls by 0.8 to 3.2 µV below its trend at ARM's own edge, and the new reading leaves that kick out.

### Records with the package

The runs are `signoff sim signoff/cfd.toml jitter --corner tt -j 1 --out build/sim-jitter`, `signoff sim signoff/cfd.toml arming --corner tt -j 1 --out build/sim-arming`, `signoff sim signoff/cfd_lumped_channel.toml channel --corner tt -j 1 --out build/sim-lumped`, `signoff sim signoff/cfd_lumped_channel.toml jitter --corner tt -j 1 --out build/sim-lumped-jitter` and `signoff sim signoff/cfd_arm_pre.toml arm_pre --corner tt -j 1 --out build/sim-arm-pre`, all at 3caf24d. The old readings are the meas rules reproduced in Python on the same records (with the 7-digit rounding for the jitter times), and for lobe_mv the old deck's own meas line in `signoff sim signoff/cfd_lumped_channel.toml channel --corner tt -j 1 --out build/sim-lumped-olddeck` with the deck of f9d921a.

| Record | Figure | Old | New |
|---|---|---|---|
| lumped channel, tt | lobe_mv | 1.767 mV (at 26.2 ns, when OUT and ARM fall) | 0.355 mV |
| jitter, tt | jitter_ps, slope_mv_ns | 163.44 ps, 0.2508 mV/ns | 163.91 ps, 0.2509 mV/ns |
| lumped jitter, tt | jitter_ps, slope_mv_ns | 166.97 ps, 0.2215 mV/ns | 167.00 ps, 0.2214 mV/ns |
| arming, tt nominal | threshold_pin_mv | 1.6089 mV | 1.6121 mV |
| arming, tt, 22 other runs (20 seeds, both edges) | threshold_pin_mv, new less old | | +0.0018 to +0.0049 mV |
| arm_pre, tt, 20 seeds | threshold_pin_mv, new less old | | +0.0019 to +0.0044 mV |

At tt no kick crosses the slope's levels before the crossing, so the jitter figures move only by the rounding.

### Tests

Each reading has cases with a kick of known size and place, against the old meas rule written as a small function in the test: a 4 mV ring 26 ns after the pulse for lobe_mv, a 2 mV ring of ZC's fall 1.8 ns into the pulse and a 0.3 V spike of the stage 0.8 ns before its crossing for the jitter times, and a 0.1 mV kick of VBL − V(IN) at ARM's edge for threshold_pin_mv. The old rule reads each kick, and the new one reads the pulse or the ramp. The Python copies of the old rules give ngspice's own figures on the records without the package (jitter times within the 7-digit print, threshold_pin_mv within 0.00001 mV on all 69 arming records).
