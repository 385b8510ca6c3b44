# Bandgap core headroom at the cold low-supply corner

## What fails

The bandgap core of cfd_bias (design review R56) stacks MNB, an nfet_01v8_lvt whose drain sits on PG, under the diode MPB, a pfet_01v8_lvt. Its VDS is what the supply leaves after MPB's VSG and the emitter node EB, so it is least at ss_cold, where VBE and the pfet's threshold are largest and the supply lowest. bench/bias_line.sp holds cfd_bias from its merged extraction on its mirror loads and the package model, and reads the unit current (MPO's) and each core device's VDS − VDSsat at 1.71 V and at 1.67 V. 1.67 V is the pin's minimum less the few millivolts that four channels on shared bonds take, with margin. The Makefile gives the core's merged devices their names back from their nets, so the bench can read them. On the cell as drawn (the sizes of e9b5b40, mirror and pair at W = 40 µm, L = 4 µm; `signoff sim signoff/cfd.toml bias_line --corner ss_cold,tt,ff_hot --at flavour=0,1,2,3,4`):

| ss_cold, flavour case | unit current, 1.71 V | 1.67 V | line | MNB VDS − VDSsat, 1.71 V | 1.67 V | VEA − VEB, 1.67 V |
|---|---|---|---|---|---|---|
| 0, no step | 10.157 µA | 10.027 µA | −1.28 % | 101 mV | 64 mV | 4.52 mV |
| 1 | 10.139 µA | 9.995 µA | −1.42 % | 102 mV | 66 mV | 4.69 mV |
| 2 | 10.173 µA | 10.053 µA | −1.18 % | 100 mV | 63 mV | 4.37 mV |
| 3, pfet_01v8_lvt less pfet_01v8 at −3σ | 9.715 µA | 9.108 µA | −6.25 % | −1 mV | −23 mV | 15.12 mV |
| 4, the same at +3σ | 10.295 µA | 10.178 µA | −1.14 % | 208 mV | 171 mV | 3.40 mV |

In case 3 MNB is in triode at both supplies, the pair's own offset grows to 15 mV and the unit current falls 6 %. The DAC's step, the walk adjustment and the arming offset all follow that current. At tt and ff_hot the line stays within −0.58 % in every case. The row bias_line (±1 % at ss_cold in every flavour case) is therefore not met, and stands in signoff/pending.

## Three attempts

Each attempt was redrawn with layout/cfd_bias.tcl and run through the same bench.

1. The core's pfet mirror (MPA, MPB and MPO) at W/L = 50 (W = 275 µm in eleven fingers, L = 5.5 µm), which lowers MPB's overdrive and with it its VSG, and the nfet pair at W = 320 µm (16 fingers), L = 4 µm, in weak inversion. R1 and R2 went to 82.0, 49.5 and 47.5 µm a segment so that the unit current stays near its value at tt. The line was −0.57 to −0.82 % at ss_cold, −0.43 to −0.50 % at tt and −0.35 to −0.41 % at ff_hot, MNB kept 70 mV at 1.67 V in case 3, and the cell was DRC, LVS and LEF clean at 129 280 µm² (`signoff run signoff/cfd_bias.toml`, SIGNOFF PASS, on 1a74e1a). But the whole signoff run of that tree (`make test` on 1a74e1a) failed seeds_walk: seed 17 at ff_hot, its code found at 27 °C and 1.8 V, walked 353.9 ps, with a residual of −0.1153 mV at ff_hot. The same seed on the cell as drawn has −0.0963 mV and walks 227.8 ps (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 17` on a scratch copy of e9b5b40), and without the pad the first attempt still walks 329.6 ps (the same run with the pad taken out of bench/sweep.spice), so the move is the core's.
2. The pfet mirror of attempt 1 with the pair and the resistors as drawn: MNB kept 46 mV at 1.67 V in case 3, but the line was −1.19 % there, and the unit current at tt rose to 11.356 µA from 11.170 µA. Seeds 1 to 17 at ff_hot, codes found at 27 °C and 1.8 V: seed 17 walked 213.3 ps, but seed 11 324.4 ps.
3. Both at the area they have now (mirror W = 88 µm, L = 1.8 µm; pair W = 112 µm, L = 1.4 µm), so that each device's mismatch stays as drawn: MNB kept 95 mV, but the short devices' output conductance took the line to −1.64 to −3.68 % at ss_cold and −1.12 to −1.38 % at tt.

## Why a resize moves the seeds

The merged extraction keeps the device order of layout/cfd_bias.order, so a redrawn cell leaves every device its own mismatch draw. The core's devices scale that draw by their own size, though, and the pair's offset acts across R1 against UT ln 8 = 54 mV, so each chip's unit current, and with it its code step, moves by up to a few per cent. A chip's residual moves by its distance from code 32 times that: on seeds 1 to 17 at ff_hot, attempt 1 moved the residual of the chips at code 32 by at most 0.0015 mV, and that of seed 17, at code 25, by −0.0191 mV, from near the middle of its rounding to its edge. Its drift of −0.031 mV at ff_hot then takes it past the walk window's lower edge.

The fused code's margin beyond the rounding at the temperature extremes is 0.017 to 0.020 mV (walk window note, design review R46), less than the drift's σ of 0.023 mV, so a change that redraws where each chip rounds can turn a passing seed into a failing one. Attempt 1 is the circuit that restores the headroom. It waits for a margin that holds on any draw, from a smaller drift (the drift row, pending) or a wider walk window, and the channel keeps the core as drawn until then.
