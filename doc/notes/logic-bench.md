# Logic bench and reset test

The command benches `logic` and `noisy_search` (cfdmeas/logic.py, `--part cases` and `--part chips`) run cfd_trim through d_cosim in ngspice around the comparator and DAC model, cfd_zcc_model, with the bench tester taking the code from SDO as in the channel benches. CLK has 1 ns edges through 50 Ω, TEST and TRIM come through 50 Ω, and both comparator inputs sit at the baseline through 50 Ω as the test switches hold them. Each case is one run of bench/logic.sp with one chip, whose balance point is set by vos. The model's code step is 0.125 mV, the step of the transistors at tt from the model bench's DAC ramps (0.094 mV before the wider trim span, trim span note). A run takes about 0.3 s, so one chip a run costs little, and every search is the first analysis of its run. The whole bench, with the reset test, takes 3 minutes on one core.

## Cases

| Cases | Count | Balance points |
|---|---|---|
| codes | 64 | every code from 0 to 63 |
| half codes | 126 | 0.05 LSB below and above every half code from 0.5 to 62.5 |
| beyond the range | 8 | −40, −3, −0.55, −0.45, 63.45, 63.55, 66 and 100 |
| restarts | 4 | TEST dropped in bit 4, in the majority of bit 0, after the start bit, and twice with a 30 ns drop between two edges, then a new search |
| calibration mode | 20 | the kept code with KEEP and the ARM restart (calibration logic note) |
| noisy chips | 400 | uniform over 0 to 63, 50 µV rms at INP, seed 1 |

TEST rises at 400 ns and falls 3.9 µs later, and the code is read 3.85 µs after TEST rose, which are the offsets from TEST of the channel benches' search, where TEST rises at 0.2 µs. The search takes 37 cycles (search noise note), so the last SDO bit comes 3.66 µs after TEST rises on a first search and at most 3.73 µs after it on the restarts, whose last rise falls at another phase of CLK (`signoff sim signoff/cfd.toml logic -j 1 --out build/sim-logic`, commit b1cd55d). The noise is one Gaussian value a clock cycle from numpy, written as PWL data in series with INP and held over each rising CLK edge, so every ZC sample sees an independent value of the full 50 µV rms.

## Checks

Every case must show the following, or it counts in `failures`:

- the code shifted out on SDO, read on falling CLK edges as the tester reads it, the tester's TRIM pins and CODE all give the same code, and for a noiseless case that code is the nearest one
- the last SDO bit comes before the read time
- CODE equals TRIM, and RND and SDO are low, at two times in every interval with TEST low
- an aborted search shifts out no complete code, and RND is low after the search

A reading that is no logic level counts as a failure too. A failed or desynchronised ngspice run, or one that prints an error or warning, stops the bench with no figure. The bench logic counts the failures of the reset test and the noiseless cases in `failures`, the row logic_bench, and noisy_search those of its chips in its own `failures`, the row noisy_search_bench. The noisy chips give `noise_within_pct` (residual |vos + (c − 32)·LSB| within 0.094 mV), `noise_over_limit_pct` (beyond 0.15 mV), and the sigma, mean and largest magnitude of the residual.

The reset test, bench/cfd_trim_reset_tb.sv, runs in Icarus with every register unknown. One copy of the logic gets TEST low before any clock edge and then a search, the other gets clocks with TEST low first. CODE, RND and SDO are checked every 0.5 ns and 0.1 ns after every change from the moment TEST is low, and each check that finds an unknown or floating output adds one to `unknowns`. Its searches, on stand-in comparators and with TEST dropped in the middle of one, add to `failures` when they shift out a wrong code.

The planted fault tests/faults/trim_rounding_reset.patch resets RND to zero with the other search registers. In the faults check of signoff (`signoff run signoff/cfd.toml --only faults -j 2 --out build/signoff-faults`, commit b1cd55d), the logic bench on the patched copy gave 99 failures and 77.75 % of the noisy chips within 0.094 mV, and the row logic_bench failed. The patch now zeroes RND in the restart branch too, and on the logic bench of 0814dd8 it gives 116 failures (calibration logic note). The failures are the 63 cases just above a half code, 32 of the 64 code cases, whose exact balance leaves ZC at mid-swing, two of the restarts, and both searches of the first copy in the reset test.

## ZC crossing a CLK event

In a first version the noise moved 45 ns after each rising edge, 5 ns before the tester's falling edge. On one chip of the faulty logic the model's ZC was still at mid-swing when CLK fell, and both d_cosim instances printed `XSPICE time is behind vtime`, which the bench takes as a failed run. The noise now moves 25 ns after the rising edge, so ZC has settled 25 ns before the falling edge.

## ZC near the balance

The comparator model's ZC passes through mid-swing over a few microvolts of input. On noisy chip 163 of the bench's draw, ZC lay between 0.1 and 0.9 of VDD 1 ns before the edges that took the second and third samples of bit 0, with the model's input 0.8 and 3.8 µV below its balance, and the logic counted both as low samples, as a flip-flop resolving a marginal sample would. Such samples lie within a few microvolts of the balance, a small share of the 50 µV rms noise, so the bench does not check ZC levels and reads the outcome of each search from its code.

## Tester default

The tester drives code 32 on TRIM until it has taken a code from SDO. A search that ends after the read therefore reads as code 32 in the channel benches, which is the right answer on the nominal chip, so the trim bench at tt cannot see it. The bench checks the time of the last SDO bit on every case for that reason.

## TEST pulse in the second analysis

The trim and channel benches pulse TEST from 200 to 300 ns in their second analysis to reset the latch. The MSB trial now sits on CODE and RND during that pulse, and on 8 of 20 mismatch seeds of the trim bench at tt the logic's d_cosim instance prints `XSPICE time is behind vtime` when TEST falls, 0.15 ps ahead of the analog time. The old logic, with CODE 0 during the pulse, printed it on none. The codes are the same and the residuals agree within 0.05 µV, and the trim bench does not read its log for such messages.

## wrdata digits

With the default precision of wrdata, two time points a few femtoseconds apart at a CLK breakpoint came out equal, and the table reader stopped on a time that did not increase. bench/logic.sp sets numdgt to 12 as the other benches do.
