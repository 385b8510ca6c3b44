# Majority decisions in the trim search

In silicon the search decides on a comparator with about 50 µV rms of input noise. The code step at the comparator input is 0.094 mV at tt on the transistors (the model bench's fit of the DAC ramps), not the 0.127 mV of the plan, so the noise is 0.53 of a step. A wrong decision near a threshold ends the search on the code next to the nearest one. The threshold of bit k lies close to a chip's balance point on a share of chips that halves with each step up in k, so bits 0 and 1 make about three quarters of the misses.

A numpy model of the rounding search on 400 000 chips, with balance points spread evenly over the code range and an independent noise value at every sample, gives the following with one ZC sample a bit. R19 of the design review was found with the plan's step.

| Code step | Within 0.094 mV | Beyond 0.15 mV | Residual sigma |
|---|---|---|---|
| 0.127 mV (plan) | 87.6 % | 1.11 % | 61 µV |
| 0.094 mV (transistors at tt) | 91.8 % | 0.48 % | 54 µV |
| 0.125 mV (transistors at tt, W = 1.585 µm units) | 87.9 % | 1.04 % | 60 µV |

cfd_trim therefore decides bits 1 and 0 by a majority of three ZC samples, and bits 5 to 2 by one sample as before.

## Sequence

Edges are the CLK rising edges after TEST rises.

| Edge | Action |
|---|---|
| 1, 2 | TEST passes the two-stage synchroniser. CODE is 32 and RND is high from the moment TEST rises, so the chain settles on the MSB trial |
| 3 | ZC sample of bit 5 |
| 4 | bit 5 decided, trial of bit 4 |
| 5 to 13 | bits 4, 3 and 2, three edges each (settle, sample, decide with the next trial) |
| 14 to 23 | bits 1 and 0, five edges each (settle, three samples, decide) |
| 23 | start bit on SDO |
| 24 to 29 | the code, MSB first |

The sequence takes 29 cycles (2.9 µs), against 27 cycles (2.7 µs) with one sample a bit. Every sample still comes at least two periods after its trial was set. The tester takes the last bit on the falling edge after edge 29, 2.85 µs after TEST rises if TEST rises just before an edge and at most 2.95 µs otherwise.

## Choice of bits and samples

The channel, seeds, noise and trim benches read the code that the tester took from SDO 3.05 µs after TEST rises, at the end of their search analysis. The search with one sample a bit had its last bit taken 2.66 µs after TEST rose, which left three cycles, and each added sample costs one cycle. We moved the MSB trial into the reset state of the search registers, so that the chain settles on it while TEST passes the synchroniser. That gives back the old first cycle and the settling cycle of bit 5, and five cycles allow two bits of three samples.

The same model gives these figures for other choices, with the step of 0.094 mV. The added cycles are counted before the two that the reset state gives back.

| Samples of bits 0, 1, 2 (others one) | Added cycles | Within 0.094 mV | Beyond 0.15 mV | Residual sigma |
|---|---|---|---|---|
| 1, 1, 1 | 0 | 91.8 % | 0.48 % | 54 µV |
| 3, 1, 1 | 2 | 94.2 % | 0.37 % | 50 µV |
| 3, 3, 1 | 4 | 96.0 % | 0.20 % | 46 µV |
| 3, 3, 3 | 6 | 96.9 % | 0.10 % | 44 µV |
| 5, 5, 5 | 12 | 98.2 % | 0.09 % | 40 µV |
| 3 on every bit | 12 | 97.7 % | 0.01 % | 43 µV |
| 5 on every bit | 24 | 99.1 % | 0.00 % | 38 µV |

Any choice below the third row needs a longer search analysis in the channel benches, with test_off moved along with it, and every added microsecond is paid in each of the 60 seeds runs.

## Result

The logic bench runs both versions of the logic around the comparator model on 400 seeded chips with 50 µV rms at the comparator input (seed 1) and a code step of 0.094 mV.

| Logic | Within 0.094 mV | Beyond 0.15 mV | Residual sigma | Largest residual | Last SDO bit after TEST rises |
|---|---|---|---|---|---|
| one sample a bit | 94.25 % | 0.25 % (1 chip) | 51.3 µV | 0.151 mV | 2.73 µs |
| majority of three in bits 1 and 0 | 97.0 % | 0 | 41.8 µV | 0.120 mV | 2.93 µs |

The project's row logic_noise asks for at least 95 % of the seeded chips within 0.094 mV, so at most one chip in twenty outside the residual budget of half a step plus DNL. The model puts the majority logic at 96.0 %, one standard error of a 400-chip draw above the row, and the one-sample logic at 91.8 %. The fixed draw of the bench reads one point above the model for the majority logic and two and a half for the one-sample logic. About one chip in 500 still ends beyond 0.15 mV, so the residual row on transistors, which runs noiseless, does not see the whole search noise.

The Monte Carlo figures come from a short numpy model of the search that is not part of the project. The bench figures come from `signoff sim signoff/cfd.toml logic --corner tt` on this logic and, for the first row, on a copy of the tree with the one-sample logic of commit f383acb.

## Step of 0.125 mV

The DAC now steps 0.125 mV at tt (trim span note). The same model puts the majority logic at 93.2 % within 0.094 mV and 0.37 % beyond 0.15 mV, and the logic bench's seeded draw at 94.75 %, one chip short of the row logic_noise. The trim span note lists the sample counts that the model puts above the row.
