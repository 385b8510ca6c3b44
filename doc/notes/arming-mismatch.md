# Arming threshold spread on mismatch seeds

The arming threshold is set by cfd_arm_pre, a 7200 µm² lvt pair a side with a designed current offset, and is followed by two cfd_arm_gain stages and cfd_arm_d2s. Its spread in pulse terms is the input-referred offset of the whole path over the pin fraction, which is 0.67 at tt and 0.64 at ff_hot on a slow ramp.

## Share of each part

The kit draws mismatch as a threshold shift of each MOSFET only, with a sigma of its coefficient over the square root of the device's whole area (10.89 mV·µm for pfet_01v8_lvt, 5.86 for pfet_01v8, 3.36 for nfet_01v8, 5.46 for nfet_01v8_lvt). The poly resistors of the loads get a sheet mismatch of 2 % over the root of their area, which is negligible here. We therefore measured the share of each part directly: a 2 mV source was placed in series with the gate of every MOSFET of the arming path and of cfd_bias, one at a time, and the shift of the threshold on the bench's slow ramp gives that device's sensitivity. The sensitivity times the device's sigma is its share, and the root sum of squares of all shares is the sigma that many seeds would give.

| Part, pulse terms, ff_hot | with cfd_d2s | with cfd_arm_d2s |
|---|---|---|
| input pair | 0.285 mV | 0.284 mV |
| first cfd_arm_gain | 0.193 mV | 0.177 mV |
| second cfd_arm_gain | 0.051 mV | 0.047 mV |
| output stage | 0.366 mV | below 0.01 mV |
| cfd_bias (VBP against VBQ) | 0.246 mV | 0.160 mV |
| cascodes and their gate | 0.152 mV | 0.078 mV |
| sinks | 0.046 mV | 0.044 mV |
| offset and hysteresis sources | 0.015 mV | 0.014 mV |
| root sum of squares | 0.583 mV | 0.385 mV |

With cfd_d2s the same sum at tt was 0.420 mV, of which the output stage took 0.212 mV. The lvt nfet mirror of cfd_d2s is 0.9 µm² a side (σ 5.8 mV), and at a 0.29 V input common mode the pair of cfd_d2s sat in the linear region at ff_hot (VSD 0.17 V against a VDSsat of 0.36 V), so the mirror's offset reached the input almost undivided and was then divided only by the gain ahead, which is lowest at ff_hot (7.3 × 3.8 × 3.3). That is the part that grew at ff_hot, together with the bias and the cascodes, which lose margin there.

## Fix

- The arming path has its own output stage, cfd_arm_d2s, with a 12 µm² mirror at L=0.5 and a 14 µm² pair (arming output stage note). cfd_d2s itself is unchanged, because the zero-crossing chain shares it.
- The cascode gate resistor of cfd_arm_pre is 9 % shorter (RV L=124), which leaves the pair 0.05 V more VSD at ff_hot and halves the cascodes' share there.
- The offset source is W=12.1 L=4, which centres the threshold near 2.4 mV with the new output stage.

The input pair and the first gain stage are now the largest parts. The bias term comes from the reference's own devices and stays with cfd_bias.

## Results

On the 20 seeds of the arming bench (`signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 20`, on the schematic, on the tree of the commit that adds this section):

| Corner | Mean | Sigma | Lowest | Highest | Lowest release |
|---|---|---|---|---|---|
| tt | 2.39 mV | 0.268 mV | 2.00 mV (seed 1) | 2.94 mV (seed 19) | 1.48 mV |
| ss_cold | 2.36 mV | 0.267 mV | 1.99 mV (seed 1) | 2.92 mV (seed 19) | 1.42 mV |
| ff_hot | 2.37 mV | 0.316 mV | 1.88 mV (seed 1) | 2.89 mV (seed 8) | 1.39 mV |

The same bench with cfd_d2s gave σ 0.31, 0.29 and 0.46 mV on these seeds.

## More seeds

`make arming-seeds` runs the arming bench on 60 seeds at each corner (`SEEDS=N` for another count, `SEED=N` for another draw) and prints the table below. Its first 20 seeds are the row's.

| Corner | Seeds | Mean | Sigma | Lowest | Highest | Lowest release |
|---|---|---|---|---|---|---|
| tt | 60 | 2.39 mV | 0.353 mV | 1.31 mV (seed 44) | 3.07 mV (seed 25) | 0.78 mV (seed 44) |
| ss_cold | 60 | 2.37 mV | 0.353 mV | 1.29 mV (seed 44) | 3.05 mV (seed 53) | 0.70 mV (seed 44) |
| ff_hot | 60 | 2.36 mV | 0.409 mV | 1.02 mV (seed 44) | 3.24 mV (seed 25) | 0.52 mV (seed 44) |

Seed 44 sits 3.3 sigma below the mean at every corner, and without it the sigma is 0.326, 0.327 and 0.372 mV. The sum of the parts (0.385 mV at ff_hot) lies between the two readings. At ff_hot the 60 seeds read just above the 0.4 mV of the budget, and seed 44 keeps only 0.02 mV above both the 1 mV limit and the 0.5 mV release. A threshold centred at 2.5 mV instead of 2.4 mV would share that margin with the high seeds, at a cost of about 0.15 ns of arming lead at ff_hot, and has not been run. A further cut of the sigma needs the first gain stage larger or the preamplifier gain higher, which both slow the 5 mV pulse, or a smaller bias term, which belongs to cfd_bias.

The table comes from `make arming-seeds` (the default draw) on the tree of the commit that adds this section.

## Why the channel saw a wider spread

The arming point that the channel gave on its own seeds at ff_hot spread by about 0.6 mV, against 0.46 mV on the arming bench. Two causes account for it.

- The channel draws other numbers for the arming devices, because its deck holds many more instances. The device-by-device sum above gives 0.58 mV for that design at ff_hot, so the bench's 20 seeds read low. A sigma from 20 seeds is uncertain by about 16 %, and 0.46 mV lies about 1.3 of those below 0.58 mV.
- A 5 ns edge keeps only 0.55 of the step at the pins at ff_hot (pin_fraction of the channel bench), against 0.64 on the bench's slow ramp, so a pin offset counts about 1.16 times more in pulse terms for a real pulse. A high-threshold seed is also slower to arm, which moves the smallest pulse that arms in time further than its static threshold.

Together these give about 0.68 mV for the earlier design. The same factors bring the present design's 0.385 mV on the ramp to about 0.45 mV for a 5 ns pulse.

The sensitivities come from ngspice runs of a copy of the arming bench's deck with the gate sources added, outside the project's configurations, at ff_hot and tt on the nominal chip. The device sigmas are the kit's coefficients over the drawn areas.
