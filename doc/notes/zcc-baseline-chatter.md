# ZCC chatter at balance

In the first whole-channel run at ss_cold the code found by the search left a residual of a few microvolts, and ZC oscillated at the steady baseline with a period near 8 ns. FRAC − DEL showed ±80 µV of disturbance at the comparator input, which is much larger than any input that was applied.

## Cause

Each time the d2s switched, its tail node and the full-swing node Z kicked the shared VBP line through the gate-drain capacitance of their current sources. The tails of every stage moved with VBP, and the common-mode step at the tail of cfd_zcc_pre reached FRAC and DEL through the gate capacitance of the input pair. FRAC is driven by 75 Ω and DEL by the ladder, so the same charge gave two different voltages, and the difference fed back to the comparator input. A run with ideal inputs, or with 200 pF on VBP, was quiet.

## Fix

cfd_d2s now takes VBP through 10 kΩ into a local 0.85 pF MOS capacitor, and cfd_bias holds about 10 pF of gate on VBP and 1.7 pF on VBN. A scan of the input offset over ±3 µV around balance at ss_cold gave no oscillation. Noise still makes ZC chatter at balance in silicon, which is why the latch needs ZC, ZCD and ARM_D together.

The figures come from a `signoff sim` channel run at ss_cold and from a development deck of the shaper and comparator, both on the schematic, at states that were not committed.
