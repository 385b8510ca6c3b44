# Search started before the bias settled

The channel, seeds, noise and trim benches start the search analysis from a supply ramp of 100 ns and raised TEST at 400 ns. With one sample a bit, the MSB was sampled on the fifth CLK edge after TEST rose, about 0.9 µs into the run. The majority logic holds the MSB trial from reset and samples it on the third edge, about 0.7 µs into the run.

## Failure

In the whole signoff run of commit 7cce5d3, six of the 20 seeds at ss_cold came back with code 32, where the same seeds found 28 to 32 at tt and ff_hot. Their MSB was kept, and every later bit was then dropped, which is the pattern of a wrong first decision. At the ss process the constant-gm reference of the first-stage tail settles about 0.7 µs after the ramp, so the first sample came before the chain's balance had settled, and seeds whose balance lay a few codes below 32 read as above it. Those seeds then had a residual of up to 0.4 mV at the corner, ZC held high through the 5 mV pulse (seeds_lobe 0 ns, walk up to 6.7 ns), and the arming lead had no value. The one-sample logic passed only because its first sample came 0.2 µs later.

## Fix

The start-up rows allow the references 2 µs to settle after the supply ramp ends, so a tester must wait that long before it raises TEST, and the datasheet says so. The search benches now raise TEST at 2.1 µs. With the 29-cycle search of that commit they read the code 3.05 µs later, at 5.15 µs, and TEST fell at 5.2 µs. The logic was unchanged by this fix. In a copy of the tree of commit 7cce5d3 with that change, which commit cae7943 then made, the first five seeds at ss_cold found 43, 54, 29, 21 and 29, and seed 5 walked 34 ps instead of 6.0 ns (`signoff sim signoff/cfd.toml seeds --corner ss_cold --samples 5`).

## Longer search

The search now takes 37 cycles (search noise note), so its last SDO bit is taken 3.66 µs after TEST rises in the benches, at 5.76 µs. The trim bench and the channel's sweep read the code at 5.95 µs, and TEST falls at 6.0 µs, which keeps the two cycles of margin that the 29-cycle search had. TEST still rises at 2.1 µs, so no sample comes earlier after the supply ramp than before. On seeds 1 to 20 at tt the trim bench finds the same codes as with the 29-cycle search, with the same residuals to the printed digit (`signoff sim signoff/cfd.toml trim --corner tt --samples 20 -j 2 --out build/sim-trim-tt`, on commit b1cd55d and on commit 3c6da87). On the nominal chip the channel bench at tt still finds code 32 with no pulse errors and a walk of 109 ps (`signoff sim signoff/cfd.toml channel --corner tt -j 1 --out build/sim-channel-tt`, commit b1cd55d).

## Settled start

The start-up rows hold both references within 2 µs of a 100 ns or a 10 µs supply ramp, and a tester must wait that long, so the search benches no longer simulate the wait. The search starts from the settled operating point at the full supply, TEST rises at 0.2 µs and falls at 4.1 µs, and the code is read at 4.05 µs. On 20 seeds at every corner the trim and seeds benches find the same codes as with the start from the ramp, and the residuals move by at most 0.0001 mV (bench CPU time note).
