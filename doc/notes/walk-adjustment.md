# Walk adjustment

A trimmed chip keeps a residual b at the comparator, and its 5 mV edge moves by about b/K. The search rounds to the nearest code, so b spreads over half a step either side of the chip's balance at 27 °C, while the walk window of the nominal chip is not centred on zero (walk window note). In normal operation the DAC therefore adds a fixed step that moves the rounding interval to the window's centre, as the walk adjustment of a classic CFD does. In test mode the step is off, so the search still ends on the nearest code and the fused code means what it did.

## Design

cfd_trim drives a new output WADJ, the inverse of TEST. It needs no register, so it is defined by TEST alone from power-up, as CODE, RND and SDO are.

| Pin | Block | Direction | Function |
|---|---|---|---|
| WADJ | cfd_trim | out | low in test mode (TEST high), high in normal operation |
| WADJ | cfd_trimdac | in | steers the walk-adjustment unit onto TRP while high, parks it on VSS while low |

cfd_trimdac holds one more current source, MUW, a pfet_01v8 on VBP with the unit's width (1.585 µm) and L = 19 µm. A pair of nfet switches steers it onto TRP while WADJ is high and onto VSS while WADJ is low, as the rounding unit is parked, so the source never starves and VBP sees the same load in both states. TRP lowers the balance (a kept code bit moves the balance down, and the rounding unit on TRN moves it up), so WADJ high moves the balance by −0.0126 mV at FRAC − DEL.

The fraction of a unit current is set by the length alone. A longer device keeps the unit's overdrive and grows in area, so its threshold mismatch falls (30.1 µm² against the unit's 6.3 µm²), whereas a narrower device would have a larger mismatch than a unit and would fall into the narrow-width effect that the trim span note met at W = 1 µm. L is the one size to change when the window moves.

| MUW length | Current over a unit's | Step at tt |
|---|---|---|
| 4 µm (a unit) | 1.000 | |
| 6 µm | 0.645 | |
| 6.7 µm (first cut) | | −0.0362 mV |
| 7 µm | 0.548 | |
| 9 µm | 0.422 | |
| 9.5 µm (second cut) | 0.400 | −0.0253 mV |
| 10 µm | 0.380 | |
| 18 µm | | −0.0135 mV |
| 19 µm (with the leaves from their schematics) | | −0.0126 mV |
| 20 µm | | −0.0120 mV |

The current ratios come from an operating point of cfd_bias and cfd_trimdac at tt with TRP and TRN held at 0.2 V and the length edited in the netlist. The first cut took the −0.036 mV of the architecture's window. The walk window note then chose −0.025 mV, because the window must hold the rounding interval at every corner after each corner's own residual of the nominal chip, which every chip shares, and the ff_hot residual of −0.020 mV moved the centre by that much. With the flat gain stages the window moved, and the same note chooses −0.0125 mV on that design. The steps at 18 to 20 µm come from the wadj bench at tt. With every leaf drawn and extracted the window moved again, and MUW is now L = 9 µm (section On the extracted channel).

## Step

The wadj bench reads the balance of the nominal chip at code 32 with WADJ low and with WADJ high, each ramped up and down through the shaper's impedance and taken as the mean of both edges (cfdmeas.ramp's reading, here through cfdmeas.wadj). It prints wadj_step_mv, the second less the first, and the row wadj_step holds it at tt within ±10 % of the window's centre, now −0.0268 mV.

| Corner | WADJ low | WADJ high | wadj_step_mv | Over the code step |
|---|---|---|---|---|
| tt | −0.0019 mV | −0.0145 mV | −0.0126 mV | 0.101 |
| ss_cold | −0.0005 mV | −0.0133 mV | −0.0128 mV | 0.101 |
| ff_hot | −0.0054 mV | −0.0186 mV | −0.0131 mV | 0.100 |

These come from `signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot` on the circuits of the commit that sets L = 19 µm, with the flat gain stages. The second cut (L = 9.5 µm, before the flat gains) gave −0.0253, −0.0258 and −0.0263 mV, 0.20 of a code step.

The step is a fixed share of a code step at every corner, because the unit and MUW sit on the same VBP, so it moves with the step as the rounding does. On 10 mismatch seeds at tt the second cut ran from −0.0261 to −0.0228 mV (σ 0.0012 mV, 4.7 % of the step), read with the offset bench's span of ±10.7 mV at the source so that the untrimmed seeds switch. That spread is below the code step's own σ of 5.7 % (search bias note) and small against the window's margin (walk window note).

## On the extracted channel

With every leaf simulated from its extraction, the walk window of the nominal chip (`make walk-window JOBS=7` on commit b4a0f39, walk window note) runs from −0.107 to +0.044 mV over the three corners, and its centre for the rounding interval is an adjustment of −0.0268 mV, where the leaves' schematics had put it at −0.0125 mV. The chain behind the first stage is slower on its extraction, so a positive residual loses the lobe's help sooner: at ff_hot the walk of the nominal chip reaches 300 ps at b = +0.044 mV, where it read 290 ps at +0.061 mV before. With the old step, the 20 seeds at ff_hot sat between −0.060 and +0.046 mV, and the one at +0.046 mV walked 318 ps.

