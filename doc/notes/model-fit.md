# Fitting the model to the block runs

The model and its bench are described in the model note. These are the failures met on the way to the present fit, with their cause and fix. Unless named otherwise, each figure comes from `signoff sim signoff/cfd.toml model --corner tt` or from the same fitting code run on that bench's records during development, on the nominal chip with cfd_ladder, cfd_divider and cfd_zcc_pre extracted.

## Shaper from steps

A first fit of the R-C network to steps of 5 mV with 0.5 ns edges, on the IN source, the VBL source and both, matched IN, VBL, FRAC and DEL within 0.17 % of the step (rms), but put the crossing of the bench pulse 36 ps early at 5 mV and 68 ps early at 281 mV. The topology holds the loads as plain capacitors, and the fast edges weigh a band that the 5 ns fall of the pulse does not reach. The shaper is now fitted to the pulses run itself, to the nodes and to FRAC − DEL ten times over, and the crossing lies within −27 to +12 ps of the transistors' on the fit pulses. Most of what is left comes from the arming pair, whose load is not linear (see Limits in the model note).

## Comparator stages lag

Each cfd_gain stage fitted alone to its own input and output matched its waveform within 1 to 4 % of its swing, but the chain built from those fits crossed zero at its last resistor-loaded stage about 240 ps after the transistors, at every amplitude. The waveform fits weigh the saturated plateaus, where the tanh is only an approximation of the pair, and each stage lost a few tens of picoseconds at its crossing.

- Every time constant of a comparator is scaled by one factor (0.89 at tt) that puts the median crossing of the last stage back in place. The spread that is left over the fit pulses is within ±19 ps.
- Before that factor, fits with a timing term in each stage ran to stages without saturation (vlim above 10^3 V) or with vlim near zero, so each stage is fitted to its waveform alone.

## Feedthrough in the gain stages

At large pulses each cfd_gain output first moves against its input for a few hundred picoseconds, through the gate-drain capacitance of the pair, and only then follows it. The stage has the term −feed·u' for it. On the fit pulses at tt it changed the waveform fits and the crossings of the chain by only a few picoseconds, and its fitted value is negative in one stage (g4), where it stands for a lead and not for the capacitance.

## D2S edges

The d2s turns the o6 crossing into a ZC rise 460 ps later at 375 mV and 570 ps later at 4.2 mV, and into a fall 0.2 to 0.4 ns later still, because its second stage pulls up with a current source. One tanh pole and one output pole left the ZC fall up to 0.15 ns off. Separate rising and falling constants of the output brought the rise within ±23 ps and the fall within ±30 ps. The output now also switches where the d2s node crosses threshold_d2s, with a shift that keeps the settled balance at zero input, and the ZC edges are within 16 ps on the fit pulses.

## Arming preamplifier

cfd_arm_pre, a large cascoded pair, is not a single pole. Fitted as one, its output crossed zero up to 240 ps away from the transistors', and the last arming stage up to 1.07 ns. It now has a pole at the pair's drains and one at its outputs, which leaves the last stage within −0.11 to +0.26 ns, apart from the 4.2 mV pulse (+0.63 ns), which barely passes the threshold. Two more findings:

- The output fit of the arming comparator at ff_hot ran to a d2s time constant of 1 ps and a threshold of 0.9999, and the model ARM then never fell: nine pulse errors in the model run. The output constants are now bounded, and the arming threshold_d2s is held at zero.
- A share of the common mode (IN + VBL)/2 at the preamplifier input fitted the first stage within ±40 ps, but only with a static threshold 0.5 to 0.7 mV away from the one that the ramps measure. With the threshold held to the ramps the share did not help, so the model has none.

The ARM rise is within about ±0.3 ns of the transistors on the fit pulses, and its fall within ±0.6 ns.

## Delay recharge

