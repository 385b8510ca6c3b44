# Reading the balance on a ramp

The trim and offset benches find the comparator's balance by ramping the baseline source against the signal source and taking FRAC − DEL where ZC crosses half the supply. At small overdrive the chain takes a few nanoseconds to switch, so a rising ramp reads late by the ramp rate times that delay. At the trim bench's rate of 2.5 mV/µs at the comparator input, the rising edge read 0.0087 mV above the mean of both edges, with σ 0.0001 mV over 60 seeds at tt, which is a delay of 3.5 ns. That error entered every residual with one sign. The offset bench, at the same rate and with 60 fF on ZC, read 0.0094 mV late (σ 0.0005 mV over its 30 seeds).

Both benches now ramp up and then down over the same span, and the measurement (cfdmeas.ramp, `--mean`) takes the mean of the level at the first output edge and at the next edge the other way. The delay moves the two readings by equal amounts in opposite directions, so the mean is the static balance. The rising and falling readings are still printed (residual_up_mv, residual_down_mv, offset_up_mv, offset_down_mv). A record in which the second edge is missing, or in which both edges fall on the same direction of the input, gives no figure. The arming bench keeps its single-edge threshold and release.

## Check against a slow ramp

The trim bench was run on seeds 1 to 20 at tt at its normal rate and at a tenth of it. The found codes were the same. The mean of both edges agreed within 0.0023 mV on every seed (mean difference 0.0001 mV), while the rising edge alone differed by 0.0078 mV on average. The differences that remain grow with the distance of the found code from 32 (+0.0023 mV at code 48, −0.0011 mV at code 23), which points to a slow settling after the TEST pulse of the second analysis, when the DAC steps to the MSB trial and back. They stay within the bench's budget of 0.005 mV.

On the nominal chip and on two seeds with the old code step, the slow and the normal reading agreed within 0.0001 mV (nominal), 0.0003 mV (seed 9) and 0.001 mV (seed 15).

## Runs

- `signoff sim signoff/cfd.toml trim --corner tt --samples 20 -j 2 --out build/sim-trim-tt` and the same with `--at rate=500 --out build/sim-trim-slow`, on commit 3c2200b.
- `signoff sim signoff/cfd.toml offset --corner tt --samples 30 -j 1 --out build/sim-offset-tt` on commit 3c2200b, which gives a sigma of 0.841 mV with both readings.
- The 60 seeds: the search bias note.
- The nominal chip and seeds 9 and 15 at a tenth of the rate: scratch copies of the trim decks with the codes on sources, as in the search bias note.
