# Arming lead at 5 mV

With ARM_D set about 1.9 ns behind ARM, ARM_D rose after ZCD at 5 mV and OUT followed ARM_D (lead −0.01 ns at tt, −0.84 ns at ff_hot), which adds walk at the smallest pulse. The limit on the other side is a large pulse with ZC high at baseline: ARM_D must rise after the negative lobe has pulled ZC low.

## Fix

Once the comparator chain was made faster, ZC fell 1.1 to 1.8 ns after the start of a large pulse while ARM rose after 2 ns or more, so ARM_D needs very little extra delay. It is now about 0.3 ns behind ARM and the arming threshold was lowered to about 2.4 mV at tt. A later halving of the divider slowed arming again, which the longer Δ of the delay note made up. The lead at 5 mV is given in the README.

The figures before the fix come from `signoff sim` channel runs on the schematic during design, at states that were not committed.

## Lead on every seed

On the seeds bench at ff_hot, seeds 4 and 11 led ZCD by only 0.012 and 0.064 ns, because their arming thresholds were high and the comparator arms slowest at ff_hot, where Δ is shortest. Three changes restore the lead.

- The threshold spread at ff_hot is smaller (arming mismatch note), so the worst seeds arm earlier.
- Δ is about a fifth longer, with room left at ss_cold (delay note).
- The neutralization capacitors of the gain stages are smaller (arming ringing note), which costs 0.25 ns of arming speed at ff_hot and is counted in the figures below.

| Corner | Δ, nominal chip | lead, nominal chip | lowest lead on seeds | pulse errors on seeds |
|---|---|---|---|---|
| tt | 7.39 ns | 4.50 ns | 3.72 ns (seed 2), on 12 seeds | 0 |
| ss_cold | 9.87 ns | 7.45 ns | 6.25 ns (seed 2) | 0 |
| ff_hot | 5.69 ns | 2.01 ns | 1.39 ns (seed 11) | 0 |

Before these changes the nominal chip led by 3.97, 6.77 and 1.35 ns. On seed 11 at ff_hot, the worst, ARM_D now rises 10.26 ns after the 5 mV pulse starts and ZCD 11.67 ns after it, with ZC low from 2.99 to 5.88 ns, and OUT follows ZCD. At ss_cold every seed gives one OUT pulse per input pulse, seed 17 included (arming ringing note).

The nominal-chip figures come from `signoff sim signoff/cfd.toml channel` at each corner, and the seeds from `signoff sim signoff/cfd.toml seeds --corner CORNER --samples 20 -j 2` (12 seeds at tt), with the ladder, the divider and the first stage extracted and the rest on the schematic, on the tree of the commit that adds this section. The walk on seeds at ff_hot is about as before (seven seeds from 320 to 489 ps, which come from their residual, seeds note).

## Other rows after these changes

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| channel, nominal chip: pulse errors, walk | 0, 97 ps | 0, 30 ps | 0, 138 ps |
| noise, nominal chip: pulse errors | 0 | 0 | 0 |
| jitter at 5 mV (estimate) | 155 ps | 126 ps | 194 ps |
| supply current | 4.28 mA | | |
| model: error_ps, model_arm_lead | 41.5 ps, 4.61 ns | | |

Each comes from `signoff sim signoff/cfd.toml BENCH` at the corners named, on the same tree. The supply current is unchanged, because cfd_arm_d2s draws what cfd_d2s drew and the offset source lost 0.6 µA.
