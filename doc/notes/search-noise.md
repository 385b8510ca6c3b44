# Majority decisions in the trim search

In silicon the search decides on a comparator with about 50 µV rms of input noise. The code step at the comparator input is 0.125 mV at tt (trim span note), so the noise is 0.4 of a step. A wrong decision near a threshold ends the search on the code next to the nearest one. The threshold of bit k lies close to a chip's balance point on a share of chips that halves with each step up in k, so the low bits make most of the misses.

cfd_trim therefore decides each bit by a majority of several ZC samples:

| Bits | Samples |
|---|---|
| 5, 4 | 1 |
| 3, 2 | 3 |
| 1, 0 | 5 |

## Sequence

Edges are the CLK rising edges after TEST rises. After its trial is set, a bit of k samples takes k + 2 edges: one for the chain to settle, k samples, and one that counts the last sample, decides the bit and sets the next trial.

| Edge | Action |
|---|---|
| 1, 2 | TEST passes the two-stage synchroniser. CODE is 32 and RND is high from the moment TEST rises, so the chain settles on the MSB trial |
| 3 | ZC sample of bit 5 |
| 4 | bit 5 decided, trial of bit 4 |
| 5 to 7 | bit 4 (sample on 6) |
| 8 to 12 | bit 3 (samples on 9 to 11) |
| 13 to 17 | bit 2 (samples on 14 to 16) |
| 18 to 24 | bit 1 (samples on 19 to 23) |
| 25 to 31 | bit 0 (samples on 26 to 30), start bit on SDO |
| 32 to 37 | the code, MSB first |

The sequence takes 37 cycles (3.7 µs at 10 MHz), against 29 with majorities of three in bits 1 and 0 alone and 25 with one sample a bit. Every sample still comes at least two periods after its trial was set. The tester takes the last bit on the falling edge after edge 37, 3.65 µs after TEST rises if TEST rises just before an edge and at most 3.75 µs otherwise.

The trim bench and the channel's sweep (channel, seeds and noise benches) raise TEST at 0.2 µs, read the code that the tester took from SDO at 4.05 µs, at the end of their search analysis, and drop TEST at 4.1 µs (search start note). That keeps the two cycles of margin that the 29-cycle search had, and costs 0.8 µs more of the coarse search analysis in every run. The logic bench holds its searches to the same window.

## Choice of samples

A numpy model of the rounding search on 400 000 chips, with balance points spread evenly over the code range, a step of 0.125 mV and an independent noise value at every sample, gives the following. Cycles count the whole sequence, with the MSB trial held from reset.

| Samples of bits 0, 1, 2, 3 (others one) | Cycles | Within 0.094 mV | Beyond 0.15 mV | Residual sigma |
|---|---|---|---|---|
| 1, 1, 1, 1 | 25 | 87.9 % | 1.06 % | 60 µV |
| 3, 3, 1, 1 (before) | 29 | 93.2 % | 0.37 % | 52 µV |
| 3, 3, 3, 1 | 31 | 94.2 % | 0.21 % | 51 µV |
| 5, 5, 1, 1 | 33 | 95.1 % | 0.33 % | 49 µV |
| 5, 5, 3, 1 | 35 | 96.1 % | 0.16 % | 48 µV |
| 3 on every bit | 37 | 95.1 % | 0.07 % | 49 µV |
| 5, 5, 5, 1 | 37 | 96.4 % | 0.15 % | 47 µV |
| 7, 5, 3, 1 | 37 | 96.6 % | 0.16 % | 47 µV |
| 5, 5, 3, 3 (now) | 37 | 96.5 % | 0.08 % | 47 µV |
| 7, 7, 3, 1 | 39 | 96.9 % | 0.16 % | 46 µV |
| 7, 7, 3, 3 | 41 | 97.4 % | 0.08 % | 45 µV |

The project's row logic_noise asks for at least 95 % of the bench's 400 seeded chips within 0.094 mV, the residual budget of half a step plus the DAC's step error. One standard error of a 400-chip draw is about one point, so a choice at 96.1 % holds the row only on about five draws in six. We took the cheapest choice near 96.5 %, and of the three at 37 cycles the one with bits 3 and 2 at three samples, which halves the chips beyond 0.15 mV. A replay of the bench's own draw through the same model, with the window of each choice, gives 94.0 % for 5, 5, 3, 1 at 35 cycles and 96.25 % for 5, 5, 3, 3.

## Result

The logic bench runs the logic around the comparator model on 400 seeded chips with 50 µV rms at the comparator input (seed 1) and a code step of 0.125 mV.

| Logic | Within 0.094 mV | Beyond 0.15 mV | Residual sigma | Last SDO bit after TEST rises |
|---|---|---|---|---|
| 3, 3, 1, 1 samples, 29 cycles | 94.75 % (379 chips) | 0.25 % (1 chip) | 50.2 µV | 2.93 µs |
| 5, 5, 3, 3 samples, 37 cycles | 96.5 % (386 chips) | 0.5 % (2 chips) | 45.2 µV | 3.73 µs |

The last SDO bit is the latest over every case, which is a restart whose TEST rose just after a CLK edge. The largest residual of the new logic is 0.163 mV.

The 14 chips outside 0.094 mV each end one code from the nearest. A replay of the same draw in the numpy model, sample by sample, misses the same 14 chips and one more, whose deciding sample lay 0.5 µV from its threshold. The two chips beyond 0.15 mV lost a majority to two of three samples of bit 2 near 2 sigma (chip 305) and to three of five samples of bit 0 near 2 sigma (chip 163). The model puts 0.08 % of chips beyond 0.15 mV, so the residual row on transistors, which runs noiseless, still does not see the whole search noise.

## Earlier step

With the DAC's earlier step of 0.094 mV the same model gave 91.8 % within 0.094 mV with one sample a bit and 96.0 % with majorities of three in bits 1 and 0, and the logic bench gave 94.25 % and 97.0 %. R19 of the design review was found with the plan's step of 0.127 mV, where one sample a bit gives 87.6 %.

## Runs

- Model figures: a short numpy model of the search that is not part of the project, on 400 000 chips, and the same model replaying the bench's seeded draw.
- Bench, 37 cycles: `signoff sim signoff/cfd.toml logic -j 1 --out build/sim-logic` on commit b1cd55d.
- Bench, 29 cycles: the same command on commit 3c6da87 (trim span note).
