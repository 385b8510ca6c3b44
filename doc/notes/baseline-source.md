# Baseline source

VBL is the bottom of the 200 Ω divider and the gate of the arming pair's other side, so it carries the divider's current. A 500 mV pulse on IN pulls 1.66 mA through the divider out of VBL's source at tt, and VBL drops through its 50 Ω. When two channels share a baseline source, that drop lands on the quiet channel's VBL. Its IN is held by its own 50 Ω source and follows VBL through the divider at 50/250 of the step, so FRAC moves by about 0.8 of the step and DEL by 0.2. FRAC − DEL then moves by 0.6 of the step, and IN − VBL by 0.8 of it in the direction opposite to a pulse, which keeps the arming comparator from firing. The runs below read 0.61 and 0.78 of the step.

## Input admittance

bench/inputs.sp probes each pin with a series AC source between the pin and its own 50 Ω source, with the other pin on its 50 Ω source, and reads Y = I/V at 10, 100 and 300 MHz. The channel is the whole channel from the leaves' merged extractions with the package on every supply pin. The code is held by the array bench's stand-in for the logic (bench/array_logic.spice) with TRIM at 32 and TEST low, so the DAC carries code 32 from the operating point, as in the noise bench, where sources take the logic's place. IN's source is held at 0.6 V, 0.595 V and 0.1 V. The same probe reads back 21 pF and 245 Ω at every frequency from a plain R and C in the pin's place.

The datasheet's section Inputs has the table. At 10 MHz and tt, IN reads 21 pF with 245 Ω and VBL 8.5 pF with 252 Ω, the divider in series with the other pin's source. IN's capacitance falls with frequency to about 9 pF at 300 MHz, and at the bottom of a 500 mV pulse it rises at 10 MHz to 33 pF at tt and 40 pF at ff_hot.

The operating point at the bottom of a 500 mV pulse gives the current that a channel's own baseline source must deliver.

| Corner | VBL (V) | Current into VBL (mA) |
|---|---|---|
| tt | 0.517 | 1.66 |
| ss_cold | 0.523 | 1.54 |
| ff_hot | 0.510 | 1.81 |

The bench costs 34.4 s of user CPU time for the three corners with -j 1, most of it signoff's netlist setup, and the ngspice run itself takes 2.8 s at tt.

## Two channels on one baseline source

We ran a scratch copy of bench/array.sp with two channels, the victim with a 5 mV pulse in every window and the neighbour with 500 mV pulses at −4, −2, 0, +2 and +4 ns from it, each against a reference window with the neighbour's source at zero amplitude. The copy differs from the array bench as follows:

- channels 3 and 4 are removed, and the board's supply feeds the shared bonds through 0.5 Ω, so that each channel still sees 1 Ω
- one 0.6 V source feeds a common node through the common resistance, and each VBL has its own 50 Ω from that node
- for one source behind 50 Ω, the common resistance is 50 Ω and each VBL joins the node through 1 mΩ
- VBL, IN − VBL and FRAC − DEL of the victim are written beside the OUT pins

The kick is the victim's waveform in a loud window less the same waveform in its reference window, taken at its largest over the 20 ns of the neighbour's pulse. The shift is that of cfdmeas.array (OUT delay in the loud window less that in the reference window).

| Common source | Corner | VBL kick | IN − VBL kick | FRAC − DEL kick | Victim's 5 mV pulse |
|---|---|---|---|---|---|
| one source behind 50 Ω | tt | −75.5 mV (VBL 0.524 V) | +58.8 mV | −45.8 mV | lost in 5 of 5 windows |
| one source behind 50 Ω | ss_cold | −73.0 mV (VBL 0.526 V) | +58.2 mV | −46.0 mV | lost in 5 of 5 windows |
| one source behind 50 Ω | ff_hot | −78.5 mV (VBL 0.521 V) | +59.4 mV | −45.4 mV | lost in 5 of 5 windows |
| 1 Ω | tt | −2.0 mV | +1.13 mV | −0.92 mV | lost at 0 and +2 ns, moved by 1.54, 1.77 and 0.29 ns at −4, −2 and +4 ns |

The 50 Ω and 1 Ω runs give 0.92 mV of FRAC − DEL per ohm of common resistance, so the effect is linear. Below 0.1 Ω the kick is hidden under the ringing of the shared supply bonds, about ±1 mV on VBL and ±0.1 mV on FRAC − DEL even with separate sources, and the shift is the useful reading.

| Common resistance | Corner | −4 ns | −2 ns | 0 ns | +2 ns | +4 ns |
|---|---|---|---|---|---|---|
| none (1 µΩ) | tt | −6.2 | −1.0 | +3.5 | −34.0 | −4.6 |
| none (1 µΩ) | ss_cold | +0.5 | +13.4 | −1.7 | +6.7 | +10.5 |
| none (1 µΩ) | ff_hot | +6.5 | −9.0 | +7.4 | +1.8 | −48.7 |
| 3 mΩ | tt | +2.0 | +8.1 | +12.1 | −16.2 | +1.7 |
| 3 mΩ | ss_cold | +0.8 | +20.3 | +12.1 | +16.3 | +12.5 |
| 3 mΩ | ff_hot | +15.6 | +6.8 | +16.5 | +14.2 | −42.7 |
| 10 mΩ | tt | +21.7 | +27.5 | +33.2 | −10.7 | −3.8 |
| 10 mΩ | ff_hot | +32.1 | +27.2 | +39.5 | +19.9 | −48.2 |
| 0.1 Ω | tt | +268.4 | +312.4 | +276.4 | +136.1 | +29.6 |