A fit of cfd_delay to rises after lows of 20, 8, 4, 2 and 1 ns gave 68 ps of error on the normal rise, because the 1 ns low leaves the transistor node far from recharged and the fit traded the normal edges for it. The channel holds ZC low for at least 4 ns before the timing edge (4.7 ns at 5 mV, 5.3 ns at 500 mV at tt), so the block run now stops at the 2 ns low and the rises after lows under 4 ns weigh 0.3. The inverter chain is a pole ahead of a sharp limiter, which gives ZCD a delay of its own without slow edges. The normal rises are within 1 ps.

## Time step of the transistor runs

With the 100 ps maximum step of the channel bench (and the first pulse at 0.8 µs), the OUT edges of the transistors came 2 to 46 ps later than with 50 ps, and the latch delay scattered between 416 and 443 ps from step to step, against 412 to 416 ps. With 25 ps the edges come a further 7 to 18 ps earlier than with 50 ps. The transistor runs of the model bench use 25 ps.

## Settling after the supply ramp

A first channel run started from a 100 ns supply ramp. The second reference of cfd_bias was still settling 0.3 µs later, its tails moved the arming pair, whose gates pulled IN up by 9 mV through 50 Ω, and FRAC − DEL was still 4.7 µV off at 0.8 µs. The model bench starts from the operating point with the supply steady, as the sweep of the channel bench does, and FRAC − DEL is then within 20 nV from 0.35 µs on.

## ZC at ss_cold

With code 32 the nominal chip at ss_cold balances within 0.34 µV of zero input, so ZC idles near mid-rail on the baseline and has no falling edge before the lobe. The edge search now takes an output that is low at the start of a pulse as fallen.

## Pulse above the range

A tenth fit pulse half a step above 500 mV (667 mV) was tried for the largest step. The error on the steps rose to 41 ps at tt, from 36 ps without it, and the fit is made without it.

## Time scale on the extracted channel

With every leaf simulated from its extraction, the model bench stopped in the arming fit with "the last arming stage does not rise after the pulse at 3e-07 s", on ec028b3 as on 4c1bf06 (`signoff sim signoff/cfd.toml model --corner tt -j 1`). The transistors' own stages were fine: the last arming stage crosses its balance 11 ns into the 3.75 mV pulse and ARM rises 1.2 ns later. The bracket of the time scale runs from 0.5 to 1.5, and at its slow end the fitted chain on the extracted stages no longer reaches its crossing for the smallest pulse, so the search stopped on that trial instead of reading it as late. A trial scale's missing edge now counts as a microsecond late (cfdmeas.model.fit.trial_edge), which keeps the bracket's sign, and the fit ends at a scale of 0.997. The bench then gives error_ps 68.7 ps and model_arm_lead_ns 6.06 ns on 9f32cb9, where the leaves' schematics gave 78.5 ps.

## The fit at every corner

On the core macro (working tree of 5698ac5, `signoff sim signoff/cfd.toml model --corner tt,ss_cold,ff_hot -j 3`), the model met its row at tt only:

| Corner | error_ps | model pulse errors | model arming lead | what the fit gave |
|---|---|---|---|---|
| tt | 59.4 ps | 0 | 5.85 ns | feed of every gain stage positive, zcc threshold_d2s −0.80 |
| ss_cold | no value | 9 of 9 | no value | the latch's tau_armd 62 ns and tau_reset 551 ns, its fit's residual 1 ns on every edge; the zcc gain stages' feed −0.16 to −0.28 ns; the zcc tau_fall on its old bound of 20 ps |
| ff_hot | 80.8 ps | 0 | 2.96 ns | the zcc gain stages' gains 2.6 to 3.3 against 3.34 from the ramp, feeds −0.14 to −0.32 ns, the ladder's c_out 2.3 pF against 0.05 pF at tt |

Causes:

- The latch fit started from constants of an older tt design (0.44, 4.3, 0.3, 0.3 and 0.12 ns). At ss_cold its delays are 1.3 to 1.5 times the tt ones, the start lost an OUT edge, and the fit's residual then stays flat at 1 ns an edge, so least squares ran the constants anywhere. The model's ARM_D then never rose in time and no pulse set OUT.
- A negative feed-through is a lead, which the gate-drain capacitance cannot make, and the gains, free in every stage, traded with it: at ff_hot the later stages' gains fell a fifth below their small-signal gain, which the transistors do not show.

