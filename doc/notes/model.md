# Behavioural model of the channel

The model is a Verilog-A description of the analog channel, one module a block, each compiled by OpenVAF to an OSDI library in build/model (`make model`). model/cfd_channel_model.spice composes them into cfd_channel_model with the pins IN VBL OUT TEST CODE5 to CODE0 RND VDD VSS, so the channel's own pulse sources drive it through 50 Ω. Every block is a set of continuous equations with no events, because OpenVAF compiles cross, timer, transition, idtmod and absdelay and then gets them wrong.

## Blocks

| Module | Block | Equations | Fitted parameters |
|---|---|---|---|
| cfd_ladder_model | cfd_ladder | eight equal R-C sections, an extra load at OUT | r_section, c_section, c_out |
| cfd_divider_model | cfd_divider | 3 R from IN to FRAC, R from FRAC to VBL, a load at FRAC | r_unit, c_frac |
| cfd_zcc_model | cfd_zcc_pre, five cfd_gain, cfd_d2s, cfd_trimdac | input pair capacitance, six tanh-limited single-pole stages, d2s and a CMOS output | vos, lsb, c_pair, gain, vlim, tau and feed of each stage, the d2s and output constants |
| cfd_arm_model | cfd_arm_pre, two cfd_arm_gain, cfd_d2s | input pair capacitance, threshold and hysteresis at the pins, a two-pole preamplifier, two stages, d2s and output | threshold, hysteresis, c_pair, c_in, c_vbl, the stage and output constants |
| cfd_delay_model | cfd_delay | a node that discharges with tau_delay while A is high and recharges with tau_recharge while A is low, the next inverter's threshold, the inverter chain as a pole ahead of a sharp limiter | tau_delay, tau_recharge, threshold, tau_out |
| cfd_latch_model | cfd_latch | ARM_D as a pole on ARM, a set when ARM_D, ZC and ZCD are high, a reset while ARM is low or TEST is high that overrides it, a keeper, a smooth output limiter | tau_armd, tau_set, tau_reset, tau_out |

Each comparator stage obeys τ·y' + y = g·v·tanh(u/v) − f·u', where the last term is the feedthrough of the input to the output through the gate-drain capacitance. The d2s drives its node toward tanh((u + s)/v), and the output switches where that node crosses threshold_d2s. The shift s = v·atanh(threshold_d2s) keeps the settled switching point at zero input, so the static balance of cfd_zcc_model stays at V(INP, INN) + vos + (code − 32)·lsb = 0, with RND moving it back by half a step, as before. The output follows its target with tau_rise upward and tau_fall downward, because the d2s pulls down with a transistor and up with a current source.

The test switches and the bias are not modelled. TEST only clears the latch.

## Fitting

The model bench is a command bench (`python3 -m cfdmeas.model`, bench model in signoff/cfd.toml). At the corner of the run it simulates the transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the parameters with numpy and scipy, runs the model and compares the two.

| Run | Deck | Holds | Gives |
|---|---|---|---|
| ramps | bench/model_ramps.spice | shaper, ZCC at code 32 and 40, arming comparator, bias | ZCC balance (vos) and the shift over 8 codes (lsb), the stage outputs at balance, arming threshold and release at the pins |
| delay | bench/model_delay.spice | cfd_delay and cfd_latch with the wire loads | delay node and Y edges, ARM_D and OUT edges |
| pulses | bench/model_transistors.spice | the channel at code 32, nine pulses half a step between the nine steps (4.2 to 375 mV) | shaper response with its real loads, every stage of both comparators, ZC and ARM edges |
| channel | bench/model_transistors.spice | the channel at code 32, the nine steps | the transistor edges that the model is compared with |
| model | bench/model_channel.spice | cfd_channel_model with the fitted cards, the nine steps | the model edges |

The channel runs are the channel level of spice/cfd_channel.spice with its logic left out, so sources hold the code at 32. TEST clears the latch from 50 to 100 ns, and the first pulse comes at 0.3 µs, 100 ns apart, in the order of the channel bench. The codes are held by sources from the operating point on, so nothing kicks the references as the found code does in the channel bench. The arming edges are looked for within 95 ns of each pulse. The transistor runs take at most 25 ps a step and the model run 10 ps.

- Every fitted parameter stays within a stated factor of a figure that the block runs give at the corner of the fit, and the bench prints those that end on a bound (cfdmeas/model/bounds.py holds the bounds and their reasons; model fit note, section The fit at every corner).
- The shaper is fitted as a linear R-C network to IN, VBL, FRAC, DEL and FRAC − DEL of the pulses run.
- Each comparator stage's gain comes from the ramps, the ratio of its output's slope to its input's where the comparator switches, and is held, but for the arming preamplifier, whose hysteresis loop closes there. Its limit, time constant and feed-through are fitted to its own input and output waveforms, each relative to the value that it takes at balance in the ramps, about its largest output over its gain and its lag over the fit pulses. The arming stages are fitted up to the ARM edge, because HYS kicks the preamplifier outputs when ARM switches.
- One factor scales every time constant of a comparator, so that its last resistor-loaded stage crosses zero at the transistors' median time.
- The d2s and output constants are fitted to the ZC edges (the timing rise first) and to the ARM edges.
- The delay's tau_delay comes from the decay of its node, and the threshold, recharge and chain from the Y edges.
- The latch constants are fitted to the ARM_D and OUT edges, from the delays that each sets in the delay run.