MUW is therefore L = 9 µm in the schematic and in the DAC's layout, and the wadj_step row holds −0.0268 mV within ±10 %:

| Corner | WADJ low | WADJ high | wadj_step_mv |
|---|---|---|---|
| tt | −0.0019 mV | −0.0288 mV | −0.0269 mV |
| ss_cold | −0.0013 mV | −0.0282 mV | −0.0269 mV |
| ff_hot | −0.0045 mV | −0.0326 mV | −0.0280 mV |

These come from `signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot` on the extracted channel with L = 9 µm.

## Effect on the other rows

The figures of this section and the next are those of the second cut (L = 9.5 µm, before the flat gain stages). The README gives those of the final design from its run.

- The residual rows read the balance with TEST low, so they include the adjustment. On 20 seeds at tt the residual runs from −0.076 to +0.030 mV (mean −0.019 mV, σ 0.027 mV), within the ±0.15 mV of the residual rows.
- The interval bench holds WADJ low, as in test mode, so the search's own bias is read without the adjustment. Its centre is −0.00001 mV, as before, with a normal balance of −0.0012 mV and an interval 0.1252 mV wide.
- The logic bench checks WADJ low at every falling CLK edge while TEST is high (through the search and the shift-out) and high at two points of every TEST-low interval, and the Icarus reset test checks it for unknowns and against TEST every 0.5 ns. The logic bench gives no failure in its 202 cases and no unknown output, and the noisy chips give no failure with 96.5 % of 400 chips within 0.094 mV, as before. The flow routes cfd_trim with WADJ bounded as CODE and RND are (50 ns from every source), with no violation and a worst slack of 0.286 ns at the slow corner and 0.126 ns at the fast one.

## Model

cfd_zcc_model takes WADJ and a parameter wadj_step, the balance shift with WADJ high, so its static balance in normal operation is V(INP, INN) + vos + (code − 32)·lsb − wadj_step = 0. The model bench fits wadj_step from a fourth ramp of bench/model_ramps.spice, code 32 with WADJ high from 3.45 to 4.05 µs, as that balance less the code-32 balance of the first ramp, the same block run that gives lsb. At tt it gives −0.0257 mV.

Both channel runs of the model bench (pulses for the fit and channel for the comparison) hold WADJ high, and the comparator stages are fitted about their values at balance on the WADJ ramp. The bench at tt then gives error_ps 45.1 ps and model_arm_lead_ns 4.50 ns, against 40.9 ps with WADJ low in every run (a scratch copy of the tree with WADJ low in the comparison runs).

Two attempts failed on the way.

- Pulses run with WADJ high and the stages taken about their balance with WADJ low gave error_ps 9300 ps, with the d2s and output constants at their bounds. With the input 0.025 mV off balance the later stages idle about 50 mV from the values that the fit subtracts, so the fitted chain was wrong from its first stage on. The WADJ ramp and its own stage values fixed that.
- Fitting with WADJ low and comparing with WADJ high gave error_ps 78.7 ps. When WADJ rose, the transistors' 5 mV edge came 106 ps earlier and their 500 mV edge did not move, but the model's came 186 ps and 34 ps earlier, because its d2s and output were fitted to a chain idling at its test-mode balance. The model is now fitted in the state in which it is compared.

## Runs

- On commit 8c0556b: the step, `signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot -j 2 --out build/sim-wadj`, and on seeds with `--corner tt --samples 10 --at span=8m -j 1`; the residual, `signoff sim signoff/cfd.toml trim --corner tt --samples 20 -j 2 --out build/sim-trim-tt`; the interval, `signoff sim signoff/cfd.toml interval --corner tt -j 1 --out build/sim-interval`; the noisy chips, `signoff sim signoff/cfd.toml noisy_search --corner tt --out build/sim-noisy`.
- Logic and flow benches: `signoff sim signoff/cfd.toml logic --corner tt --out build/sim-logic` and `signoff sim signoff/cfd.toml flow --corner tt --out build/sim-flow` on commit 3e6e03f.
- The first cut's step of −0.0362 mV: the same wadj command on commit 8e1c69a.
- Current ratios: a scratch operating-point deck of build/xschem/cfd_bias.spice and cfd_trimdac.spice with the kit's tt library, not committed.
- Model: `signoff sim signoff/cfd.toml model --corner tt --out build/sim-model` on commit 3e6e03f, and the two attempts with the same command on commits 8c0556b (9300 ps) and a0d1b0e (78.7 ps). The 40.9 ps comes from the same command in a copy of a0d1b0e with WADJ low in the comparison runs of cfdmeas/model.py and bench/model_channel.spice.

## With the flat reference

With VBP from the bandgap core and the VBQ loop's longer units (flat reference note), the window's centre is an adjustment of −0.0301 mV (walk window note). MUW is L = 8 µm, and the wadj bench reads −0.0300, −0.0300 and −0.0302 mV at tt, ss_cold and ff_hot (`signoff sim signoff/cfd.toml wadj --corner tt,ss_cold,ff_hot -j 3` on d778b8e). The row wadj_step holds −0.0301 mV within ±10 % at tt, from −0.0331 to −0.0271 mV.

