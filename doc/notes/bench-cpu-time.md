# CPU time of the benches

CI gets 120 minutes, and a machine may have only 2 cores, so the whole of `.ci/run` must stay within about 150 minutes of user CPU time. A clean clone of d3cd485 took 358.2 minutes of user CPU time on 8 cores (`.ci/run` under `time`, run alone in the session of this work). The 60 runs of the seeds bench at about 2.3 minutes each were the largest part of it, and most of their time went to time points that no figure needs. Its model bench did not finish within its 15-minute time-out under the full load of CI there, so that run failed, and its CPU time leaves out the rest of that bench. A clean clone of 8203289 took 135.3 minutes on the same machine, 38 % of that, and passed.

## Where the time went

- The channel deck carried the noise bench's trrandom source on VBL with zero amplitude. Each of its samples is a breakpoint, and ngspice cuts the step to a tenth of the gap after every breakpoint, so the search took 27 800 time points in 5.95 µs where its clock needs about 2 000, and the sweep 35 700 in 2.6 µs.
- The search started from a supply ramp and raised TEST at 2.1 µs, so a third of it was waiting for the references to settle.
- The sweep ran 2.6 µs at a 100 ps step: 0.8 µs of baseline and nine pulses 200 ns apart.
- CLK ran through the sweep, where it does nothing, and each edge is a breakpoint.

## Changes

- The noise source is the noise deck's own, and its samples start after the search. The channel and seeds decks put a plain 0 V source in its place.
- The search starts from the settled operating point and raises TEST at 0.2 µs. The start-up rows hold the references within 2 µs of the supply ramp, and a tester must wait that long after power-up, so the bench begins where the tester does.
- CLK stops once the search is over, in the sweep and in the trim bench's ramp.
- The channel, seeds and noise sweeps space their pulses 100 ns apart. ARM falls within 40 ns of the 500 mV pulse at every corner, and the re-arm of seed 17 at ss_cold came 45 ns after its start, so it would still land inside the pulse's own window. In the final run, seed 19 at ff_hot (the worst walk) and seed 17 at ss_cold give one OUT pulse in each window, and their last edge of ZC, ARM_D or OUT comes at most 46 ns after the pulse starts.
- The first pulse comes 0.6 µs into the sweep, 0.5 µs after TEST falls. The found code reaches the DAC when TEST falls, and the DAC's switching kicks VBP, which settles over about 0.4 µs: with the first pulse only 0.2 µs after TEST the balance was still moving, and the arming lead and the lobe of seed 2 at tt moved by 11 and 28 ps. The noise bench takes the same timing.
- The model bench's two transistor runs of the channel (25 ps step) put the first pulse at 0.3 µs and space the pulses 100 ns apart, 1.2 µs in place of 2.3 µs. Its codes are held by sources from the operating point on, so no reference is kicked. The fit looks for the arming edges within 95 ns of each pulse in place of 150 ns.
- The logic bench is split in two. The bench logic runs the reset test and the 202 noiseless cases, and the bench noisy_search the 400 seeded noisy chips, with a row of its own for their self-checking failures. The logic fault fails logic_bench, so it now reruns 202 cases in place of 602.

The 100 ps step of the sweep stays. At 500 ps and 1 ns the delays moved by 3 ps and more against the 100 ps run, and with the step left to the truncation error alone one delay at ff was 200 ps off.

## Figures on the same seeds

Each figure on the 20 seeds at every corner, old bench (the whole signoff run of d3cd485) against new (`signoff sim signoff/cfd.toml seeds --corner tt,ss_cold,ff_hot`, and the same for trim, channel and noise):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | same on every seed | same | same |
| pulse errors | 0 on every seed | 0 | 0 |
| walk, largest change | −3.6 ps (seed 6) | −3.3 ps (seed 20) | +1.9 ps (seed 17) |
| arming lead, largest change | +7.8 ps | −13.7 ps | −7.7 ps |
| lobe, largest change | +3.9 ps | +10.8 ps | +3.4 ps |
| residual, largest change | 0.0001 mV | 0.0001 mV | 0.0001 mV |
| nominal chip walk | −0.1 ps | +1.1 ps | +0.6 ps |

The model bench gives an error of 40.9 ps against 42.2 ps before and a model arming lead of 4.607 ns against 4.609 ns (`signoff sim signoff/cfd.toml model --corner tt`). The noise bench gives no pulse error at any corner with its pulses 100 ns apart, and the two logic benches give the figures of the one they replace (0 failures and unknowns over 202 cases, 96.5 % of 400 chips within 0.094 mV, 0 failures on the chips).

The walk moved by less than 2 ps on 58 of the 60 seeds. The walk at ff_hot still misses on the same six seeds (329 to 541 ps). The arming bench, the offset bench and the arming and offset rows did not change.

The two larger moves of the walk are the step's own resolution. A sweep at a 20 ps step gives 182.6 ps on seed 6 at tt and 131.5 ps on seed 20 at ss_cold, against 178.3 and 134.2 ps at 100 ps in the new bench and 181.9 and 137.6 ps in the old one, and seed 1 at tt gave 54.2 ps at 20 ps against 51.1 ps in the old bench. A 100 ps step therefore reads the walk to about ±4 ps, and any change of the time points moves it by as much. The lobe of the nominal chip at ss_cold moved by 72 ps, because that chip's ZC idles at mid-supply (its residual is 0.0001 mV), so where it crosses VDD/2 on the lobe depends on microvolts.

## CPU time of one run

User CPU time of one run at tt, from `signoff sim signoff/cfd.toml BENCH --corner tt -j 1` with samples 1 and 2 where the row has seeds (the figure is half of the two), before on a clean clone of d3cd485 and after on this design. The two columns ran side by side on an otherwise idle machine of 8 cores, except the model bench after the change, which ran beside the noise and logic benches.

| Bench | Runs in CI | Before | After |
|---|---|---|---|
| seeds | 60 | 139 s | 56 s |
| channel (the same deck) | 3 | 139 s | 56 s |
| noise | 3 | 180 s | 115 s with pulses still 200 ns apart |
| trim | 60 | 8.7 s | 9.0 s |
| arming | 60 | 6.1 s | 5.2 s |
| offset | 30 | 9.8 s | 7.7 s |
| jitter | 3 | 32 s | 26 s |
| supply | 1 | 14 s | 12 s |
| startup | 6 | 5.1 s | 4.2 s |
| interval | 1 | | 11 s |
| step | 2 | | 19 s |
| model | 1, and once more under its fault | 600 s | 339 s |

The arming, offset, jitter, supply and startup benches did not change, so their columns show the spread of this measurement, up to 20 %. The trim bench gained nothing, because its search runs on the clock's breakpoints and its ramp at 1 ns, and the start from the settled operating point costs about what the shorter wait saves. The logic and flow benches were not timed.

## After the flat gain stages and the walk adjustment

