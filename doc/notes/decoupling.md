# Damped decoupling in the channel

Before this change the only capacitance between a pair's rails was the 2.3 pF that the drawn cells hold in wells and wiring. Against the two bonds of a pair (2 nH) it rang near 1 GHz after each of the channel's own edges (design review R48). The real supply note had shown that a bare capacitor on the die rings with the bonds, and that one damped near the characteristic impedance helps at every corner. The channel now holds two damped cells, cfd_decap, across each pair:

| Instance | Across | Capacitance, each | Series resistance, each | Area, each |
|---|---|---|---|---|
| xdecap_a1, xdecap_a2 | VDDA, VSSA | 41.0 pF | 9.3 Ω | 8 555 µm² |
| xdecap_d1, xdecap_d2 | VDDD, VSSD | 41.0 pF | 9.3 Ω | 8 555 µm² |

The two cells of a pair are in parallel, so each pair holds 82 pF behind 4.7 Ω. The four cells take 0.034 mm², about two fifths of the drawn leaves' 0.087 mm². The first cut had one cell a pair. The sections below are that cut's, on the split of 0048837 with the delay's capacitor plate still on VSS, and the last section gives the second cell.

## The cell

cfd_decap (xschem/cfd_decap.sch, layout/cfd_decap.tcl) is eight equal units in parallel between VDD and VSS. Each unit is an nfet_01v8 of 16 fingers of 10/4 µm with its source, drain and body on VSS, whose gate is fed from VDD through its own res_high_po of 10/1 µm. The gate is in strong inversion at every corner, so the capacitance is the gate oxide's and does not follow the supply. Split into eight units, each resistor is a short, wide res_high_po of about 75 Ω, where a single one of 9.3 Ω would be about 80 µm wide.

Each unit is one row, with the gate pads above the fingers, a substrate tap under them, and the resistor at the right end. The resistors' VDD heads meet on a metal2 trunk, and the taps join a ring round the cell. The tap under every row keeps each point of the 69 µm wide diffusion within the 15 µm of rule LU.2, which Magic flagged on 66 places in a first cut with the ring alone. The MOS capacitance is 8.0 fF per µm² of gate and 4.8 fF/µm² of cell. No MIM is stacked above the units.

![cfd_decap](../layout/cfd_decap.png)

The cell's own configuration, signoff/cfd_decap.toml, passes DRC (KLayout deck and Magic's full rules), LVS, extraction and the LEF check, and holds two rows from an AC bench of the extracted cell alone (bench/decap_ac.sp) at the three corners:

| Row | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| capacitance at 10 MHz | 37 to 45 pF | 41.01 | 41.02 | 40.99 |
| series resistance at 300 MHz | 7 to 12 Ω | 9.33 | 10.42 | 8.20 |

The run is `signoff run signoff/cfd_decap.toml -j 1` on commit 80d956e, which ends SIGNOFF PASS in 15.9 s of user CPU time.

## Resonance and damping

The series resistance was chosen between the values that damp one channel and that damp four channels on shared bonds. The four cells of an array pair share its two bonds, so the array sees four times the capacitance behind a quarter of the resistance.

| Case | C against 2 nH | Resonance | √(L/C) | R in series | Q |
|---|---|---|---|---|---|
| one channel (channel bench) | 41 pF | 556 MHz | 7.0 Ω | 9.3 + 0.4 Ω | 0.72 |
| four channels (array bench) | 164 pF | 278 MHz | 3.5 Ω | 2.3 + 0.4 Ω | 1.3 |

The 0.4 Ω is the two leads' resistance. The channel resistance of the inverted nfets adds nothing that the AC bench can see, because its 9.33 Ω at tt equals the eight resistors' model value.

## Results

All figures below are on the nominal chip with every leaf from its merged extraction, including cfd_decap. The array figures used the array bench of commit 0048837 (split), with offsets of −16, −8, −4, −2, −1, 0, 1, 2, 3, 4 and 6 ns. The runs without the cell are `signoff sim signoff/cfd.toml array --corner CORNER -j 1` and `signoff sim signoff/cfd.toml channel --corner tt,ss_cold,ff_hot -j 1` on 0048837 (for the array at ff_hot and the channel, with cfd_decap listed in signoff/cfd.toml but not placed). Those with it are the same commands on 0a1c666, except the array at tt, which is the scratch copy with both cells of the last section.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| array shift_ps, without | 116.9 (+2 ns) | 95.8 (+3 ns) | 155.7 (+4 ns) |
| array shift_ps, with | 85.2 (+4 ns) | 51.8 (+4 ns) | 97.6 (+1 ns) |
| channel walk (ps), without | 41.0 | 99.8 | 56.2 |
| channel walk (ps), with | 42.1 | 98.4 | 50.1 |