Fixes (cfdmeas/model/bounds.py holds every bound with its reason; fit.py reads the references at the corner of the run):

- The zero-crossing comparator's six gains and the arming comparator's two gain stages are read from the ramps of the block runs, as the ratio of each stage output's slope to its input's where the comparator switches (fit.ramp_gains), and held. At tt they are 4.75, 3.52, 3.46, 3.46, 3.47 and 3.46, the gains bench's figures (4.74, 3.52, 3.47). The arming preamplifier's gain cannot be read there, because its hysteresis loop closes at the switching point (the ramp gives 74), so it stays fitted within a factor of three of 8.
- Each stage's time constant stays within a factor of two of its lag over the fit pulses (the median delay from its input's zero crossing to its output's; at tt 0.50, 0.40, 0.39, 0.38, 0.37 and 0.22 ns, where the old fit gave 0.46, 0.41, 0.35, 0.37, 0.41 and 0.25 ns), its limit within a factor of two of its largest output in the record over its gain, and its feed-through between zero and its lag.
- The output stages' tau_rise and tau_fall stay within a factor of four of the output's own 20 to 80 % time over ln 4, and tau_d2s within a factor of four of the median delay from the last stage's crossing to the timing edge. The d2s node's range keeps its old 5 mV to 1 V and the threshold its ±0.8.
- The latch's constants start from, and stay within a factor of three of, the delay that each sets in the delay run through ln 2 (at ss_cold ARM to ARM_D 1.80 ns, the hold 5.92 ns, ZCD to OUT 0.94 ns, the hold's end to OUT's fall 2.17 ns); OUT's pole stays within a tenth and four times OUT's 20 to 80 % time over ln 4. The delay's recharge and chain stay within a factor of four of Y's fall after A's. The shaper's resistances stay within a factor of 2.5 of the drawn ladder's and divider's, and its loads between 0.1 fF and 20 pF.
- The bench prints every parameter that ends on its bound, with the bound and the rule, and their number as fit_on_bound_count.

The same bench on the working tree with these changes (`signoff sim signoff/cfd.toml model --corner tt,ss_cold,ff_hot -j 3`, 493 s of user CPU time for the three corners):

| Corner | error_ps | model pulse errors | model arming lead | transistors' arming lead | on a bound |
|---|---|---|---|---|---|
| tt | 58.9 ps | 0 | 5.80 ns | 5.60 ns | 5: the zcc threshold_d2s (−0.80), the arming preamplifier's feed (its lag), both arming gain stages' limits (upper), the arming output's tau_fall (upper) |
| ss_cold | 44.0 ps | 0 | 10.21 ns | 10.06 ns | 11: the five zcc gain stages' feed and the second arming stage's at zero, the zcc threshold_d2s, the arming preamplifier's limit and feed, both arming gain stages' limits, the arming output's tau_fall |
| ff_hot | 47.1 ps | 0 | 2.98 ns | 2.88 ns | 6: the zcc first stage's feed at its lag, four zcc gain stages' feed at zero, the arming preamplifier's feed |

The feeds at zero are the bound doing its work: those stages' waveforms would take a lead. The arming stages end on their limits' upper bound because they are fitted only up to ARM's edge, before they saturate; their limit then only sets how linear they stay, and the ARM edges come within the arming rows. The references came out of the same run folders as the fit, so a scratch driver that refits from a run folder's records without rerunning the transistors gave the same figures to every digit, and was used to try the bounds.

A scratch refit of those records with one rule opened at a time: the feed-through's lower bound dropped gave 95.4 ps at ss_cold and 93.0 ps at ff_hot (the planted fault model_feed_unbounded, caught by model_error_ss_cold; the patched copy's own bench run read 95.4 ps at ss_cold); the latch's bounds dropped gave 43.9 and 47.3 ps, because the start from the delay run already puts the fit in place; the output poles' bounds dropped gave 44.1 and 48.3 ps; the stage time constants' bounds dropped stopped the fit with a math domain error.