The clean-clone run of e9814d8 (`.ci/run` with an empty HOME, run alone on 8 cores) took 32.2 minutes of wall time and 176.6 minutes of user CPU time, against 135.3 minutes for 8203289, so CI is over the 150 minutes again. The benches added with the design (gains, wadj, the gain loop's start-up, the trim bench's reading at 27 °C and 1.8 V) are short. Most of the growth is in the channel runs: two seeds at ff_hot took 157 s of user time on the final design against 128 s on the circuits of 98bfa73 (`signoff sim signoff/cfd.toml seeds --corner ff_hot --samples 2 -j 1`, each tree alone on the machine), 23 % more, and the seeds, noise and model benches all run that deck. The same two seeds on the circuits of e0e1080 (flat gain stages and the walk adjustment, with the first stage of before) took 134 s, so the first stage's longer pair and its new extraction cost most of it (134 to 157 s) and the gain stages and the adjustment about 5 %. What in the new first stage costs the time steps was not found, and no cut was made, so the row of CI time is not met.

## One run a seed, and the 100 ps step only where the edges fall

Two changes cut the channel runs, and neither changes a circuit.

- **One run a seed.** The trim bench is now the whole channel, the channel bench's deck with a baseline ramp in place of its noise source. On one mismatch draw it runs the search at 27 °C and 1.8 V, the sweep at the corner, and the two residual ramps. The seeds rows read its sweep and the residual and drift rows its ramps, so each seed is searched once where the seeds bench and the trim bench each searched it. The seeds bench is gone.
- **The step limit where it is needed.** The sweep takes at most 100 ps a step from 5 ns before each pulse to 50 ns after it. Every edge of ZC, ZCD, ARM_D and OUT that any seed gave came within 46 ns of its pulse's start. Elsewhere ngspice's own truncation error sets the step, up to 30 ns: that is the settling after TEST falls and the quiet half of each window. ngspice reads its step limit again at each `resume`, so bench/sweep.control stops the run at each boundary and sets or clears `nostepsizelimit`. The channel, trim, noise and walk-window decks share the search and the sweep as bench/search.control and bench/sweep.control.

The first attempt, the fused code on TRIM from the operating point with no TEST pulse, failed. d_cosim's outputs start at 0 in a second analysis and follow a static input only after an input event (tool facts), so CODE stayed 0 and the DAC sat at code 0. The kick of the code reaching the DAC, and the 0.5 µs of settling after it, are therefore part of the bench.

Counted by ngspice (`rusage`) on seed 1 at ff_hot:

| Run | Newton iterations | Time points |
|---|---|---|
| seeds bench before: search and sweep | 48 437 | 18 550 |
| trim bench before: search and two ramps | 12 178, on a smaller circuit | 4 783 |
| trim bench now: search, sweep and two ramps | 34 263 | 11 762 |

