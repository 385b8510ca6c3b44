# Residual offset at the corners

The tester finds the code at 27 °C and 1.8 V, so the residual at a corner is the rounding of the search plus whatever the comparator's offset and the DAC step do between 27 °C and the corner's temperature and supply. The trim bench now searches at 27 °C and 1.8 V and reads the residual at the corner, and the row residual_corners holds it within ±0.15 mV on 20 seeds at every corner.

## Attempts

Each line is `signoff sim signoff/cfd.toml trim --corner ...` on 20 seeds, on the schematic.

| Design | tt | ss_cold | ff_hot |
|---|---|---|---|
| constant-gm first-stage tail, loads 2 × 400 Ω | | | −0.214 to +0.148 mV, σ 0.083 |
| loads 2 × 350 Ω, so the pair keeps 0.35 V at ff_hot | | | −0.152 to +0.105 mV, σ 0.056 |
| the same with L = 4 µm in the constant-gm loop's NMOS mirror | −0.031 to +0.049 mV, σ 0.023 | −0.060 to +0.120 mV, σ 0.047 | −0.153 to +0.057 mV, σ 0.047 |

With the 400 Ω loads the pair's drains rose to 0.65 V at ff_hot, 0.28 V below its source, and the first-stage gain fell by 13 % from its 27 °C value. Every offset behind the first stage is divided by that gain, so it grew by as much. At 350 Ω the gain stays within 4 % of its 27 °C value at ss_cold and ff_hot. The offset drift of the raw comparator (code 32) from ff at 27 °C and 1.8 V to ff_hot fell from σ 0.096 to 0.045 mV over the same 20 seeds.

What is left comes from the gain stages behind the first stage. A balance of each stage in turn on seed 19, the worst at ss_cold and ff_hot, moved the input-referred offset from 27 °C to ff_hot by −0.011 mV at the first stage, −0.021 mV at the second, −0.030 mV at the third, −0.046 mV over the fourth to sixth and −0.016 mV at the d2s. The cfd_gain stages are small (35 µm² a device) and their ΔVt is divided by the gains ahead of them, which fall by about 6 % a stage at ff_hot on the flat VBP current.

Two further changes were tried on seed 19 and dropped. Loads of four times the area in the first stage or in cfd_gain left the drift as it was, so the stages' threshold mismatch dominates. cfd_gain on the constant-gm VBQ made it worse (−0.179 mV against −0.122 mV), because the PTAT current raised the outputs to 0.64 V at ff_hot and the stage gain fell by 12 %.

The stage balances come from operating-point bisections of the mismatch netlist of seed 19 with the kit's models and the signoff run's ngspice settings (ngbehavior hsa, which the mismatch draw depends on), at states that were not committed.

## The step's share

The code step moves between the search at 27 °C and 1.8 V and the corner by +3.64 % at ss_cold and +1.21 % at ff_hot on the nominal chip (step drift note), and a chip trimmed by c − 32 codes carries that fraction of its correction as drift. Over the codes that the trim bench finds on the 20 seeds (23 to 48), the term has the spread below. The design was not changed, so the figures before and after this work are the same, and the last two columns give what the best attempt of the step drift note would have made of the same seeds.

| Corner | today, σ | today, largest | attempt 2, σ | attempt 2, largest |
|---|---|---|---|---|
| ss_cold | 0.029 mV | 0.071 mV | 0.010 mV | 0.024 mV |
| ff_hot | 0.010 mV | 0.023 mV | 0.024 mV | 0.060 mV |

The codes come from `signoff sim signoff/cfd.toml trim --corner tt,ss_cold,ff_hot` on 20 seeds, and the step figures from the step bench on the nominal chip.