The offset in parentheses is the one of the worst shift. The victim's own pulse errors and those of its neighbours stayed at zero in every run. A 100 ps maximum step reads the walk to about ±4 ps, so only the change at ff_hot is beyond the bench's reading.

### Victim's supply

The scratch copies of the array deck at tt saved VDDA − VSSA and VDDD − VSSD, which the four channels share. The figures are the largest departure from the resting value in any window, with the neighbours' pulses and in the reference windows, where only the victim's own 5 mV pulse switches.

| Pair | without, neighbours | without, alone | with, neighbours | with, alone |
|---|---|---|---|---|
| VDDA − VSSA | 10.0 mV | 2.1 mV | 3.8 mV | 0.7 mV |
| VDDD − VSSD | 96.3 mV | 34.6 mV | 18.1 mV | 4.7 mV |

After the victim's pulse VDDA − VSSA stayed beyond 0.5 mV until 25.7 ns without the cell and 11.2 ns with it.

The cells bring each pair's ring down by a factor of 2.6 to 7.4, but the worst shift only by 27 to 46 %. The victim's crossing at 5 mV has a slope near 0.26 mV/ns, so 85 ps is about 22 µV at FRAC − DEL. What carries those microvolts was not isolated here. A cell across a pair does nothing for the pair's common-mode motion against SGND and the board's ground, which these runs did not record. Note also that the shift changes sign between offsets 1 ns apart, so the worst shift depends on where the offsets fall.

## Trimmed chips

The trim bench's 20 seeds at ss_cold and ff_hot (`signoff sim signoff/cfd.toml trim --corner CORNER --samples 20 -j 1`) without the cell on 0048837 and with it on 0a1c666:

| Figure | ss_cold, without | ss_cold, with | ff_hot, without | ff_hot, with |
|---|---|---|---|---|
| pulse errors, every seed | 0 | 0 | 0 | 0 |
| worst walk (seeds_walk, 300 ps) | 264.6 ps (seed 3) | 262.7 ps (seed 3) | 250.5 ps (seed 5) | 248.9 ps (seed 5) |
| least arming lead (0.3 ns) | 8.736 ns | 8.730 ns | 0.893 ns (seed 17) | 0.882 ns (seed 17) |
| residual, every seed (±0.15 mV) | −0.0929 to +0.0416 mV | −0.0929 to +0.0416 mV | −0.0962 to +0.0245 mV | −0.0962 to +0.0245 mV |
| least lobe (0.5 ns) | 3.173 ns | 3.175 ns | 2.217 ns | 2.219 ns |
| drift (±0.035 mV) | −0.0352 to +0.0319 mV | −0.0352 to +0.0319 mV | −0.0311 to +0.0161 mV | −0.0311 to +0.0161 mV |

Every row met without the cell is met with it. The drift at ss_cold misses by the same 0.0002 mV on seed 19 in both, as signoff/pending records for that row. The figures moved by at most 2 ps of walk and 11 ps of arming lead.

Other rows on 0a1c666 that include the channel level, each met:

- arm_edge at the three corners and both edges (`signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot -j 1`): no pulse error, least lead 0.450 ns at ff_hot's high edge, least hold 3.54 ns, worst walk 98.7 ps.
- supply at tt: 4.19 mA against 4.4 mA.
- keep on its rows' 10 seeds at the three corners (`signoff sim signoff/cfd.toml keep --corner tt,ss_cold,ff_hot -j 1`, 918 s): no kept-code error or pulse error, worst walk 263.4 ps, least lead 1.35 ns, residual −0.0895 to +0.0288 mV.
- The spec rows of signoff/cfd_d2s.toml, cfd_delay.toml, cfd_gain.toml, cfd_latch.toml and cfd_testsw.toml (`signoff run CONFIG -j 1 --only spec`, 20 to 27 s each), where cfd_decap comes from its schematic, and the three rows of signoff/cfd_lumped_channel.toml (149 s).