On the same seeds, the new trim bench (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20`) was compared with the seeds and trim benches of 898caab:

| Figure, largest change over the 20 seeds | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors | 0, as before | 0 | 0 |
| walk | +0.95 ps | +0.38 ps | +1.62 ps |
| arming lead | −0.3 ps | +9.4 ps | +0.2 ps |
| lobe | +0.03 ps | +0.11 ps | −0.37 ps |
| residual | −0.0020 mV | −0.0006 mV | +0.0014 mV |
| drift | 0 | +0.0020 mV | +0.0010 mV |

The walk of seed 13 at ff_hot is 397.9 ps against 397.8 ps, and seed 17 at ss_cold, whose re-arm came 45 ns into its pulse before the fix, gives no pulse error. The code found is the same on every seed. The residual moves by up to 2 µV, because the ramps now read ZC with the latch, the delay and the logic on it, as on the chip, and the old trim bench's circuit had only the logic there. The nominal chip's walk moved by −0.07, +0.12 and +0.03 ps at tt, ss_cold and ff_hot (`signoff sim signoff/cfd.toml channel`). A run of the first method, 30 ns steps up to 50 ns before the first pulse and 100 ps after, gave the same walk at ff_hot to 0.01 ps and the same headroom to ten digits.

The residual reading checks that its two edges lie on opposite ramps. At ff_hot that check failed on the whole channel. ZC's switching kicks FRAC − DEL by about 2 µV for a nanosecond, and at the edge itself the input's slope had the ramp's opposite sign. The direction is now the input's secant over 20 ns each side of the edge. A test case holds this kick, and it fails on the old check.

The clean-clone run of 0de4447 (`.ci/run` with an empty HOME, run alone on 8 cores) took 17.8 minutes of wall time and 85.6 minutes of user CPU time, against 176.6 minutes for e9814d8, and ended as that run did: SIGNOFF OPEN for signoff/cfd.toml with every failing row in signoff/pending, SIGNOFF PASS for the three drawn cells, and every planted fault caught.

## The trim DAC from its extraction

The channel benches now simulate cfd_trimdac from its merged extraction in place of its schematic (DAC layout note). Each pair below ran side by side at one thread on commit b18d35d, the schematic's run from a scratch copy of signoff/cfd.toml without the DAC's [[cell]] entry, while other work loaded the machine. The figure is the user CPU time of the whole `signoff sim` command, so it includes the extraction and matching of the drawn cells once.

| Bench | Runs in CI | DAC from its schematic | Merged DAC extraction |
|---|---|---|---|
| step, tt | 2 | 114.3 s | 114.0 s |
| offset, tt, nominal chip | 30 | 18.1 s | 20.1 s |
| trim, tt, four seeds (`--samples 4`) | 60 | 204.4 s, 51.1 s a seed | 205.4 s, 51.3 s a seed |

CI runs the whole channel 106 times: 60 trim runs, 20 keep, 6 arm_edge, 3 each of channel, noise and keep_pulse, and the model bench, and the planted faults arm_hold_short, arm_restart_open and delay_cap_tenth rerun 6, 3 and 1 of them. At 0.25 s a run that is under half a minute. The offset bench's 2.0 s holds the DAC's matching, which a whole run pays once, so its 30 runs and the eleven other short runs with the DAC (step, interval, wadj, supply, gains and jitter) add at most about 1.4 minutes. Together that is under 2 minutes on the 142.0 minutes of the clean-clone run of 8b80585, within the 150 minutes, and below this measurement's spread of up to 20 %. Magic's netlist without the merge took the step bench at tt from 1.9 to about 4.0 minutes, which is why the channel kept the schematic until the merge was mended.

## The package on the supply pins

Every bench of the channel now feeds its supply pins through 1 nH and 0.2 Ω each (real supply note). User CPU time of trim ff_hot sample 1 alone on the machine, repeating each run's own deck with signoff's .spiceinit and ngspice's rusage after each analysis:

| Deck | Search | Sweep | Ramp at 27 °C | Ramp at the corner | User CPU |
|---|---|---|---|---|---|
| ccf8180, ideal supply | 1994 points | 7263 | 1614 | 1593 | 46.9 s |
| package (the state of 11515de) | 2067 | 7739 | 1675 | 1684 | 51.5 s |
| package, with the cuts below (84914c4) | 2067 | 6757 | 1237 | 1247 | 42.2 s |

The clean-clone CI of the state of 11515de, which then also held a stray channel.dat in its root, took 31.6 minutes of wall time and 168.1 minutes of user CPU time, over the 150 minutes. Besides the package's 10 % on every channel run, its planted fault shaper_ground_joined put every block on one ground pin, whose ringing took each of its three channel runs to about 175 s. Three changes paid for it:

- The sweep keeps its 100 ps step from 5 ns before each pulse to 30 ns after it, and to 50 ns after the first, 5 mV pulse, whose ARM_D fall the hold reads (bench/windows.control). Every OUT rise of every seed came within 21.6 ns of its pulse.
- The trim bench's ramps take their 1 ns step only from 0.55 µs on, where the balance ramps, and the truncation error's step before it (bench/trim.sp).
- The planted fault joins SGND to VSS by a strap in the channel level, as its slip would, with both pins still bonded. It fails the walk row at tt and ff_hot (405 and 350 ps), and each of its runs costs what a channel run does.

A search with no step limit between CLK's edges, or with 10 ns in place of 5 ns, cost as much or more (4 seeds at ff_hot: 252 s against 247 s), because its points come from the clock's breakpoints, so it stays.

On the same seeds, the trim bench after the cuts against before (`signoff sim signoff/cfd.toml trim --corner C -j 8` at each corner): the code, the pulse errors, the crossing, the lead, the hold, Δ, the lobe and the pin fraction are the same to every printed digit, the walk moves by at most 0.59 ps, a single delay by at most 6.2 ps (all delays of a window move together), the residual and the drift by at most 0.00001 mV, and the input pairs' headroom by at most 0.03 mV. Over the whole run, 84914c4 against the state of 11515de, no value of any configuration moved by more than 1.6 ps of walk (the lumped shaper's channel at tt) or 0.00001 mV. The clean-clone CI of 84914c4 took 28.6 minutes of wall time and 142.8 minutes of user CPU time, and that of 2e377d7, with the same benches and the same values, 28.7 and 147.7 minutes, so the budget now has only about 2 to 7 minutes of margin on this machine, and the drawn leaves need the saving that the plan asks for first.

## The price of the drawn leaves, and the saving that pays for it

Drawing the eight remaining leaves adds eight configurations of kind analog and slows every channel run by their extraction. Each was priced before the cells joined the channel, from one-run CPU times:

| Item | Runs in CI | User CPU |
|---|---|---|
| cfd_gain, cfd_d2s, cfd_delay, cfd_latch, cfd_testsw: drawn checks and one channel run at tt each | 5 | 52.9, 43.8, 46.4, 48.0 and 42.7 s |
| cfd_arm_gain, cfd_arm_d2s: drawn checks and 20 seeds of the arming bench | 40 | 67.2 and 61.3 s |
| cfd_bias: drawn checks and the start-up bench at both ramps and three corners | 6 | 41.2 s |
| the eight cells' drawn checks in signoff/cfd.toml and signoff/cfd_lumped_channel.toml | | about 3 min |
| the extraction on every channel run (38.8 s against 41.1 s for one channel run at tt, each deck alone with rusage: 1324 equations against 1292, the same 6850 time points) | about 110 | 6 %, about 7 min |

The configurations' own runs are each configuration's `signoff run -j 2` under `time`, made on loaded machines by the runs that drew them. That is about 17 minutes in all, on the 142.8 to 147.7 minutes of the clean-clone runs of 84914c4 and 2e377d7. The planted faults that patch a drawn cell now rebuild its layout too (`make netlists layout`), which in signoff's copy of the project remakes only the patched cell.

Five cuts pay for it, none of them in a row or a seed:

| Change | Before | After | Figures on the same chips |
|---|---|---|---|
| step bench: ±5 mV at the comparator in 0.5 mV steps, not 0.05 mV | 166.1 and 51.4 s at ss_cold and ff_hot | 19.2 and 5.7 s | step drift +2.72984 and +1.27162 % against +2.72975 and +1.27156 %, steps within 0.0000004 mV |
| first stage's offset bench (cfd_zcc_pre): 1 mV steps, not 0.5 mV | 7.3 s a seed, 30 seeds | 4.8 s | offset −0.3494223 against −0.3494219 mV (seed 1) |
| offset bench: a 5 ns step on its ramps, not 2 ns | 7.7 s a seed, 30 seeds | 3.9 s | on seeds 1 to 4 the mean moves by at most 0.0012 mV and an edge by at most 0.0050 mV, a two-hundredth of the row's 1 mV |
| model bench: the settling after TEST at the truncation error's step, the 25 ps limit from 50 ns before the first pulse, where the fit's records begin | 439.0 s | 382.7 s | error_ps 78.51 against 78.26 ps, every edge difference within 0.83 ps, the transistors' walk within 0.002 ps |
| the fixed delay's planted fault (delay_cap_tenth) on the walk row, which reads it in three channel runs, not on model_arm_lead, which rerun the whole model bench | about 383 s | about 125 s | caught at every corner: the walk reads 1.3 to 3.0 ns on the extracted channel (5e17b52) |

The step and first-stage offset sweeps read a linear interpolation of the first stage's output through its zero, where its curve is straight, so the coarser grid moves nothing that a row reads. The offset bench's ramp moves 5 µV a nanosecond, and its edges are read at the input's trend, so a 5 ns step moves an edge by a few microvolts. The step-bench pairs ran side by side from the runs of the clean-clone CI of 2e377d7 with signoff's .spiceinit, the model pair side by side in two clones of 93ff60d, one with the change of df78dbb (`signoff sim signoff/cfd.toml model --corner tt -j 1`). Together the cuts give back about 11 minutes.

The first clean-clone CI with every leaf drawn, of 049f8e0, took 32.3 minutes of wall time and 152.0 minutes of user CPU time, over the budget. The channel runs of the trim bench came to 62 s a run against 56 s, the keep bench to 46 s against 41 s, and the two planted faults on the channel (the fixed delay's and the shaper ground's) to 69 s a run. Five more cuts, each again against the same chips:

| Change | Before | After | Figures on the same chips |
|---|---|---|---|
| jitter bench: the 10 ps step of its transient from 99 ns, where the pulse starts at 100 ns, and the operating point's own step before | 38.6 s at tt | 18.0 s | jitter 155.709 against 155.691 ps at tt, 122.153 against 122.14 at ss_cold, 195.835 against 195.90 at ff_hot |
| trim bench: the ramps' 1 ns step from 40 ns before each edge to 10 ns after it for a residual within ±0.25 mV (bench/ramp_steps.control), the truncation error's step elsewhere | 0.55 to 1.25 µs at 1 ns | 0.62 to 0.87 and 0.95 to 1.19 µs | on the 60 seed runs the residual moves by at most 0.00004 mV and the drift by at most 0.00005 mV |
| model bench: the 25 ps step from 5 ns before each pulse to 65 ns after it, where the fit's windows (1 ns before to 60 ns after) and every edge lie | 25 ps from 0.25 µs on | 25 ps in nine windows of 70 ns | error_ps 68.73 against 68.59 ps, model_arm_lead_ns 6.0556 against 6.0557 ns |
| first stage's offset bench: 2 mV steps | 4.7, 6.0 and 10.8 s on seeds 1 to 3 | 2.8, 2.8 and 7.0 s | offsets within 0.000005 mV |
| arming preamplifier's bench: its 2 ns step from 0.29 µs, where the input ramp starts at 0.3 µs | | | thresholds and releases of seeds 1 to 3 the same to every printed digit |

Two more were tried and not taken. The sweep's 100 ps step from 1 ns before each pulse, in place of 5 ns, moved the walk of seed 8 at ss_cold by 3.5 ps, over the 2 ps of the walk's resolution. The same start of the step for the whole arming bench moved the threshold of seed 2 at tt by 0.0065 mV, over its 0.005 mV. The trim-bench pair ran as `signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 7` against the seed runs of the clean-clone CI of 049f8e0, the model pair and the jitter pairs the same way, on the same machine.

The clean-clone CI of eedcd61, with those cuts, took 35.8 minutes of wall time and 149.9 minutes of user CPU time, too close to the budget. One more cut: every sweep window now ends 27 ns after its pulse, in place of 30 ns, and 42 ns after the first pulse, in place of 50 ns. In every run of that CI the last OUT edge came 24.2 ns into its pulse (ss_cold) and the last ARM_D fall that the hold reads 34.5 ns into the first one, so every edge that a row reads still falls under the 100 ps step. The time points after each window's end change, and with them the tails that the next pulse starts from, so the delays move by up to 1 ps: the nominal chip's walk reads 45.72, 85.98 and 42.85 ps against 45.61, 86.00 and 42.96 ps, and seeds 1 to 3 at ss_cold walk within 0.04 ps of before with every other figure the same to every printed digit (`signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot` and `trim --corner ss_cold --samples 3` on 1368d11 against that CI).

The clean-clone CI of 1368d11, with every cut above, took 36.3 minutes of wall time and 147.4 minutes of user CPU time (`.ci/run` with an empty HOME, run alone on 8 cores), and ended as the README says.

## The noise bench at the chip's own noise

The noise bench now starts from the operating point with code 32 held, in place of the search, and puts its samples in series with the comparator input (noise levels note). Its first pulse comes at 0.35 µs, since no DAC kick has to settle. One run at tt took 52.2 s of user CPU time on aa059df against 51.7 s for the old deck of 28cdec5, run back to back (`time signoff sim ... --corner tt -j 1`, alone on a machine about twice as fast as the one of the table above), and an earlier pair gave 56.3 s against 57.9 s. The centring, .noise and AC analyses take about 4 s, and 1.23 µs of noisy baseline with no pulses about 20 s, so the nine pulse windows at 100 ps are still most of the run. The block current bench (make currents) runs outside CI.

## The flavour-step rows and the held code

The flavour-step rows (process spread note) add 48 runs: 12 each of the arming, step, gains and held-code channel benches, 362 s of user CPU time on the machine of that note (`signoff sim ... -j 1` under `time`). They are paid for by runs that no longer search and by faults aimed at the one corner where each is caught, about 343 s on the same machine, with every printed figure of the changed benches the same to every digit:

- The arm-edge bench and the channel runs of cfd_gain, cfd_d2s, cfd_delay and cfd_latch hold code 32 on TRIM and run the sweep alone (bench/held.control). The test switches' configuration and the lumped channel keep the search, which their locked rows name (the code found through the drawn switches, the walk after trim). The nominal chip's search finds 32 in each of them.
- The hold, restart, shaper ground and delay faults point at arm_edge_armd_cold, keep_pulse_code_tt, dispersion_tt and walk_tt, each one run, in place of rows of six, three, three and three runs.
- The step bench takes the tt corner's pass from its first pass, which is the same analysis.

CI therefore grows by about 19 s on that machine. The noise bench now starts from the operating point too, and the channel bench keeps its search, which the walk row's "after trim" names.

The clean-clone CI of e994ae3 (`.ci/run` with an empty HOME, run alone on 8 cores) took 18.4 minutes of wall time and 91.1 minutes of user CPU time on the machine of the flavour rows. That machine is faster than the one of the runs above. A clean clone of 1368d11 took 98.6 minutes there, against 147.4 minutes on the slower machine, and a clean clone of fe8c82d, with the flavour rows and the new noise bench, 97.3 minutes. Both of those ran while a two-thread signoff run shared the machine for part of their time. At the slower machine's rate the run of e994ae3 stands for about 136 minutes. Every value of every configuration in it equals the run of fe8c82d, and every value that the run of 1368d11 also has equals that run's, except step_corners, which moved by 0.0002 % with the step bench's wider sweep.

The clean-clone CI of 3ab2718, with VBP and VBT from the bandgap core, took 19.4 minutes of wall time and 96.3 minutes of user CPU time on the same machine, run alone on 8 cores, about 144 minutes at the slower machine's rate. The 5.2 minutes more than e994ae3 come from the larger cfd_bias in every channel run (its merged extraction holds 76 devices and 225 capacitors against 38 and 116) and the VBT probes of the start-up bench, and were not taken apart further. That leaves about 6 minutes of the 150 at the slower machine's rate, so the array bench and the macro's wires must pay for themselves.


## The array bench and the split supplies

The array bench (supply split note) simulates four whole channels, every leaf from its merged extraction, and a fault run on top of it. A scratch copy at a fixed 100 ps step over 1.6 µs had taken about 6.6 minutes of CPU a corner on this machine. The bench keeps that cost down as the budget asks. It starts from the operating point with code 32 held and TEST low, so no search runs and no DAC kick has to settle, and each window keeps the 100 ps step only about the victim's crossing, decision and OUT edge. Its first cut ran seven offsets from −3 to +3 ns between two shared reference windows, nine windows in place of two for every offset, and took 171 to 205 s of ngspice's analysis time a corner in the whole run of 9548885 (`signoff run signoff/cfd.toml --only spec -j 6`, beside other runs on the same 8 cores).

The damped decoupling cells took the channel bench's sweep at tt from 8791 time points on the split without them to 6253 with them (the whole run above), because the supply no longer rang for several nanoseconds after every edge of ZC, ARM, ZCD and OUT. That is still more than the channel took before the split, as the table below shows.

Four cuts were made before the final run:

- cfd_decap's eight units have their gates joined, so each cell extracts as one merged device in place of eight. Two seeds of the trim bench at ff_hot took 92.4 s of user CPU time against 104.0 s (decoupling note).
- The array bench runs the three offsets where the scan found the shift largest (−4 to −2 ns) and one reference window after them, four windows where the first cut had 22. Its runs took 71 to 76 s of ngspice's analysis time each in a scratch run of d019408.
- Every sweep (bench/windows.control) keeps its 100 ps step from 1 ns before each pulse in place of 5 ns, and the array bench from 1 ns before the victim's pulse to 25 ns after it.
- The shaper ground fault points at crosstalk_ff_hot, one array run.

The clean-clone run of 71bcd66, before the last two cuts, took 21.3 minutes of wall time and 100.9 minutes of user CPU time. The clean-clone run of 7016c0a, with them, took 21.8 minutes and 110.5 minutes. The runs' own benches show why they differ the wrong way. Every bench that neither commit changed ran 15 to 29 % slower per run in the second (the arming bench 2.0 against 2.5 s, the offset bench 3.1 against 3.3 s, the step bench 9.6 against 12.4 s), so the machine itself was slower during the second run. Against the run of 3ab2718 the unchanged benches agree (arming 2.4 s, offset 3.4 s, step 11.8 s), so the second run is the one at the rate of the budget's comparisons, and it stands for about 165 minutes at the slower machine's rate. CI's CPU budget of 150 minutes is therefore not met.

Where the time went, from the runs' own folders (the time from each run's deck to its last file, summed over the runs):

| Bench | Runs | 3ab2718 | 7016c0a |
|---|---|---|---|
| trim | 60 | 32.6 min | 42.2 min |
| keep | 20 | 9.5 min | 10.7 min |
| array | 3 | | 3.3 min |
| channel_held | 12 | 4.7 min | 4.8 min |
| arm_edge | 6 | 2.5 min | 2.4 min |
| channel | 3 | 1.3 min | 1.6 min |
| all spec runs | | 62.1 min | 77.2 min |

The channel runs grew most. On two seeds of the trim bench at ff_hot the split channel with the joined cells takes 2548, 6214, 1176 and 1164 time points in the search, the sweep and the two ramps, against 2010, 5369, 951 and 948 for 3ab2718, about a fifth more in every analysis, while a point costs about the same. The extra points come after the channel's own edges, most of them in the first 100 ns of the sweep (the latch's reset by TEST and the code's arrival at the DAC) and in the 20 ns after each pulse's OUT edges. Which node the step follows there was not found. Ideal decoupling in place of the cells (82 pF behind 2.3 Ω, 82 pF behind 4.65 Ω, 200 pF behind 1 Ω) took the search to 2650, 2529 and 2669 points, so the amount of damping is not what sets them, and an ideal 2 pF across VDDD and VSSD, or across both pairs, left them at 2552 and 2558 against 2561 (the same seeds on 7016c0a's circuits).

What the budget still needs, about 15 minutes at the slower machine's rate, is open. The nominal chip's trim run at ff_hot shows where the points come from (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 0 -j 1` in scratch copies of cbfdc93). It takes 2364, 5842, 1153 and 1146 points as committed, 1876, 5369, 938 and 943 on 3ab2718, and 1784, 4607, 847 and 847 with the two pairs joined on the die behind one VDD and one VSS bond. Without the decoupling cells it takes 2707, 7722, 1453 and 1421. So the extra points come from the two pairs' own bonds, the mode in which the quiet and switching pairs move against each other through four bond wires, which no cell across a pair damps. Two of the four cells moved across the pairs (VDDA to VSSD and VDDD to VSSA) took the same run to 2006, 5266, 1022 and 995 points, but the array bench's crosstalk to 39.8, 13.3 and 47.1 ps at tt, ss_cold and ff_hot, so they stay across their own pairs. The candidates are a damped path between the two pairs inside the channel, which must be drawn and then held to the array bench, a model bench at 50 ps in place of 25 ps (tried once: 115.9 s against 180.6 s, with the model's error 35.3 against 40.5 ps, not taken because it moves the locked row's reading), and the sweeps' fine step only about each edge.