The table gives the victim's shift in ps at each offset of the neighbour's pulse. No run below 1 Ω lost or added a pulse. ff_hot is the worst corner with separate sources, where the two channels' shared supply bonds alone shift the edge by 49 ps. The reference windows spread by 4 to 17 ps, so a single reading carries a few picoseconds of noise.

Against separate sources, 10 mΩ adds up to 30 ps at tt and 36 ps at ff_hot, and 3 mΩ adds up to 18 ps at tt, 14 ps at ss_cold and 16 ps at ff_hot. We therefore set the limit at 3 mΩ of resistance common to two channels' baseline sources. At 0.92 µV per milliohm that is a kick of about 3 µV of FRAC − DEL, 2 % of the walk window (−0.107 to +0.044 mV at every corner, walk window note). Kicks from several neighbours add, so three neighbours pulsing together need a third of that. A four-channel copy of the array bench with the same changes to the baselines (each VBL its own 50 Ω from a common node, the supply as in the array bench) checks 1 mΩ against separate sources, with the three neighbours' 500 mV pulses at the same offsets.

| Common resistance | Corner | −4 ns | −2 ns | 0 ns | +2 ns | +4 ns |
|---|---|---|---|---|---|---|
| none (1 µΩ) | tt | −15.2 | −5.4 | +13.0 | −112.9 | +4.7 |
| 1 mΩ | tt | −6.6 | +2.2 | +13.1 | −105.9 | +4.0 |
| none (1 µΩ) | ff_hot | +15.8 | −20.0 | +17.6 | +17.5 | −155.0 |
| 1 mΩ | ff_hot | +27.8 | −10.9 | +27.4 | +19.9 | −154.8 |

1 mΩ adds up to 9 ps at tt and 12 ps at ff_hot, and no run lost or added a pulse. The large shifts at +2 ns (tt) and +4 ns (ff_hot) are those of the four channels' shared supply bonds, which the array bench's crosstalk row judges. The same kick from a common inductance follows from the divider current's rise of 1.66 mA in 5 ns, 0.33 mV on VBL per nanohenry, which puts the limit near 15 pH for a pair and 5 pH in a group of four. Those figures are estimates.

## Pad capacitance

The kit's analog pad with ESD, sky130_ef_io__analog_esd_pad, has five diodes from VSSIO to the pad line (sky130_fd_pr__diode_pw2nd_11v0) and five from the pad line to VDDIO (sky130_fd_pr__diode_pd2nw_11v0). Its netlist in the kit gives each as area=5e+13 with pj=1.02e+08, while the kit's diode subcircuit takes area and perim and passes them to a model whose cj is per square micrometre, so that netlist cannot be used as written.

Magic's extraction of the pad's layout in the kit (magic with the kit's sky130A.magicrc, `addpath` to the sky130_fd_io mag folder, `extract all`, `ext2spice cthresh 0`, `ext2spice hierarchy off`) gives the same ten diodes in its own units of 1e-12 µm² and 1e-6 µm, so each diode is 50 µm² with 102 µm of perimeter. The same extraction gives 0.85 pF from P_CORE and the pad to the substrate and to the pad's rails. It reports 30 errors, all at one small metal 5 fragment inside the bond pad's cell that holds 2 fF, and every diode lands on P_CORE.

The kit's models at tt (an AC run of one diode of each kind with area=50 and perim=102) give 43.9 fF for a diode to VSSIO at 0.6 V and 29.8 fF for a diode to VDDIO at 2.7 V, with VDDIO at 3.3 V (35.8 fF with VDDIO at 1.8 V). The ss and ff models give 49.7 and 38.1 fF for the first kind and 31.2 and 28.3 fF for the second.

| Part | tt | ss | ff |
|---|---|---|---|
| five diodes to VSSIO at 0.6 V | 0.22 pF | 0.25 pF | 0.19 pF |
| five diodes to VDDIO at 2.7 V | 0.15 pF | 0.16 pF | 0.14 pF |
| extracted metal | 0.85 pF | 0.85 pF | 0.85 pF |
| pad at IN or VBL | 1.22 pF | 1.25 pF | 1.18 pF |

The same diodes with area=5e+13 return about 13 mA of reverse current at 0.6 V and a capacitance of about 35 mF, which confirms the unit error of the kit's netlist. Every channel bench now carries the pad's extracted diodes and wiring at IN and VBL (pad capacitance note), and the pad alone there reads 1.217, 1.252 and 1.175 pF at tt, ss_cold and ff_hot at 0.6 V, within 0.005 pF of the estimate above.

## Runs

- The input table and the currents above come from `signoff sim signoff/cfd.toml inputs -j 1 --out build/scratch/inputs_pf` on commit 58f530c, extracted channel.
- The two-channel runs are `signoff sim signoff/cfd.toml share_scratch --corner CORNER -j 1 --at r_common=R`, with `--at single=1 --at r_common=50` for one source, through a temporary [[bench]] entry for the scratch deck. Its pulses come from `python3 -m cfdmeas.array pulses --offsets=-4,-2,0,2,4` and its post is `python3 -m cfdmeas.array read` on that pulse file. A scratch script read the kicks from the victim's written waveforms. The four-channel runs are the same command on a second scratch deck, `share4_scratch`. They ran on commits 0048837, c6cb8c2 and 58f530c, whose circuits are the same, every leaf from its merged extraction. Each two-channel run costs 1.8 to 2.3 min of user CPU time with -j 1 and each four-channel run 4.5 to 4.9 min. The decks, the entries and the script were not committed.
- The pad's extraction and the diode runs were made in build/scratch with Magic and plain ngspice on the kit's tt, ss and ff model sections, and nothing from them was committed.
