# Trim span

For code c the DAC puts (2c − 64) unit currents across the first-stage loads, with a fixed unit on TRN for the zero at code 32 and a rounding unit that RND steers onto TRN during the search. With W = 1 µm and L = 4 µm each unit carried 0.82 µA from VBP and one code step was 0.094 mV at the comparator input at tt, so the DAC spanned −3.0 to +2.9 mV against the specification's ±4 mV. A step of 0.125 mV needs 4/3 of the unit current.

## Unit width

Every unit, the fixed unit and the rounding unit stay pfet_01v8 on VBP with L = 4 µm, so the step over the first stage's gm keeps the temperature behaviour of the trim temperature note, and only the width changes. The current does not follow the width in proportion at this size.

| Unit W | Unit current | Code step at tt |
|---|---|---|
| 1 µm (before) | 0.819 µA | 0.0937 mV |
| 1.33 µm | | 0.1114 mV |
| 1.6 µm | | 0.1258 mV |
| 1.585 µm (now) | 1.093 µA | 0.1250 mV |

At W = 1.585 µm the unit current is 1.334 times that at 1 µm. The 65 units that always conduct (63 binary, the fixed unit and the rounding unit) draw 71.0 µA from VDD, 17.8 µA more than before, and the supply bench gives 4.302 mA at tt (4.28 mA before).

## Figures on the nominal chip

The code step is the mean over codes 24 to 40 of the balance read both ways (ramp error note), at the corner's temperature and supply.

| Corner | Code step | RND shift | Code 0 | Code 63 |
|---|---|---|---|---|
| tt | 0.1250 mV | 0.0625 mV | +4.001 mV | −3.879 mV |
| ss_cold | 0.1265 mV | 0.0632 mV | +4.050 mV | −3.922 mV |
| ff_hot | 0.1311 mV | 0.0656 mV | +4.176 mV | −4.086 mV |

The DAC therefore spans −3.88 to +4.00 mV at tt, and with the rounding a chip whose offset lies between −3.94 and +4.06 mV is trimmed. The mid-tread zero stays at code 32, and the RND shift is half a step within 0.1 % at every corner, because the rounding unit is a copy of the unit. The model bench's fit of the DAC ramps gives 0.12506, 0.12650 and 0.13105 mV at tt, ss_cold and ff_hot.

## Effect on the residual

The rounding now spans ±0.0625 mV, against ±0.047 mV before, so the residual spreads more. On seeds 1 to 20, with the code found at 27 °C and 1.8 V:

| Corner | Residual | Mean | Sigma |
|---|---|---|---|
| tt | −0.057 to +0.052 mV | −0.001 mV | 0.036 mV |
| ss_cold | −0.079 to +0.077 mV | −0.009 mV | 0.045 mV |
| ff_hot | −0.094 to +0.127 mV | −0.002 mV | 0.058 mV |

The found codes run from 23 to 48 (σ 6.5 codes), against 20 to 53 (σ 8.5) with the old step.

At tt and ss_cold the seeds bench keeps the figures it had with the old step. At tt it gives no pulse errors, walks of 47 to 247 ps (seed 18), arming leads of at least 3.24 ns and ZC low at least 3.50 ns before the 5 mV crossing. At ss_cold seed 17 still gives its 5 pulse errors and no walk, and the other 19 seeds walk 26 to 218 ps (seed 9), with leads of at least 6.13 ns and ZC low at least 3.64 ns before the crossing.

At ff_hot the seeds bench, with the code found at 27 °C and 1.8 V, gives no pulse errors and walks of 98 to 547 ps, with 6 of 20 seeds over 300 ps (seeds 2, 8, 16, 18, 19 and 20, from 333 to 547 ps), against 7 of 20 from 323 to 485 ps with the old step. All six keep a positive residual at ff_hot, from +0.041 to +0.127 mV. Seeds 18, 19 and 20 lie beyond the +0.055 mV edge of the window that the architecture gives for ff_hot on the nominal chip, and seeds 2, 8 and 16 lie inside it, so their own dispersion adds to it. The worst, seed 19, keeps +0.127 mV. The arming lead at 5 mV is under 0.3 ns on seeds 4 (−0.24 ns) and 11 (0.18 ns), the same seeds as before (0.012 and 0.064 ns), with residuals of −0.035 and −0.043 mV at ff_hot.

## Search noise

The logic bench's noisy chips see 50 µV rms against the larger step, and its row logic_noise asks for 95 % of 400 chips within 0.094 mV. The model of the search note gives 87.9 % with one sample a bit and 93.2 % with the majority of three in bits 1 and 0, and the bench's seeded draw gives 94.75 % (379 of 400 chips, one chip beyond 0.15 mV, residual sigma 50.2 µV), so the row is missed by one chip. The same model reaches the row only with more samples:

| Samples of bits 0, 1, 2 (others one) | Added samples | Within 0.094 mV | Beyond 0.15 mV |
|---|---|---|---|
| 3, 3, 1 (now) | 4 | 93.2 % | 0.37 % |
| 3, 3, 3 | 6 | 94.2 % | 0.21 % |
| 5, 5, 1 | 8 | 95.0 % | 0.31 % |
| 5, 5, 3 | 10 | 96.0 % | 0.16 % |
| 3 on every bit | 12 | 95.1 % | 0.08 % |
| 7, 7, 3 | 14 | 96.9 % | 0.16 % |

Each added sample costs one cycle of the search window. The search now takes majorities of five in bits 1 and 0 and of three in bits 3 and 2, 37 cycles (search noise note).

## Runs

- Code steps, RND shift and end codes: scratch copies of the decks of `signoff sim signoff/cfd.toml trim --corner CORNER --samples 0` with the codes and RND on sources, on commit 3c2200b and, for W = 1.33 and 1.6 µm, on the same tree with the widths changed. The unit currents come from an operating point of cfd_bias and cfd_trimdac with TRP and TRN held at 0.2 V. None of these decks is committed.
- Model bench: `signoff sim signoff/cfd.toml model --corner tt -j 1 --out build/sim-model`, and the same at ss_cold and ff_hot, on commit 3c2200b.
- Supply: `signoff sim signoff/cfd.toml supply --corner tt -j 1 --out build/sim-supply` on commit 3c2200b.
- Residuals: `signoff sim signoff/cfd.toml trim --corner CORNER --samples 20 -j 2 --out build/sim-trim-CORNER` on commit 3c2200b.
- Seeds: `signoff sim signoff/cfd.toml seeds --corner CORNER --samples 20 -j 2 --out build/sim-seeds-CORNER` on commit 3c2200b.
- Logic bench: `signoff sim signoff/cfd.toml logic -j 1 --out build/sim-logic` on commit 3c2200b. The model figures come from a numpy model of the search on 400 000 chips, as in the search noise note, which is not part of the project.
