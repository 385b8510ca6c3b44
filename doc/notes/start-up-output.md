# OUT while the references start

The datasheet asked the tester to wait 2 µs after VDD is in range before it raises TEST, but said nothing about OUT in that time. OUT does pulse then, with IN on a steady baseline.

## Failure

Runs outside CI on the core macro's extraction, with the package and board on every supply pin, IN's source on a steady 0.6 V, code 32, TEST low and no initial condition, ramped the board supply from zero in 100 ns or in 10 µs, or cycled it off and on. At tt and at ff_hot an OUT pulse came shortly after the supply entered its range, and at ff_hot more came during the ramps below 1.71 V. None came at ss_cold, and none came once the references had settled, which was within the 2 µs of the start-up rows in every case run. Those runs were not repeated in this tree, and their commit was not recorded, so their figures are not quoted here.

The path was not traced edge by edge. The latch sets OUT whenever ARM_D, ZC and ZCD are all high, and until VBP, VBQ and VBG settle neither the arming threshold nor the chain's balance is at its operating point, so a quiet input can meet that condition. A readout that counts OUT from the moment VDD is in range counts a false hit.

## Fix

The specification names no condition for OUT during start-up, so the circuit is unchanged. The datasheet's Operation section now says that OUT can pulse while the supply ramps and until the references have settled, so a readout ignores OUT for the first 2 µs after VDD is in range.
