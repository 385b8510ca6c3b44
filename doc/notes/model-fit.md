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
