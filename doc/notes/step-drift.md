# DAC step over supply and temperature

The input-referred code step is the DAC unit current over the first-stage gm. The unit current comes from VBP, whose loop sets the threshold step between nfet_01v8 and nfet_01v8_lvt across R1, and the gm from the constant-gm loop behind VBQ, which holds gm·RQ. Both resistors are res_high_po, so the step follows that threshold step and neither resistor. The tester fuses the code at 27 °C and 1.8 V, so any move of the step between there and the operating corner, times the chip's correction (c − 32), is a drift of the trimmed balance.

The step bench reads the step on the nominal chip from DC sweeps of the first stage's balance at codes 0 and 63, once at 27 °C and 1.8 V and once at the corner, in one deck. The row step_corners holds the corner's step within ±1 % of the first at ss_cold and ff_hot.

| Design | tt, −20 °C | tt, 85 °C | tt, 1.71 V | tt, 1.89 V | ss_cold | ff_hot | step at tt |
|---|---|---|---|---|---|---|---|
| today: constant-gm units L = 0.5 µm | +0.19 % | +0.51 % | +1.58 % | −1.55 % | +3.64 % | +1.21 % | 0.1250 mV |
| attempt 1: units L = 2 µm (W = 120 µm), RQ L = 23.1 µm | −0.21 % | +1.82 % | −0.13 % | −0.04 % | +0.95 % | +3.63 % | 0.1236 mV |
| attempt 2: units L = 1.5 µm (W = 90 µm), RQ L = 25 µm | −0.21 % | +1.60 % | +0.15 % | −0.31 % | +1.22 % | +2.92 % | 0.1303 mV |
| attempt 3: units L = 2 µm, RQ L = 36 µm, VBQ mirror 6 : 3 (was 4 : 2) | −0.93 % | +2.18 % | −0.03 % | −0.15 % | +0.21 % | +3.55 % | 0.1313 mV |

## What the attempts show

- The supply term is the channel-length modulation of the constant-gm loop's L = 0.5 µm units, as R32 found. At L = 2 µm the loop's current moves +1.5 % from 1.8 to 1.89 V, the same as the VBP loop's, and the step moves less than 0.2 % over the supply range at tt.
- What is left is temperature, and it depends on the process. From 27 °C the step rises by 1.2 % at ss and −20 °C and by 2.0 % at ff and 85 °C with today's loop, and by 0.5 to 0.8 % and 1.8 to 3.2 % with the longer units. The current reference carries it: at ff from 27 to 85 °C the unit current times R1 rises 1.9 % while gm·RQ stays within 0.4 %, so the threshold step between the two nfet types has a temperature coefficient that changes sign between ss and ff.
- Every knob of the loops trades ss_cold against ff_hot. A larger RQ with today's units gives ss_cold +3.93 % and ff_hot +0.03 % (RQ L = 36 µm) or +4.27 % and −0.73 % (45 µm). Running the pair at a higher current density than the loop's units, as attempt 3 does to hold the step, moves ss_cold towards zero and ff_hot away. The sum of the two temperature terms was never below 2.1 % in these runs, so no supply coefficient puts both corners within ±1 %.
- Today's design meets ff_hot best, where the supply term (−1.2 %) cancels part of the temperature term. ff_hot has the narrowest walk window (residual −0.121 to +0.035 mV), and the longer units move its step drift from 1.2 % to 2.9 % or more, so none of the attempts was taken into the design.

Over the codes found on the 20 seeds, the step's share of the drift is σ 0.029 mV at ss_cold and 0.010 mV at ff_hot with today's design, and would be 0.010 and 0.024 mV with attempt 2 (residual drift note).

The step row stays in signoff/pending. Holding the step within ±1 % needs a reference whose voltage does not follow the process in temperature, for example a DAC current from a bandgap core on the kit's parasitic PNP, in place of the threshold step.

## Runs

- Today's design: `signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot` on the schematic of cfd_bias and the extracted first stage.
- Attempts and the single-condition columns: scratch copies of those runs' decks with cfd_bias edited as in the table, and the same sweeps at one temperature or supply at a time. They are not committed.

## A flat reference

The bandgap core of the flat reference note gives the DAC unit VBE/R2 + UT ln 8/R1, with R1 and R2 of RQ's width in one array, so the step follows a bandgap voltage over like resistors. With R2/R1 chosen on this bench, the step moved +0.589 % at ss_cold and +0.633 % at ff_hot (`signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot -j 2` on commit 5d0f243, cfd_bias from its extraction), within the ±1 % of step_corners. What is left has the same sign at both corners, about +0.6 %, and no ratio of R2 to R1 moved it. With the VBQ loop's units at L = 2 µm (attempt 1 above, now on the bandgap core) and R1 and R2 chosen again, the step moves +0.16 % at ss_cold and +0.27 % at ff_hot (`signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot -j 8` on d778b8e). The supply term that the longer units take out no longer needs a temperature slope to cancel it, so both corners sit near zero. That design is in the channel (flat reference note, section In the channel), and step_corners is met.
