# Mean residual after the search

Read both ways on seeds 1 to 20 at tt, the residual after the search centred at +0.019 mV, with 15 of the 20 seeds positive. The design review took this for a bias of the search itself. The runs below show that the search has no bias that the transistors can resolve, and that the +0.019 mV is where the untrimmed balances of those 20 seeds happen to fall within their code steps.

## Static thresholds of the search

The search decides between codes c and c + 1 on the trial c + 1 with RND high, so it keeps c exactly when the static balance with code c + 1 and RND high is below zero and the one with code c and RND high is not. The residual of a chip that keeps c therefore lies in an interval from −r(c) to s(c) − r(c + 1), where s(c) is the local code step and r is the shift that RND gives. For each of the 20 seeds we read the static balance both ways (see the ramp error note) at c − 1, c and c + 1 with RND low and at c and c + 1 with RND high, with the codes held by sources in place of the logic.

| Quantity over the 20 seeds | Mean | Spread |
|---|---|---|
| code step s, down and up from the found code | 0.0928 mV | σ 0.0038 mV |
| RND shift r | 0.0467 mV | σ 0.0020 mV |
| r over the mean step | 0.503 | |
| centre of the interval | −0.0001 mV | −0.0044 to +0.0021 mV |

Every seed's residual lies inside its interval, so the search decided as the static balances predict, with no settling error. The rounding unit is half a step within 0.6 %, and the intervals centre on zero. Seed 9, at +0.0515 mV, sits 0.002 mV from the point where code 29 would have been taken, with a local step of 0.0997 mV.

## Nominal chip with an injected balance

A voltage source in series with the comparator's FRAC input moved the nominal chip's balance across code 32. The search changed from code 32 to 33 at −0.04840 mV, against the midpoint of the two balances at −0.04843 mV, and from 32 to 31 at +0.04547 mV, against +0.04510 mV. The residual at the switching point was within 0.0004 mV of half a step on either side.

## More seeds

On the same bench, seeds 21 to 40 give a mean residual of −0.0045 mV and seeds 41 to 60 give +0.0008 mV. Twenty residuals spread evenly over a step of 0.094 mV have a mean with σ 0.006 mV, so the first 20 seeds lie three sigma out, and the next 40 give −0.0019 mV with σ 0.004 mV. Nothing in the search, the rounding unit or the fixed unit was changed for this.

With the code step of 0.125 mV (trim span note) the same 20 seeds give a mean residual of −0.0011 mV at tt. The same static reading on the new DAC gives a mean step of 0.1248 mV (σ 0.0071 mV), an RND shift of 0.0623 mV (0.499 of the mean step) and interval centres of −0.0002 mV on average (−0.0053 to +0.0028 mV), with every seed's residual inside its interval. On the nominal chip the search switched from code 32 to 33 0.0002 mV from the midpoint of the two balances and from 32 to 31 0.0006 mV from it. The sigma of that draw is now 0.008 mV, so the row residual_mean, which holds the mean within ±0.005 mV, would be missed by an unbiased search on about half of all draws of 20 seeds. It catches a bias of the search only when the bias is larger than that.

## The row on the nominal chip

The mean of 20 residuals cannot resolve a bias of 0.005 mV, so the search's bias is judged on the nominal chip. The interval bench reads three static balances both ways, with the codes and RND on sources: code 32 in normal operation, code 32 with RND high (the MSB trial) and code 33 with RND high (the last trial towards 33). An offset added at the input moves all three alike, so the search keeps code 32 for offsets between the two trial balances, and the residual in normal operation at the centre of that interval is the bias. The row search_bias holds it within ±0.005 mV at tt.

| Reading at tt | 5 mV/µs | 0.5 mV/µs |
|---|---|---|
| code 32, normal operation | −0.0012 mV | −0.0015 mV |
| code 32 with RND | +0.0613 mV | +0.0611 mV |
| code 33 with RND | −0.0638 mV | −0.0641 mV |
| width of the interval | 0.1252 mV | 0.1252 mV |
| centre | −0.00001 mV | +0.000001 mV |

The three balances move by about 0.0003 mV between the two rates, and that common error cancels in the centre, which moved by 0.00001 mV. The row therefore resolves a bias well below its ±0.005 mV. The residual of each seed stays in the residual and residual_corners rows, and residual_mean is gone.

## Runs

- Seeds 1 to 20 and 1 to 60: `signoff sim signoff/cfd.toml trim --corner tt --samples 20` (and `--samples 60`) on commit 3c2200b with the DAC units set back to W = 1 µm, the code step of 0.094 mV.
- Static balances and the injected balance: scratch copies of those runs' decks (ngbehavior hsa, the same seeds), with the search analysis removed and the codes and RND on sources, or with the series source. These decks are not committed.
- New step: `signoff sim signoff/cfd.toml trim --corner tt --samples 20 -j 2 --out build/sim-trim-tt` on commit 3c2200b, and the same scratch decks made from its runs and from the nominal run (`--samples 0`).
- Interval bench: `signoff sim signoff/cfd.toml interval --corner tt`, and the same with `--at rate=500`.
