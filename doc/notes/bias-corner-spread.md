# Bias current spread over the corners

The first cut of cfd_bias was a plain beta multiplier. One nfet_01v8 unit formed the VBN diode, four parallel nfet_01v8 units carried the resistor in their sources, and a one-to-one pfet_01v8 mirror closed the loop. With res_high_po at W=1 L=20 the unit current on VBP (VSD 0.9 V) came out as follows.

| Corner | Unit current | Share of tt |
|---|---|---|
| ss_cold | 10.7 µA | 0.70 |
| tt | 15.3 µA | 1.00 |
| ff_hot | 23.3 µA | 1.52 |

A ratio of 2.2 between the extremes cannot be centred within ±30 % of 10 µA by the choice of R alone.

The cause is that in moderate and strong inversion the loop sets the current to about 1/(µCox·R²), and the corners move both terms the same way. ss_cold pairs a high resistor with cold, high-mobility devices, while ff_hot pairs a low resistor with hot, low-mobility ones.

We replaced the four degenerated units by nfet_01v8_lvt units run at the same current density as the diode. The loop then places the threshold step between the two device types across R1 instead of a difference of overdrives. That step is 90 mV at tt and moves by about 7 % over the corners, so the current follows 1/R1 and temperature nearly drops out. The unit current at VSD 0.25 V is now 8.64, 10.06 and 11.67 µA at ss_cold, tt and ff_hot (−14 % and +16 %).

The step relied on the kit's corners moving the lvt and standard thresholds together. The kit's statistics give each flavour a global threshold shift of its own, which moved this current by about ±18 % at three sigma, so a bandgap core has since replaced the threshold step (flat reference note).

The figures come from operating-point runs and `signoff sim signoff/cfd.toml startup` on the schematic during design, at states that were not committed.
