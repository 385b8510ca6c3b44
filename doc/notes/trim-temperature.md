# Trim over temperature

The first cut took every tail and the DAC units from VBP, whose current is nearly flat with temperature. The weak-inversion pair's gm falls as the temperature rises, so the input-referred DAC step followed I/gm. An operating-point run of the first stage and one gain stage at tt gave an LSB of 88, 96 and 105 µV at −20, 27 and 85 °C (−9 % and +9 %). A 2 mV seed trimmed at 27 °C would then be 0.17 mV off at 85 °C, past the residual limit.

We gave the first-stage tail its own constant-gm reference (VBQ in cfd_bias). Its diode MQ1 and the four degenerated units MQ2 to MQ5 are pfet_01v8_lvt fingers of the pair's own size, run at the pair's current density, so the pair's gm follows 1/RQ whatever the inversion level. The DAC units stay on VBP, whose current is the threshold step between nfet_01v8 and nfet_01v8_lvt over R1. Both resistors are res_high_po, so the step over gm is that threshold step times RQ/R1 and follows neither mobility nor kT/q. The threshold step moves by +0.9 % from 27 to 85 °C and −0.3 % to −20 °C.

| Reference of the first-stage tail | −20 °C | 27 °C | 85 °C |
|---|---|---|---|
| VBP (first cut) | 88.1 µV | 96.4 µV | 104.8 µV |
| VBQ, RQ = 10 kΩ | 90.5 µV | 89.0 µV | 88.9 µV |
| VBQ, RQ = 12 kΩ | 105.0 µV | 102.9 µV | 101.6 µV |

RQ is 11 kΩ in the schematic. The loop has its own start-up branch (MSQ1 to MSQ3), its own start-up row in signoff/cfd.toml, and its own probe in the supply bench, so a tail reference resting at zero current fails both. Its diode was doubled after the first start-up run, because 10 pF of VBQ decap slewed from one unit took 1.02 µs to settle; it now takes 0.51 µs at tt.

The step still moves with the supply, about −2.5 % from 1.8 to 1.89 V at tt, because the constant-gm loop's current rises 4 % with VDD through the channel-length modulation of its L = 0.5 µm units while the VBP loop's rises 1.7 %.

The LSB figures come from operating-point runs of cfd_bias, cfd_zcc_pre, cfd_trimdac and one cfd_gain at tt with the first-stage inputs tied to 0.6 V, at states that were not committed. The start-up figures come from `signoff sim signoff/cfd.toml startup --corner tt` on the schematic.