## What was tried and not kept

The same cell on one pair alone, in scratch copies of the array and channel decks of 0048837 with the extracted cell added to the channel level:

| Cell on | array shift_ps, tt | channel walk tt, ss_cold, ff_hot (ps) | VDDA − VSSA with neighbours | VDDD − VSSD with neighbours |
|---|---|---|---|---|
| none | 116.9 | 41.0, 99.8, 56.2 | 10.0 mV | 96.3 mV |
| VDDA − VSSA | 92.9 | not run | 3.2 mV | 99.6 mV |
| VDDD − VSSD | 85.3 | 40.4, 97.2, 48.7 | 9.9 mV | 18.2 mV |
| both | 85.2 | 41.8, 98.3, 50.1 | 3.8 mV | 18.1 mV |

The switching pair's cell alone gives the same worst shift at tt and about the same walk at half the area. Both were kept because the quiet pair's cell alone took the shift from 116.9 to 92.9 ps and holds the ring on the supply of the first stage and the gain stages to about a third, which the worst shift at eleven offsets does not show. If the area is needed, xdecap_a is the one to drop, and the array must then be run again at ss_cold and ff_hot.


## CPU time

User CPU time at -j 1, without and with the cells, on a machine shared with other runs, so the figures are rough:

| Run | without | with |
|---|---|---|
| channel bench, three corners | 168.1 s | 156.9 s |
| array bench, tt (scratch copies, ngspice's analysis time) | 640.7 s | 615.3 s |
| array bench, ss_cold | 682.9 s | 461.5 s |
| array bench, ff_hot | 614.6 s | 611.5 s |
| trim bench, 20 seeds at ss_cold | 1241.8 s | 1056.8 s |
| trim bench, 20 seeds at ff_hot | 1001.9 s | 972.2 s |

The cells add 16 devices to each channel and cost no time that these runs can see. The cell's own configuration takes 15.9 s.

## Two cells a pair

With the d2s inverters on the switching pair and the delay's capacitor plate on VDD (supply split note), one cell a pair left 34.4 ps at ff_hot on the array bench's seven offsets, against 17.9 and 11.0 ps at tt and ss_cold. Ideal 100 pF behind 5 Ω on each pair gave 16.7 ps there. A second cell on each pair, which makes 82 pF behind 4.7 Ω a pair, gave 22.8 ps, and a second cell on VDDA alone 29.1 ps, so both pairs got two. With four channels on a pair's bonds that is 328 pF behind 1.2 Ω, a characteristic impedance of 2.5 Ω, so Q is near 1.6, and one channel alone sees Q near 1.0.

| Cells on each pair | array shift_ps, tt | ss_cold | ff_hot |
|---|---|---|---|
| one | 17.9 ps | 11.0 ps | 34.4 ps |
| two on VDDA, one on VDDD | | | 29.1 ps |
| two (chosen) | 16.7 ps | 5.6 ps | 22.8 ps |

The runs are `signoff sim signoff/cfd.toml array --corner CORNER -j 1` in scratch copies of 9548885 with the channel level's cells changed, the chosen line that commit's whole run. The cells damp the supply after every edge, so ngspice takes fewer time points: the channel bench's sweep at tt took 6253 points against 8791 without the cells (bench CPU time note). The channel's walk with two cells is 42.1, 98.6 and 60.7 ps at tt, ss_cold and ff_hot.

## One device in simulation

Each cell's eight units now have their gates joined by a metal2 strap across the resistors' gate heads. The units are equal, so no current flows in the strap and the cell does the same, but its extraction's eight nfets then sit on the same nets and layout/merge_parallel.py merges them into one device of 128 fingers. The four cells cost four BSIM4 devices a channel in place of 32, and two seeds of the trim bench at ff_hot took 92.4 s of user CPU time against 104.0 s with the separate gates, with the walk within 0.03 ps and the residual within 0.0000003 mV (`signoff sim signoff/cfd.toml trim --corner ff_hot --samples 2 -j 2`, the gates joined in a scratch copy of a44431c's netlists, against a44431c itself). The cell's own configuration passes DRC, LVS and its two rows with the strap.