The bench prints error_ps, the largest difference of the OUT rising edge between model and transistors over the nine steps, zc_error_ps for the timing ZC edge, the difference at each step, the walk, crossing, arming lead, pulse errors and delays of both, and every fitted parameter, each with its source. It writes model_cards.spice and model_parameters.json to its run folder, where the long records read them.

## Results at every corner

The model bench runs at tt, ss_cold and ff_hot. The specification's row holds the OUT edge within 80 ps of the transistors at tt, and the project's own rows hold it at ss_cold and ff_hot (model_error_corners), give no model pulse error at any corner (model_pulse_errors) and keep the model's arming lead at 5 mV at 0.3 ns or more at every corner (model_arm_lead). The README and the datasheet give the figures of the final clean-clone run, and the model fit note those of the runs that chose the bounds. The whole bench takes about 2.5 minutes of CPU on one core at each corner, most of it in the two transistor channel runs (bench CPU time note).

## Long records

`make model-walk` runs the model bench at tt, ss_cold and ff_hot into build/model/records and then the model alone on 200 amplitudes from 5 to 500 mV, spaced evenly on a log scale and 100 ns apart, with the parameters fitted at each corner. It writes build/model/walk_CORNER.csv with the OUT delay, its deviation from the mean, the crossing, the comparator delay, the arming lead and the slope of FRAC − DEL at the crossing for every amplitude. `make model-jitter` runs the jitter bench at each corner for σv from .noise of the transistors and writes build/model/jitter_CORNER.csv, σv over the model's slope at each amplitude. Both are estimates on the model and are not part of CI.

The datasheet, section Long records on the model, gives the records of the final design at every corner (commit 2ed5a4c's work tree), with the model fitted within its bounds, and why their jitter columns overstate the noise on the core macro.

## Limits

- The shaper is linear. On the transistors the crossing moves by 37 ps over the steps, because the arming pair's gate capacitance on IN and VBL falls as the pair switches, and that is most of the error at 158 and 281 mV at tt.
- The arming comparator times ARM within about ±0.3 ns of the transistors on the fit pulses, and its release within about ±0.6 ns. Both are far from the OUT edge, which ZCD times.
- The fit at ff_hot puts the first stage's feed-through on its bound (its lag) and four gain stages' on zero, and the later stages still recover from saturation a little later than the transistors' on the largest pulses.
- The loads at FRAC and DEL are not told apart by pulses on IN, and the fit puts them into the ZCC pair capacitance, so c_frac and c_out come out near zero.

## Code

The bench is the package cfdmeas/model, one module for each part.

| Module | Holds |
|---|---|
| runs.py | pulse train and stimuli, the ngspice runner, the model cards, the channel edges |
| fit.py | filters, the shaper, comparator, delay and latch fits, the channel fit |
| bench.py | the comparison of model and transistors and its figures |
| records.py | the walk and jitter records against amplitude |
| `__main__.py` | `python3 -m cfdmeas.model`, with `walk` and `jitter` |

The package replaced one file of 1.2 k lines without a change to its arithmetic. `signoff sim signoff/cfd.toml model --corner tt -j 2` printed error_ps = 33.5317 ps on commit 149da7c, before the split, and the same on a1fa574, after it, with every one of the 119 printed figures, the model cards and model_parameters.json the same.

The clean-clone run of ccf8180 named in the README, with the mended finger merge and the trim DAC from its extraction, fits the model to the new transistor circuit and gives error_ps = 25.9 ps and a model arming lead of 6.11 ns at tt.

## On the package

The transistor runs of the model bench (pulses, ramps, delay and the nine steps) now feed each supply pin through the package of bench/package.spice, like every other bench of the channel. The Verilog-A channel does not. Its blocks draw no supply current, and its output limiter switches within picoseconds, so with the package on its pins ngspice stopped with "timestep too small", first on SGND's lead and then, with SGND on the board, on OUT's current into VSS (`signoff sim signoff/cfd.toml model --corner tt` on ce84e48). The model therefore runs on the board's supply, and what the package does to the transistors counts as model error.

At tt the bench then gives error_ps = 78.5 ps against 25.9 ps on the ideal supply, inside the row's 80 ps but with little margin (`signoff sim signoff/cfd.toml model --corner tt` on aa9b6b7, and the README's run). Most of it is at 5 mV (78.5 ps, against 41 ps at the next step). The comparator's own switching kicks FRAC − DEL through the supplies while the 5 mV lobe runs out (real supply note, section Spikes that remain), and the transistors' 5 mV edge comes 42 ps earlier than on the ideal supply. The model has no such path. The fits see the kicks too. On the first fit pulse the ring after ZC's fall lifts FRAC − DEL through zero at 3.72 ns against 4.13 ns without the package, so the shaper fit's crossing residual there reads 394 ps, and the comparator fit's ZC error grows from 19.7 to 63.7 ps. A robust loss in the shaper fit (soft L1 or Cauchy) left that residual at about 400 ps, because the transistors' FRAC − DEL really crosses there, so no change was made. A model of the channel on its package would need the supply pins' currents and the kick paths of that note, which the plan's model does not hold.