## The slowest machine's rate (design review R58)

The review's machine took 225.9 minutes of user CPU time for a clean clone of e9b5b40. A clean clone of the same commit on the machine of this section (`.ci/run` with an empty HOME, run alone on 8 cores) took 13.7 minutes of wall time and 69.1 minutes of user CPU time, and ended as that review's run did (SIGNOFF OPEN for cfd, SIGNOFF PASS for every other configuration). The slowest machine measured therefore takes about 3.27 times the CPU time of this one, and the budget's 150 minutes there are about 46 minutes here. An earlier clean clone of e9b5b40 on this machine, beside one other signoff run and three single ngspice runs, had taken 25.8 minutes of wall time and 102.7 minutes of user CPU time, half as much again, so CPU times are compared here only between runs made alone.

Where the time of that run went (the time from each run's deck to its last file, summed over the runs):

| Bench | Runs | e9b5b40 |
|---|---|---|
| trim | 60 | 26.6 min |
| keep | 20 | 6.6 min |
| channel_held | 12 | 2.9 min |
| model | 1 | 2.2 min |
| arming | 81 | 2.1 min |
| array | 3 | 1.8 min |
| step | 14 | 1.8 min |
| arm_edge | 6 | 1.5 min |
| noisy_search, flow, noise, offset, channel, logic, keep_pulse, jitter, startup, gains, supply, interval, wadj | | 8.3 min |
| all spec runs | | 53.8 min |

The trim bench's 60 runs are half of it. Its nominal chip at ff_hot takes 10 505 time points (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 0 -j 1` on e9b5b40): 2364 in the search, 5842 in the sweep and 1153 and 1146 in the two ramps. A point costs about the same in every analysis, so the cuts below go after points that no figure reads. Seeds, corners, offsets and rows stay as they are.

### Attempt 1: ngspice's own trtol outside the fine windows

The logic's XSPICE devices make ngspice print "Reducing trtol to 1 for xspice 'A' devices" at every analysis and resume, so every channel run had held the truncation error to a seventh of ngspice's default, over the whole search, the settling and the gaps between the sweep's pulses, where no figure is read. `set xtrtol=N` sets that value, and ngspice reads it again at each resume. The search (bench/search.control), the ramps (bench/ramp_steps.control) and the sweep outside its fine windows (bench/windows.control) now run at 7, and the fine windows at 1. The array bench and the model's transistor runs have no XSPICE device and ran at 7 already.

The same trim run took 8295 points (search 1932, sweep 4744, ramps 805 and 814). Trtol 7 inside the fine windows as well was tried and not taken: it moved the nominal chip's delays by about +24 ps at every amplitude, the walk by 3.4 ps and the arming lead by −23 ps against a reference at a fixed 20 ps step.

### Attempt 2: each later window's fine step ends after its OUT rise (b61064e)

The sweep's windows 1 to 8 feed only their first OUT rise to the figures, so their fine step now ends 2 ns after OUT crosses half the supply (`stop when v(out) > ...`), or 27 ns after the pulse without one. The first window keeps its 42 ns, since the hold row reads its ARM_D fall, and the tail after the last window keeps trtol 1, because the keep bench reads its residual ramp there. The nominal sweep at ff_hot went from 4744 to 4124 points. After each later window's OUT rise the truncation error alone sets the step, as it did before in the gaps between windows, so a second OUT pulse late in a window is still counted from a step that ngspice chooses rather than from the fine one; the 60 seed runs and the channel and keep benches gave the same pulse counts as before, and the planted arming restart and hold faults are still caught.

The first whole run with this cut failed the noise bench: windows.control reads the corner's supply from vcorner, which every deck that includes the search sets, but the noise bench starts from its operating point without the search and did not, so ngspice stopped with no level for the window's end. The noise bench now sets vcorner itself, and its rows read as before (0 pulse errors, noise level 1.086 to 1.087).

On the 60 seeds of the trim bench, codes found at 27 °C and 1.8 V (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 4` against the seed runs of the clean-clone CI of e9b5b40): the same code on every seed, no pulse error, the walk within −2.76 to +5.25 ps of before (largest changes at tt, ss_cold and ff_hot −2.76, +5.25 and −2.86 ps), the worst seeds at 219.8, 257.0 and 250.1 ps against 222.3, 258.3 and 250.6 ps, the residual within 0.0002 mV and the drift within 0.00026 mV. The time points of the trim runs fell 24 % in all (619 014 to 471 289), those of the keep bench 20.5 %, of channel_held 24 % and of arm_edge 24 %, and every row of those benches stayed met.

### Attempt 3: a 200 ps step in the fine windows (41f53a4)

With the fine windows at trtol 1, the 100 ps cap no longer set the edges' placement, so it went to 200 ps. To know what a cut costs, six seeds of the CI run of e9b5b40 were run again from their own decks with the sweep at a fixed 20 ps step and trtol 1:

| Seed | 20 ps reference | e9b5b40 | b61064e | 41f53a4 |
|---|---|---|---|---|
| tt, seed 15 | 218.04 ps | 222.27 ps | 219.84 ps | 219.93 ps |
| tt, seed 7 | 58.65 ps | 63.25 ps | 60.49 ps | 60.03 ps |
| ss_cold, seed 3 | 262.79 ps | 258.27 ps | 257.00 ps | 261.10 ps |
| ss_cold, seed 4 | 110.90 ps | 106.58 ps | 111.83 ps | 110.21 ps |
| ff_hot, seed 5 | 252.63 ps | 250.58 ps | 250.08 ps | 249.53 ps |
| ff_hot, seed 14 | 60.65 ps | 63.90 ps | 61.03 ps | 61.22 ps |
| nominal chip, ff_hot | 62.08 ps | 59.83 ps | 60.65 ps | 61.24 ps |

The largest error against the reference is 4.6 ps as CI had it, 5.8 ps after attempt 2 and 3.1 ps after attempt 3, so the 200 ps step reads the walk at least as closely as the 100 ps step did. On the 60 seeds the codes stay the same, the walk moves by +3.48, +6.23 and −3.32 ps at most against e9b5b40, and the worst seeds walk 219.9, 261.1 and 249.5 ps. The trim runs' time points fell 30 % in all against e9b5b40 (433 138).

Tried and not taken: the ramps' fine step at 2 ns in place of 1 ns (bench/ramp_steps.control), which took 28 % of the points off each ramp but moved the residual by up to 0.0009 mV and the drift by up to 0.0006 mV on seeds 1 to 6 at every corner (`signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 6` on a scratch copy of 4446880, against the whole signoff run of that commit), where the ramps' earlier cut had moved them by 0.00005 mV at most; `.option bypass=1` (about 60 000 points in the same trim run, far slower), `method=gear` (more points) and trtol 20 in the search (2057 to 1914 points only). signoff itself adds about 25 s of user CPU time to each invocation for the cells' extraction.

### What the three attempts left

The clean-clone CI of 83461d0, with the three cuts, the analog pads at IN and VBL in every channel bench (pad capacitance note) and the array bench's seven windows, took 13.5 minutes of wall time and 64.4 minutes of user CPU time (`.ci/run` with an empty HOME, run alone on 8 cores, on the machine of the run of e9b5b40 above). Its benches' time, the same way:

| Bench | Runs | e9b5b40 | 83461d0 |
|---|---|---|---|
| trim | 60 | 26.6 min | 20.7 min |
| keep | 20 | 6.6 min | 5.4 min |
| array | 3 | 1.8 min | 3.2 min |
| channel_held | 12 | 2.9 min | 2.3 min |
| arm_edge | 6 | 1.5 min | 1.2 min |
| all spec runs | | 53.8 min | 46.9 min |

The trim runs lost 22 % of their time and the keep runs 18 %, a little less than their time points (30 % and 20 %), while the array bench's three windows more and its eight pads took back 1.4 minutes and the pads about 7 % more points in every channel run. At the slowest machine's rate the run stands for about 210 minutes (64.4 × 225.9 / 69.1), over the 150 minutes. The clean-clone CI of 93973b8, which changes only the pending list and the notes, took 13.0 minutes of wall time and 62.2 minutes of user CPU time the same way, about 203 minutes at that rate, so two runs of one design alone on this machine differ by about 3 %. The budget is not met after three recorded attempts, and ci_cpu_time stays in signoff/pending with that figure. What is left is not in time points that no figure reads: most of the trim run is now its search and the fine windows of its sweep and ramps, which the walk, the code and the residual read, and the 60 seed runs themselves, which stay.

## The core drawn as one macro

The clean-clone run of a17f6c4, where every channel bench simulates the core macro's netlist (core layout and core netlist notes), took 27.5 minutes of wall time and 113.4 minutes of user CPU time here, alone on 8 cores, against 62.2 minutes for 93973b8, so about 371 minutes at the rate of the slowest machine measured. The run folders' own times put the trim bench's 60 runs at 34.6 minutes against 20.7, the keep bench's 20 at 8.7 against 5.4 and the array bench's three at 7.1 against 3.2. The macro's own configuration, its DRC and LVS in signoff/cfd.toml as well, the channel's floor plan and its checks add about 10 minutes more.

Two seeds of the trim bench at ff_hot (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 2 -j 2`, each run's time from its folder) took 37 and 36 s on the macro's netlist, 19 and 20 s with the leaves and their estimated wires put in the same place, and 24 and 25 s on the macro's netlist without its 15 capacitors between supply nets (1.45 pF in all: VDDA to VSSA 0.72 pF within the quiet pair, and 0.70 pF between different pins' pairs, most of it SGND to VSSA 0.29 pF and VDDD to VSSA 0.18 pF). Without only the 0.70 pF between different pins' pairs, the two runs took 30 and 28 s, so each part costs its share. Those capacitors close loops through the bonds' inductances, which is the likely cause of the extra time; the time points were not counted. The code is the same on the four netlists and the walk within 2.5 ps. An array run at ff_hot on the same netlist without them read 29.0 ps of crosstalk against 29.2 ps, so they are not the crosstalk's path (supply split note).

Those two-seed runs ran two at a time beside other work, and the clean-clone run of a17f6c4 itself ran on a slower machine than that of 93973b8: benches that neither commit changed took 1.4 to 1.8 times as long in its run folders (arming 2.9 against 2.0 minutes, offset 1.8 against 1.0, step 2.7 against 1.7, noisy_search 1.9 against 1.4, logic 1.1 against 0.8, flow 1.9 against 1.2). So 113.4 minutes overstates what the macro costs, and the macro's share was measured again on one deck alone.

### The macro's cost, one deck alone

The nominal chip's trim run at ff_hot from a signoff run of f6932ad, repeated with `ngspice -b run.sp` in copies of its run folder with only cells.spice changed, the copies run side by side on an otherwise idle machine of 8 cores (user CPU time of each ngspice):

| Batch | Netlist of the core | User CPU |
|---|---|---|
| two | macro, as committed | 25.7 s |
| two | leaves with their estimated wires (build/core/cfd_core.leaves.spice) | 21.5 s |
| four | macro, as committed | 29.8 s |
| four | macro without SGND to VSSA (287 fF) | 30.6 s |
| four | macro without VDDA to VSSA (724 fF) | 28.1 s |
| four | macro without its eleven other capacitors between supply nets: all that touch VDDD or VSSD, VDDD to VSSD among them, and SGND to VDDA (442 fF) | 24.4 s |

So the macro costs a channel run about a fifth more, not twice as much, and most of that lies in those eleven capacitors, nearly all of which join the switching pair to the quiet pair. The residual ramp at the corner, the last analysis, took 1287 time points on the macro (203 rejected) against 939 on the leaves (90 rejected).

### Attempt on the macro: the islands' wells on their own grounds (not taken)

The flat extraction gives the whole substrate the net VSSA, also under the islands of SGND and VSSD. The latch's and the delay's wells on VDDD sit on the VSSD island, and the arming preamplifier's on VDDA on the SGND island, and each leaf's own extraction puts that capacitance on its island's ground. The macro's netlist is the flat extraction less the leaves' own, so VDDD to VSSD came out 94.4 fF below the leaves' own and VDDA to SGND 46.6 fF below: those negatives were left out, while the same capacitance, gained between VDDD and VSSA and between VDDA and VSSA, stayed in as wires (178.8 and 645.9 fF). A scratch change of layout/core_netlist.py moved what a supply loses to an island's ground back off what it gains on VSSA, which gave VDDD to VSSA 84.4 fF and VDDA to VSSA 599.3 fF and left 0.34 fF of negatives in place of 141.4 fF.

The same trim run took 25.4 s against 28.2 s on the committed macro, side by side. On the working tree of f6932ad with that change (`signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot`), the nominal chip walked 46.2, 96.3 and 59.5 ps against 46.3, 98.0 and 61.1 ps, and the arming lead at the high edge at ff_hot was 0.3715 ns against 0.372 ns, but the array bench read 30.9 ps of crosstalk at ff_hot against 29.2 ps and the row's 30 ps. The crosstalk row was met, so the change was not taken, and the macro's netlist keeps the flat extraction's substrate (crosstalk_scan in signoff/pending says so). Taking VSSA to VSSD (104 fF) out as well, on top of the change, gave 26.8 s against 25.9 s, nothing more.

No other cut of the macro's netlist was found that keeps every row: its wires are the drawn ones, and the rest of a channel run is the time points that the figures read (the three cuts above). The budget stays unmet, and ci_cpu_time stays in signoff/pending with the figure of the final clean-clone run.

## The model bench at every corner

The model's rows at ss_cold and ff_hot and its planted bound fault (model fit note, section The fit at every corner) run the model bench three more times in CI: at ss_cold and ff_hot for the rows, and at ss_cold once more under the fault, whose row stands at that corner alone so that it reruns one corner and not two. Priced before they joined CI, from `signoff sim signoff/cfd.toml model --corner tt,ss_cold,ff_hot -j 3` on 2ed5a4c's working tree (493 s of user CPU time for the three corners, with signoff's extraction of the cells): each corner takes 144 to 158 s from its deck to its last file, of which the two transistor channel runs take 110 s, the ramps, delay and model runs 15 to 24 s, and the fit about 20 s. The three runs add about 7.5 minutes here, about 25 minutes at the rate of the slowest machine measured.

No cheaper run was found to pay for them. The transistor runs already keep their 25 ps step to 70 ns about each pulse, and a 50 ps step moves the edges by 7 to 18 ps (model fit note); the pulses run and the nine-step run hold different amplitudes on purpose, so that the model is compared on steps that it was not fitted to; the other benches' runs are the three cuts above and the seeds, corners and rows that stay. CI therefore stays over its budget by more, and ci_cpu_time in signoff/pending carries the final run's figure.

The clean-clone CI of fa2d3a3, with the block benches on the macro's wires and the model bench at every corner, took 32.4 minutes of wall time and 139.0 minutes of user CPU time (`.ci/run` with an empty HOME, run alone on 8 cores), about 454 minutes at the slowest machine's rate. Its run folders put the trim bench's 60 runs at 36.4 minutes (34.6 in the run of a17f6c4), the model bench's three corners at 10.9 minutes (3.4 for tt alone), its bound fault at 4.2 minutes and the keep bench's 20 runs at 10.3 minutes (8.7). Benches that neither commit changed took a little longer again (noisy_search 2.2 against 1.9 minutes, flow 2.1 against 1.9, logic 1.2 against 1.1), so about a tenth of the growth over a17f6c4 is the machine's own pace and the rest is the model's three runs.

## The routed logic's supply bench and its clock gate fault

signoff/cfd_logic.toml (calibration logic note, section Supply current with CLK running) adds one configuration to CI, run after `make floor`. Its whole run took 2 min 54 s of wall time and 189 s of user CPU time (`signoff run signoff/cfd_logic.toml -j 2 --out build/signoff-gate/cfd_logic` under `/usr/bin/time`, on the tree of commit 94e8a5c, beside one other helper's runs):

| Part | Time |
|---|---|
| drc, lvs, pex and lef of the routed logic | 14 s of user CPU time in a run of those checks alone, 7 s of wall time |
| the row idle_current, one run at ff_hot | 37 s from its deck to its last file |
| the fault's build: the flow, the cell and its schematic in the copy | 79 s of wall time, the flow on two cores |
| the fault's extraction and its run at ff_hot | 51 s of wall time |

One bench run costs about 37 s at each corner. Each takes about 600 time points over three clock periods with KLU, where the default solver took 150 s and a 0.1 ns step 591 s (calibration logic note, section What did not work). The row therefore runs at one corner, so that the fault reruns one run. The flow in the fault's copy is the largest part and has no cheaper stand-in, because the patch changes the RTL that the flow synthesises.

`make floor` also draws the cell with Magic and writes its schematic, in under a second of CPU time. The logic bench, with its reset test and its Verilator build, and the flow bench took 60 s and 99 s from their first file to their last on the same tree, against 48 s and 82 s in the CI run of 20b2813, here beside two other helpers' runs, so part of the difference is the machine's load; their CPU time alone was not measured. The new configuration adds about 3.2 minutes of user CPU time here, against 91.9 minutes for the clean-clone CI of 20b2813 on this machine (`.ci/run` under `/usr/bin/time` with an empty HOME, run alone on 8 cores).

## The channel macro with the logic as transistors

The channel bench of signoff/cfd_channel.toml (channel floor plan note) simulates the channel's own extraction with the logic's 2,490 kit devices, against the core's 203 merged devices, in about 15,000 equations where the core alone has about 1,300. It was priced before it joined CI, each figure the user CPU time of `signoff sim signoff/cfd_channel.toml channel --corner tt -j 1` under `time`, which includes signoff's own extraction and match of the channel (about 45 s), run beside one other one-thread run on this machine of 8 cores:

| Deck | User CPU | Figures |
|---|---|---|
| sparse solver, search at trtol 7 | stopped at 19 min in the search | |
| KLU, search at trtol 7 (c0549f1) | 687.4 s | code 32, 0 pulse errors, walk 45.06 ps |
| KLU, search at trtol 20 (7cd77cd) | 477.7 s | the same to every printed digit |
| the same on the gated logic and the logic's own straps (dc1893d) | 488.1 s | code 32, 0 pulse errors, walk 44.76 ps |
| KLU, search at trtol 50 (4b4cf33) | 397.5 s | the same as at 20 to every printed digit at tt, but code 2 and 2 pulse errors at ff_hot, not taken |
| KLU, search at trtol 100 (scratch) | 389.6 s | the same as at 20 at tt, not run at the other corners |

Two cuts made it affordable at all. With about 15,000 equations, ngspice's sparse solver spent most of each iteration factoring, and KLU took a 400 ns piece of the search from 163 s to 57 s of analysis time (factor time 74.5 s against 9.0 s), so the deck sets `.options klu`. No analysis of it is .noise. In the search, the logic's own edges set most of the time points, and the search gives only the code that the tester reads, so the deck sets search_trtol to 20 (bench/search.control keeps 7 unless a deck sets it), which halved a 600 ns piece of it (2462 against 4833 transient iterations, 472 against 1074 points). The sweep keeps bench/windows.control's trtol of 1 in its fine windows, where the walk is read.

CI runs the bench once, at tt. The runs at trtol 50 and 100 and on the gated logic were made on main's tree beside three or four other one-thread runs. At 50 the search passed at tt and ss_cold, but at ff_hot the tester read code 2 (`make channel-layout` on 4b4cf33), where trtol 20 on the same tree reads 32, so the deck keeps 20, and a larger trtol in a search of the logic's transistors needs all three corners before it is taken. Of the 488.1 s, signoff's own extraction of the channel is about 45 s, which the pex check of the configuration's whole run makes anyway, and `make floor`'s own extraction of the channel adds 40.6 s, so CI grows by about 8.1 minutes of user CPU time on this machine. The clean clone of 20b2813 run alone here took 91.9 minutes of user CPU time and 22.8 minutes of wall time, so issues 46 to 48 share about 9.2 minutes here, and this bench alone takes about 88 % of that. `make channel-layout` runs the bench at tt, ss_cold and ff_hot outside CI, and `make channel-clock` and the logic-current bench of `make currents` run outside CI as well.

The runs outside CI on the same netlist, each one thread beside one other run: a corner of `make channel-layout` takes 7 to 8 minutes, a run of `make channel-clock`'s record about 32 minutes of analysis (1904 s, 39,457 time points, 22,750 of them in the 65 windows' 20 ps steps) and the same with a 17 ps step 2003 s, and a corner of the logic-current bench of `make currents` about 4 minutes.

## The trim bench's search

The search of the trim bench, like the channel macro's, gives only the code that the tester reads, and the sweep and the two ramps that follow start from their own operating points. Its trtol is now 20 (bench/trim.sp sets search_trtol), where it was 7. On the 60 seed runs of `signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot --samples 20 -j 4` on main's tree, run once with each trtol beside three to five other one-thread runs:

| Search trtol | User CPU | Against trtol 7 |
|---|---|---|
| 7 | 1495.5 s | |
| 20 | 1389.5 s | the same code on all 60 runs; walk within 3.3 ps (ss_cold, seed 12), residual within 0.14 µV, drift within 0.20 µV, arming lead within 8.3 ps |

The two runs shared the machine with different loads, so the 106 s between them is an estimate of the saving, not a measurement of it. The walk moves within the 200 ps fine step's reading (about ±3 ps against a 20 ps step, section The slowest machine's rate), since the sweep's time points follow from the run before it. The worst seed's walk at ss_cold reads 262.0 ps against 264.4 ps.

## The clean-clone run of de7625c

`.ci/run` with an empty HOME in a fresh clone of de7625c, run alone on 8 cores under `/usr/bin/time`, took 32.7 minutes of wall time and 103.8 minutes (6226.0 s) of user CPU time and was green. A clean clone of 20b2813 run alone on the same machine the same day took 22.8 minutes and 91.9 minutes (5513.7 s), so the run is 712 s or 12.9 % over it, against the 10 % (551 s) that issues 46 to 48 share. The parts priced above add up to about 700 s: the routed logic's configuration with its fault 189 s, the channel macro's bench about 485 s with `make floor`'s extraction, and the delay's push bench 26 s, less about 100 s from the trim bench's search, so about 600 s were expected and the rest is the run's own spread or the logic and flow benches' growth, which was not measured apart. The cuts that would pay for it were not found in this session: a search trtol of 50 in the channel macro's bench saved 90 s but found code 2 at ff_hot. ci_cpu_time carries the figure.

## The clean-clone run of 538068a

538068a changes only the documents after 91c9d62. `.ci/run` with an empty HOME in a fresh clone of it, run alone on an 8-core machine under `/usr/bin/time`, took 38.9 minutes of wall time and 134.1 minutes (8046.1 s) of user CPU time and was green. A clean clone of 20b2813 run alone just before it on the same machine took 23.9 minutes and 103.1 minutes (6188.9 s), so the run is 1857 s or 30.0 % over it. Every results table that doc/results.py writes from this run equals the one from de7625c's run to the printed digit. The channel macro's configuration took 763 s of wall time here, 573 s of it in its one bench, and the routed logic's 232 s, so the work added since 20b2813 costs relatively more on this machine than the older benches do, while the clean clone of 20b2813 took 12 % more user CPU time here than in the session of de7625c's run. Where the extra time went was not measured apart. ci_cpu_time stays unmet.
