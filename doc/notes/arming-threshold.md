# Arming threshold from a designed offset

The threshold of cfd_arm_pre is set by a current, not by a width ratio. A pfet_01v8 source on VBP (W=13.3 L=4, about 6.5 µA at tt) feeds OUTN, and the hysteresis source (W=0.42 L=2.9, about 0.68 µA) is steered to OUTN while ARM is low. OUTP must overcome both, so IN has to fall below VBL by their sum over the gm of one side of the pair. The pair's tail is 48 VBQ units, whose current follows the constant-gm reference, and the VBP current follows the threshold step over R1 of cfd_bias. Their ratio holds within a few per cent from −20 to 85 °C, while a width or resistor ratio would follow n kT/q.

The pair runs near weak inversion at L=1.5, where the ratio tracked best. In operating points of a 4000 µm² pair alone on a VBQ tail, the VBP unit current over the gm of one side moved as follows:

| Pair, one side | tt | ss_cold | ff_hot |
|---|---|---|---|
| L=1, W=4000 | 1 | +9 % | −5 % |
| L=1.5, W=2700 | 1 | +4 % | 0 % |
| L=3, W=1300 | 1 | −6 % | +8 % |

## Reference

The pair takes VBL directly, with no R-C low-pass. A filtered reference would carry about a quarter more signal, but the reference gate of a 7200 µm² pair couples several picofarads to the tail, which follows IN, so a filter capacitor near 50 pF is needed before the gain is worth having. The same gate capacitance on the VBL pin also raises the slope of FRAC − DEL at 5 mV (0.26 against 0.22 mV/ns with the gate on a separate node). A slow ramp on the bench then reads the threshold that a pulse sees.

## Results

In pulse terms, from the arming bench without mismatch:

| Corner | Threshold | Release | Hysteresis | VBL − V(IN) at the rise |
|---|---|---|---|---|
| tt | 2.46 mV | 1.92 mV | 0.55 mV | 1.64 mV |
| ss_cold | 2.47 mV | 1.87 mV | 0.60 mV | 1.70 mV |
| ff_hot | 2.55 mV | 2.01 mV | 0.54 mV | 1.62 mV |

The pin fraction of a slow ramp is 0.67 at tt, 0.69 at ss_cold and 0.64 at ff_hot, because the divider moves with the resistor corner. A 5 ns edge keeps about 0.58 of the step at the peak, so a real 5 mV pulse needs about a tenth more step than the ramp.

On 20 mismatch seeds at each corner (`signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot`, on the schematic, with the pair as one instance a side) the threshold ran 2.04 to 2.98 mV with σ 0.31 mV at tt, 2.06 to 2.94 mV with σ 0.29 mV at ss_cold and 1.86 to 3.40 mV with σ 0.46 mV at ff_hot. The lowest release was 1.34 mV, at ff_hot.

The figures without mismatch come from `signoff sim signoff/cfd.toml arming` at each corner on the schematic. The earlier finger-ratio design (25 and 24 fingers) read 3.69, 3.33 and 2.99 mV in pulse terms at tt, ss_cold and ff_hot.
