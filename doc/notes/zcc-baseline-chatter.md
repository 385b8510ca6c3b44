# ZCC chatter at balance

In the first whole-channel run at ss_cold the code found by the search left a residual of a few microvolts, and ZC oscillated at the steady baseline with a period near 8 ns. FRAC − DEL showed ±80 µV of disturbance at the comparator input, which is much larger than any input that was applied.

## Cause

Each time the d2s switched, its tail node and the full-swing node Z kicked the shared VBP line through the gate-drain capacitance of their current sources. The tails of every stage moved with VBP, and the common-mode step at the tail of cfd_zcc_pre reached FRAC and DEL through the gate capacitance of the input pair. FRAC is driven by 75 Ω and DEL by the ladder, so the same charge gave two different voltages, and the difference fed back to the comparator input. A run with ideal inputs, or with 200 pF on VBP, was quiet.

## Fix

cfd_d2s now takes VBP through 10 kΩ into a local 0.85 pF MOS capacitor, and cfd_bias holds about 10 pF of gate on VBP and 1.7 pF on VBN. A scan of the input offset over ±3 µV around balance at ss_cold gave no oscillation. Noise still makes ZC chatter at balance in silicon, which is why the latch needs ZC, ZCD and ARM_D together.

The figures come from a `signoff sim` channel run at ss_cold and from a development deck of the shaper and comparator, both on the schematic, at states that were not committed.

## Toggles at rest with the chip's own noise

The noise bench drives FRAC − DEL at the .noise level of its corner (noise levels note), and at rest ZC does toggle, as expected. Each toggle is a swing of ZC across VDD/2, a rise or a fall. The nominal chip's balance sits about 27 µV from zero in normal operation, 0.6 to 0.85 of the noise's sigma, so the noise crosses it in bursts. The current is the mean VDD current over the noisy baseline less that of the quiet baseline before the noise starts, in the same run.

| Corner | Toggles a µs | VDD current they cost | Charge a toggle | Quiet VDD current |
|---|---|---|---|---|
| tt | 73.2 | 42.4 µA | 0.58 pC | 4.086 mA |
| ss_cold | 32.5 | 22.3 µA | 0.69 pC | 2.915 mA |
| ff_hot | 97.6 | 63.9 µA | 0.66 pC | 5.835 mA |

The toggles cost about 1 % of the supply current at tt and ff_hot. ARM stays low at rest, so the latch holds OUT low and no toggle gives a pulse error.

These figures come from 1.23 µs of noisy baseline (0.12 to 1.35 µs) in `make noise-rest` on commit 4e38246, the noise bench with its first pulse moved to 1.35 µs, on the extracted channel. The nine pulses that follow gave no pulse error at any corner there either. The bench itself reads only 0.12 to 0.35 µs, before its first pulse, and prints 6, 4 and 12 toggles there (26, 17 and 52 a µs) costing 21.2, 14.9 and 41.8 µA. A window of 230 ns holds too few bursts for a rate, so those figures check that the bench reads them and are not the measurement.
