# Arming threshold from a designed offset

The threshold of cfd_arm_pre is set by a current, not by a width ratio. A pfet_01v8 source on VBP (W=12.1 L=4, about 5.9 µA at tt) feeds OUTN, and the hysteresis source (W=0.42 L=2.9, about 0.68 µA) is steered to OUTN while ARM is low. OUTP must overcome both, so IN has to fall below VBL by their sum over the gm of one side of the pair. The pair's tail is 48 VBQ units, whose current follows the constant-gm reference, and the VBP current follows the threshold step over R1 of cfd_bias. Their ratio holds within a few per cent from −20 to 85 °C, while a width or resistor ratio would follow n kT/q.

The pair runs near weak inversion at L=1.5, where the ratio tracked best. In operating points of a 4000 µm² pair alone on a VBQ tail, the VBP unit current over the gm of one side moved as follows:

| Pair, one side | tt | ss_cold | ff_hot |
|---|---|---|---|
| L=1, W=4000 | 1 | +9 % | −5 % |
| L=1.5, W=2700 | 1 | +4 % | 0 % |
| L=3, W=1300 | 1 | −6 % | +8 % |

## Reference

The pair takes VBL directly, with no R-C low-pass. A filtered reference would carry about a quarter more signal, but the reference gate of a 7200 µm² pair couples several picofarads to the tail, which follows IN, so a filter capacitor near 50 pF is needed before the gain is worth having. The same gate capacitance on the VBL pin also raises the slope of FRAC − DEL at 5 mV (0.26 against 0.22 mV/ns with the gate on a separate node). A slow ramp on the bench then reads the threshold that a pulse sees.

## Results

In pulse terms, from the arming bench without mismatch, with cfd_arm_d2s as the output stage:

| Corner | Threshold | Release | Hysteresis | VBL − V(IN) at the rise |
|---|---|---|---|---|
| tt | 2.41 mV | 1.86 mV | 0.55 mV | 1.61 mV |
| ss_cold | 2.40 mV | 1.79 mV | 0.61 mV | 1.65 mV |
| ff_hot | 2.39 mV | 1.85 mV | 0.53 mV | 1.52 mV |

The ratio of the VBP current to the pair's gm still rises by about 5 % from tt to ff_hot, and the pin fraction falls by as much, so without help the threshold at ff_hot would sit about a tenth above tt. The small designed offset of the output stage cancels that (arming output stage note). The pin fraction of a slow ramp is 0.67 at tt, 0.69 at ss_cold and 0.64 at ff_hot, because the divider moves with the resistor corner. A 5 ns edge keeps about 0.55 to 0.59 of the step at the peak, so a real 5 mV pulse needs about a tenth more step than the ramp.

On 20 mismatch seeds at each corner the threshold runs 2.00 to 2.94 mV with σ 0.268 mV at tt, 1.99 to 2.92 mV with σ 0.267 mV at ss_cold and 1.88 to 2.89 mV with σ 0.316 mV at ff_hot, and the lowest release is 1.39 mV, at ff_hot (arming mismatch note, which also gives the 60-seed run).

The figures come from `signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot` on the schematic, without mismatch (`--samples 0`) and with the row's 20 seeds. The design before the arming output stage read 2.46, 2.47 and 2.55 mV, with σ 0.31, 0.29 and 0.46 mV on the same seeds, and the earlier finger-ratio design (25 and 24 fingers) read 3.69, 3.33 and 2.99 mV in pulse terms at tt, ss_cold and ff_hot.

## With the flat reference

VBP now comes from the bandgap core and the first stage's and the preamplifier's VBQ loop has longer units (flat reference note). The nominal threshold fell to 2.383, 2.361 and 2.086 mV at tt, ss_cold and ff_hot, and the low edge of the spread at ff_hot came within 0.02 mV of 1 mV. MO is now W = 12.1 µm at L = 3.7 µm, 8 % more current, which gives 2.564, 2.539 and 2.268 mV (`signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot -j 8` on 41b5b61). The shorter device keeps MO's footprint, and the wider one shorted VBP to VDD in the layout.

## At the kit's skewed corners

The corners of the sign-off move both polarities together, and the flavour cases step one flavour against another of the same polarity, so no bench runs the kit's fs or sf corners. Runs outside CI with the package and code 32 held, on the core macro's extraction and on the channel's extraction with CLK running, found that at fs (fast nfet, slow pfet) at 85 °C both 5 mV pulses of the channel sweep give no OUT pulse at 1.71 V and at 1.89 V. ZC and ZCD rise, but ARM does not. Every larger step is timed, and at the crossings of tt, ss and ff with the supply and temperature ends that were run every pulse is timed, so the miss comes from the skew between the polarities. Those runs were not repeated in this tree, and their commit was not recorded, so their figures are not quoted here.

The cause is the preamplifier's cascodes. At fs and 85 °C the outputs rise while the cascode gate VC, set by a VBP current in a res_high_po, does not, so XMCP and XMCN leave saturation and the input pair's VSG falls. The pair's transconductance into the loads falls with them, and the designed offset current over it becomes a larger threshold, above the 5 mV pulse.

The circuit is unchanged, since the specification names no skewed corner. The datasheet and the README claim one OUT pulse per input pulse at the kit's tt, ss and ff corners only, and the datasheet's Results section gives the fs case at 85 °C as failing on 5 mV pulses.
