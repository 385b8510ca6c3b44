# lightpulse-cfd datasheet

lightpulse-cfd is one constant-fraction timing discriminator channel for the readout of a scintillator calorimeter read by photomultipliers, on SKY130 at 1.8 V. At the kit's tt, ss and ff corners, each negative pulse of 5 mV to 500 mV below a 0.6 V baseline gives one CMOS pulse on OUT, whose rising edge marks the zero crossing of the shaped pulse and so does not move with amplitude. A distributed R-C delay line of res_high_po and MIM capacitors is subtracted from a resistive fraction of the prompt pulse, a trimmed zero-crossing comparator marks the crossing, and an arming comparator admits only real pulses. In test mode an on-chip successive-approximation search trims the comparator offset and shifts the code out for the tester to fuse.

## Operation

The shaped signal is V(FRAC) − V(DEL), with FRAC a quarter of the pulse referred to VBL and DEL the pulse through an eight-section ladder. It crosses zero 4.11 ns after the pulse starts at tt on an ideal supply (3.65 ns at ff_hot, 4.65 ns at ss_cold), at any amplitude. With the package on the supply pins, the kicks of the comparator's own edges ring through the end of the lobe, and the crossing reads 4.10, 4.65 and 3.62 ns at tt, ss_cold and ff_hot in the run named under Results. The zero-crossing comparator (a resistor-loaded first stage, five gain stages and a differential-to-single-ended stage) turns the crossing into a rising ZC. The arming comparator rises on ARM when the input is about 2.4 mV below the baseline in pulse terms, with about 0.55 mV of hysteresis. ZC delayed by a fixed rising-edge delay Δ (10.9 ns at tt in the run named under Results) gives ZCD. The latch sets OUT when ARM_D, ZC and ZCD are all high, so a slow arming decision at 5 mV still comes before the timing edge, and OUT falls when ARM falls at the end of the pulse.

### Test mode and trim

TEST high shorts FRAC and DEL to VBL, clears the latch and starts the search after a two-stage synchroniser. The trim DAC adds (c − 32) code steps to the comparator balance, with a step of 0.1257 mV at the input at tt (DAC layout note), so code 32 is untrimmed and the DAC spans about 4 mV either side of it. The MSB trial is held from the moment TEST rises. Bits 5 and 4 are decided by one ZC sample each, bits 3 and 2 by a majority of three and bits 1 and 0 by a majority of five, and RND shifts every comparison by half a step so that the search ends on the nearest code. A start bit and the code, MSB first, follow on SDO, and the sequence ends 37 CLK cycles (3.7 µs) after TEST rises. CODE holds the found code while TEST stays high. TEST low resets the search asynchronously and selects TRIM[5:0].

Calibration mode. With KEEP high, the code of a completed search stays on the DAC after TEST falls, in place of TRIM[5:0], until KEEP falls. A system can then raise TEST at the temperature at which it takes data, wait for the search, and run with that code. A valid flag goes with the kept code. KEEP low clears the flag and the kept code at once, a search clears the flag while it runs, and only the decision of its last bit sets it, so a search that TEST cuts short keeps nothing. An ARM edge while TEST is high, from a pulse that reaches the channel during a search, restarts the search from its MSB trial. Only a search on a quiet input completes, and at a pulse rate at which none completes, CODE follows TRIM[5:0]. KEEP must be low at power-up, as TEST must. With KEEP low the logic behaves as in the fused mode.

In normal operation the logic's WADJ output, the inverse of TEST, steers a walk-adjustment source of about a fifth of a DAC unit onto the first stage's loads and moves the comparator balance by −0.0269 mV at tt. That puts the search's rounding interval in the middle of the walk window of the nominal chip at every corner (walk window note). In test mode the source is parked, so the search still ends on the nearest code and the fused code means what it did.

The first stage takes its tail from a constant-gm reference (VBQ), and the five gain stages from a second one of their own (VBG) whose units are the gain pair's own device against a load-type resistor, so that every stage's gain holds within 5 % of its tt value over the corners (stage gains and first-stage gain notes). Offsets behind the first stage, and the chain's speed at 5 mV, then move little with temperature.

The references need up to 2 µs after the supply ramp to settle, so the tester must raise TEST at least 2 µs after VDD is in range. OUT can pulse while the supply ramps and until the references have settled, so it is not valid until 2 µs after VDD is in range, and a readout must ignore it until then. The start-up rows cover the ramp, and the search benches start from the settled operating point and raise TEST at 0.2 µs.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | photomultiplier pulse, 5 to 500 mV below a 0.6 V baseline, from a 50 Ω source |
| VBL | analog in | baseline reference, 0.6 V through 50 Ω from the signal's baseline |
| OUT | out | timing pulse, rising at the delayed zero crossing, 0.2 pF load |
| CLK | in | 10 MHz test clock, used in test mode only; outside test mode it may run or stop, since the logic's clock gate holds its clock tree still while TEST is low |
| TEST | in | test mode when high |
| KEEP | in | calibration mode when high: the code of the last completed search stays on the DAC after TEST falls, in place of TRIM[5:0]; held low at power-up, as TEST is |
| TRIM[5:0] | in | fused trim code, used when TEST is low and no kept code is valid |
| SDO | out | in test mode, a start bit and then the found code, MSB first, one bit a CLK cycle |
| VDDA | supply | the quiet stages' supply, 1.71 to 1.89 V, −20 to 85 °C: bias, test switches, DAC, first stage, gain stages, both comparators' output stages, arming path |
| VSSA | supply | the quiet stages' ground |
| VDDD | supply | the switching stages' supply, at the same voltage as VDDA: delay, latch, logic |
| VSSD | supply | the switching stages' ground |
| SGND | supply | the shaper's ground: the ladder, the divider and the arming preamplifier, on a bond of its own for each channel (section Supplies) |

## Supplies

Every figure of this datasheet holds with each of the five supply pins fed from the board through 1 nH and 0.2 Ω, a bond wire and a package lead, with the board's supply 1 Ω from its source and the signal, baseline, clock, trim and tester sources returned to the board's ground (bench/package.spice). More inductance or resistance in a pin is outside what the benches ran.

| Pin | Carries | Bonding |
|---|---|---|
| VDDA | the quiet stages' current, nearly steady through a pulse, about 4.2 mA at tt | one bond for a group of up to four channels |
| VSSA | its return | one bond for the same group |
| VDDD | the switching stages' current, in edges at ZC, ARM, ZCD and OUT and nothing at rest | one bond for the same group |
| VSSD | its return | one bond for the same group |
| SGND | the ladder's and the divider's capacitor currents, linear in the input pulse, and the arming preamplifier's nearly steady return | one bond for every channel, to the board's ground |

Each pair holds 82 pF of damped decoupling inside the channel (two cfd_decap cells, 41 pF behind 9.3 Ω each), so the pair does not ring with its bonds (decoupling note).

### Bonding on a readout chip

Up to four channels may share one bond for each of VDDA, VSSA, VDDD and VSSD, which is what the array bench ran: four nominal channels, each the core macro's extraction with the logic's stand-in, on shared bonds, each with its own SGND bond, IN, VBL source and 0.2 pF on OUT. A 5 mV pulse whose three neighbours take 500 mV pulses at five offsets, from 6 ns before it to 4 ns after its start, moves its OUT edge by at most 16.2, 11.2 and 29.2 ps at tt, ss_cold and ff_hot in the run named under Results, against the mean of a reference window before and one after, and over neighbours from 25 ns before it to 8 ns after it by at most 16.6, 11.0 and 31.4 ps (`make array-scan` on commit 2597c37, supply split note), the last over the crosstalk row's 30 ps and listed in signoff/pending. With the neighbours pulsing, VDDD − VSSD departs from its rest by at most 6.7, 5.7 and 7.8 mV and VDDA − VSSA by at most 1.8, 1.7 and 1.9 mV on the die side of the shared bonds. That shift adds to the chip's own walk. More channels on a bond pair were not run.

SGND and VBL are a channel's own. A shared SGND bond carries each channel's ladder current, up to 1.25 mA during the rise of a 500 mV pulse, into its neighbours' DEL and FRAC, and a neighbour's 500 mV pulse 4 ns before a channel's own took that channel's walk to 310 ps (real supply note). The baseline source's rule is in the section Inputs.

### Supply current of each block

Each leaf's mean supply current over 2 to 3 µs of a steady baseline after the supply ramp, with code 32 fused and TEST low, from bench/currents.sp. That is the supply bench with every supply net of every leaf (VDDA, and VDDD for the leaves on the switching pair) through a 0 V source of its own, in a copy of the channel's levels that python3 -m cfdmeas.currents writes from spice/. The rows on VDDD read the d2s stages' output inverters. The ladder and the divider have no supply pin. The current bench's logic runs in Verilator behind ideal bridges, which draw nothing from VDD, so its row reads zero. The routed logic's own current, from its extraction with the kit's cells as transistors (the bench idle of signoff/cfd_logic.toml, TEST and KEEP low, CLK at 10 MHz), is 0.148, 0.233 and 0.241 µA at tt, ss_cold and ff_hot with its clock gated, and 18.5, 17.4 and 21.4 µA with the gate bypassed (calibration logic note, section Supply current with CLK running). The logic-current bench of `make currents` (bench/logic_current.sp), which reads it in the channel's extraction with CLK stopped, running and in test mode, was not run on the gated logic, so its table is not given. `make currents` runs both benches and writes both tables.

<!-- cfdmeas.currents: blocks -->

| Block, mean supply current at a steady baseline (µA) | tt | ss_cold | ff_hot | tt at 1.71 V | tt at 1.89 V |
|---|---|---|---|---|---|
| bias | 206.7 | 167.9 | 258.1 | 201.8 | 211.3 |
| first stage | 1411.8 | 1040.5 | 1937.8 | 1382.4 | 1439.5 |
| DAC | 71.6 | 63.9 | 80.4 | 70.0 | 73.0 |
| gain stage 1 | 211.9 | 130.8 | 341.2 | 199.8 | 223.7 |
| gain stage 2 | 212.3 | 131.3 | 341.3 | 200.3 | 224.0 |
| gain stage 3 | 212.3 | 131.3 | 341.3 | 200.3 | 224.0 |
| gain stage 4 | 212.3 | 131.3 | 341.3 | 200.3 | 224.0 |
| gain stage 5 | 212.3 | 131.3 | 341.3 | 200.3 | 224.0 |
| d2s | 185.4 | 162.3 | 209.3 | 180.8 | 189.3 |
| d2s on VDDD | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| arming preamplifier | 568.8 | 422.1 | 776.3 | 557.3 | 579.8 |
| arming gain stage 1 | 272.6 | 238.1 | 308.6 | 265.9 | 278.5 |
| arming gain stage 2 | 272.9 | 238.0 | 309.3 | 266.2 | 278.8 |
| arming d2s | 141.8 | 123.8 | 160.6 | 138.3 | 144.8 |
| arming d2s on VDDD | 0.0 | 0.0 | 0.1 | 0.0 | 0.0 |
| delay | 0.0 | 0.0 | 0.4 | 0.0 | 0.0 |
| latch | 0.0 | 0.0 | 1.1 | 0.0 | 0.0 |
| test switches | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| logic | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| decoupling 1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| decoupling 2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| decoupling 3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| decoupling 4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| sum of the blocks | 4192.9 | 3112.5 | 5748.3 | 4063.4 | 4314.6 |
| VDDA and VDDD pins | 4192.9 | 3112.5 | 5748.3 | 4063.4 | 4314.6 |
| the specification's supply current | ≤ 4400 at tt | | | | |

The table comes from `make currents` on commit a3b99e3, every drawn leaf from its merged extraction.

<!-- cfdmeas.currents: end -->

## Inputs

IN and VBL are the channel's analog inputs and have no buffer of their own. IN drives the ladder, the top of the 200 Ω divider and one gate of the arming pair (pfet, 4800/1.5 µm). VBL is the bottom of the divider and the arming pair's other gate, so it carries the divider's current. The table gives the admittance Y = I/V of each pin as a capacitance and a parallel resistance, with the other pin on its 50 Ω source, at the baseline and with IN's source held at the bottom of a 5 mV and of a 500 mV pulse. At 10 MHz the parallel resistance is close to the divider's 200 Ω in series with the other pin's 50 Ω source.

| Pin | IN source held at | Frequency | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| IN | 0.6 V (baseline) | 10 MHz | 22.6 pF, 245 Ω | 23.6 pF, 266 Ω | 22.0 pF, 223 Ω |
| IN | 0.6 V (baseline) | 100 MHz | 15.6 pF, 118 Ω | 14.8 pF, 121 Ω | 16.3 pF, 115 Ω |
| IN | 0.6 V (baseline) | 300 MHz | 10.6 pF, 71 Ω | 10.2 pF, 74 Ω | 11.0 pF, 68 Ω |
| IN | 0.595 V (5 mV pulse) | 10 MHz | 22.5 pF, 246 Ω | 23.4 pF, 266 Ω | 22.0 pF, 223 Ω |
| IN | 0.595 V (5 mV pulse) | 100 MHz | 15.7 pF, 120 Ω | 15.0 pF, 123 Ω | 16.2 pF, 115 Ω |
| IN | 0.595 V (5 mV pulse) | 300 MHz | 10.6 pF, 71 Ω | 10.2 pF, 74 Ω | 11.1 pF, 68 Ω |
| IN | 0.1 V (500 mV pulse) | 10 MHz | 34.3 pF, 193 Ω | 28.3 pF, 216 Ω | 41.7 pF, 177 Ω |
| IN | 0.1 V (500 mV pulse) | 100 MHz | 16.7 pF, 103 Ω | 17.2 pF, 103 Ω | 15.6 pF, 100 Ω |
| IN | 0.1 V (500 mV pulse) | 300 MHz | 11.5 pF, 60 Ω | 11.2 pF, 60 Ω | 11.7 pF, 62 Ω |
| VBL | 0.6 V (baseline) | 10 MHz | 9.8 pF, 252 Ω | 9.3 pF, 276 Ω | 10.6 pF, 227 Ω |
| VBL | 0.6 V (baseline) | 100 MHz | 10.4 pF, 217 Ω | 9.9 pF, 237 Ω | 10.8 pF, 194 Ω |
| VBL | 0.6 V (baseline) | 300 MHz | 9.4 pF, 134 Ω | 8.9 pF, 146 Ω | 9.9 pF, 123 Ω |
| VBL | 0.595 V (5 mV pulse) | 10 MHz | 9.9 pF, 252 Ω | 9.5 pF, 276 Ω | 10.6 pF, 227 Ω |
| VBL | 0.595 V (5 mV pulse) | 100 MHz | 10.3 pF, 212 Ω | 9.7 pF, 230 Ω | 10.9 pF, 194 Ω |
| VBL | 0.595 V (5 mV pulse) | 300 MHz | 9.3 pF, 134 Ω | 8.9 pF, 146 Ω | 9.8 pF, 122 Ω |
| VBL | 0.1 V (500 mV pulse) | 10 MHz | 11.9 pF, 254 Ω | 12.9 pF, 253 Ω | 8.0 pF, 248 Ω |
| VBL | 0.1 V (500 mV pulse) | 100 MHz | 11.1 pF, 198 Ω | 10.7 pF, 209 Ω | 12.5 pF, 190 Ω |
| VBL | 0.1 V (500 mV pulse) | 300 MHz | 9.4 pF, 115 Ω | 9.0 pF, 117 Ω | 10.3 pF, 105 Ω |

The table comes from bench/inputs.sp (`signoff sim signoff/cfd.toml inputs --corner tt,ss_cold,ff_hot -j 1` on commit a710e19), on the whole channel with every leaf from its merged extraction, the package on every supply pin, code 32 held and TEST low. Each pin carries the kit's analog pad on the die side of the probe (section Protection), which adds about 1.2 pF to IN and to VBL against the same bench without it.

### Baseline source

Every channel needs a baseline source of its own, 0.6 V behind 50 Ω, as every bench has it. At the bottom of a 500 mV pulse that source delivers 1.66 mA into VBL at tt (1.54 mA at ss_cold, 1.81 mA at ff_hot), and VBL falls to 0.517 V (0.523 V and 0.510 V), so the source must hold 0.6 V behind its 50 Ω at that current.

An impedance that the baseline sources of two channels have in common carries each channel's divider current into the other's VBL. Two channels on one 50 Ω source lose every 5 mV pulse that meets a 500 mV pulse on the other channel at every corner (baseline source note). The resistance common to the baseline sources of any two channels must stay below 3 mΩ. That holds the kick of one neighbour's 500 mV pulse near 3 µV of FRAC − DEL, 2 % of the walk window, and the two-channel runs at 3 mΩ moved a 5 mV edge by at most 18 ps more than with separate sources. Kicks from several neighbours add, so in a group of four channels the common resistance must stay below 1 mΩ, where four-channel runs moved the edge by at most 12 ps more. A common inductance steps VBL by about 0.33 mV per nanohenry during the current's 5 ns rise and must stay below about 5 pH in a group of four for the same kick (an estimate, not run). In practice every channel therefore needs a separate source.

### Protection

The core has no ESD protection of its own. IN and VBL go straight to the arming pair's gates and to the shaper's diffusions, so on a chip each must come in through the kit's analog pad with ESD diodes, sky130_ef_io__analog_esd_pad (sky130_fd_io library), and every channel bench carries that pad at IN and at VBL. The benches take it from Magic's extraction of the kit's layout of the pad in the build: five sky130_fd_pr__diode_pw2nd_11v0 from VSSIO and five sky130_fd_pr__diode_pd2nw_11v0 to VDDIO, each of 50 µm² and 102 µm, with the kit's diode models, and 0.85 pF of wiring to the pad's rails (pad capacitance note). The kit's own netlist of the pad gives each diode 1e12 times its area and cannot be used.

The diodes return to the IO ring's supplies, which the benches take as VDDIO at 3.3 V and VSSIO on the board's ground. The pad alone gives:

| Pad at IN or VBL | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitance at the 0.6 V baseline | 1.22 pF | 1.25 pF | 1.18 pF |
| capacitance at 0.1 V, the bottom of a 500 mV pulse | 1.24 pF | 1.27 pF | 1.20 pF |

These figures come from bench/pad.sp (`make pad-corners` on commit a710e19, the pad alone at 10 MHz). With VDDIO at 1.8 V the pad reads 1.25 pF at tt.

## Results

The transistor and logic figures come from the whole signoff run of every configuration that `.ci/run` made in a fresh clone of commit de7625c with an empty HOME, run alone on 8 cores, in 32.7 minutes of wall time and 103.8 minutes of user CPU time, 12.9 % over a clean clone of 20b2813 on the same machine (91.9 minutes) and, at the rate of the slowest machine measured, far over the 150 minutes of user CPU time that a 2-core machine can spend within CI's 120 minutes (bench CPU time note). It ended SIGNOFF OPEN for signoff/cfd.toml and for the fixed delay's configuration, and SIGNOFF PASS for the other fourteen drawn leaves, the core macro, the channel, the routed logic and the lumped variant's channel. Nothing here is signed off, and every row that is not met stands in signoff/pending. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, high res and cap) and ff_hot (ff, 1.89 V, 85 °C, low res and cap). The kit's skewed corners were not part of the sign-off, and at fs (fast nfet, slow pfet) at 85 °C the arming threshold rises above the 5 mV pulse, so 5 mV pulses give no OUT pulse there. Every leaf is drawn, the analog core is drawn as one macro, and every channel bench simulates the core from the macro's netlist, each leaf from its extraction with its parallel fingers merged and the drawn wires' capacitance from the macro's extraction (core layout and core netlist notes); the block benches hold their blocks from the leaves' extractions with the macro's wires on their nets. The Netlist column names each figure's source from signoff's label (README, Results). The tables are written by doc/results.py from the run's own values.

<!-- results.py: specification -->

Generated by doc/results.py from de7625c; edit the script, not the table.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | extracted macro | met |
| time walk, nine steps, code found at 27 °C and 1.8 V | ≤ 300 ps | 45 ps | 98 ps | 60 ps | extracted macro | met |
| rms jitter at 5 mV, σv/K from .noise (estimate) | ≤ 300 ps | 158 ps | 122 ps | 199 ps | extracted macro | met |
| input offset before trim, 30 seeds | σ ≤ 1 mV | σ 0.63 mV |  |  | extracted leaves, macro wires | met |
| first-stage offset alone, 30 seeds | σ ≤ 1 mV | σ 0.48 mV |  |  | cfd_zcc_pre extracted | met |
| residual offset after the search at 27 °C and 1.8 V, 20 seeds | ±0.15 mV | −0.092 to +0.027 mV |  |  | extracted macro | met |
| DAC step error, 20 seeds | ≤ 0.7 LSB | 0.266 LSB (seed 5) |  |  | cfd_trimdac extracted | met |
| arming threshold in pulse terms, 20 seeds | 1 to 4 mV | 1.77 to 3.12 mV |  |  | extracted leaves, macro wires | met |
| arming preamplifier threshold alone, 20 seeds | 1 to 4 mV | 2.02 to 3.15 mV |  |  | cfd_arm_pre extracted | met |
| pulse errors with the drawn gain stage alone | 0 | 0 |  |  | cfd_gain extracted, other leaves schematic | met |
| pulse errors with the drawn d2s stage alone | 0 | 0 |  |  | cfd_d2s extracted, other leaves schematic | met |
| arming threshold with the drawn arming gain stage alone, 20 seeds | 1 to 4 mV | 1.977 to 2.977 mV |  |  | cfd_arm_gain extracted, other leaves schematic | met |
| arming threshold with the drawn arming d2s stage alone, 20 seeds | 1 to 4 mV | 1.968 to 3.251 mV |  |  | cfd_arm_d2s extracted, other leaves schematic | met |
| pulse errors with the drawn fixed delay alone | 0 | 0 |  |  | cfd_delay extracted, other leaves schematic | met |
| pulse errors with the drawn latch alone | 0 | 0 |  |  | cfd_latch extracted, other leaves schematic | met |
| pulse errors after the search through the drawn test switches alone | 0 | 0 |  |  | cfd_testsw extracted, other leaves schematic | met |
| pulse errors with the analog core drawn as one macro | 0 | 0 |  |  | cfd_core macro extracted | met |
| start-up of the drawn bias alone, ramps of 100 ns and 10 µs | ≤ 2 µs | 0.46, 0.00 µs | 0.51, 0.06 µs | 0.48, 0.00 µs | cfd_bias extracted | met |
| supply current at a steady baseline | ≤ 4.4 mA | 4.19 mA |  |  | extracted macro | met |
| bias start-up, ramps of 100 ns and 10 µs | ≤ 2 µs | 0.46, 0.00 µs | 0.51, 0.06 µs | 0.48, 0.00 µs | extracted leaves, macro wires | met |
| model against transistors, OUT edge over the nine steps | ≤ 80 ps | 58.9 ps |  |  | extracted macro, model | met |
| logic bench failures, noiseless cases | 0 | 0 |  |  | configured | met |
| unknown outputs after reset, Icarus | 0 | 0 |  |  | configured | met |
| routing violations of cfd_trim | 0 | 0 |  |  | configured | met |
| worst slack, slow corner, 5 % derate | ≥ 0 ns | 0.52 ns |  |  | configured | met |
| worst slack, fast corner, 5 % derate | ≥ 0 ns | 0.15 ns |  |  | configured | met |
| supply current of the ladder | ≤ 1 nA | 0.000 nA | 0.000 nA | 0.000 nA | cfd_ladder extracted | met |
| supply current of the divider | ≤ 1 nA | 0.000 nA | 0.000 nA | 0.000 nA | cfd_divider extracted | met |
| supply current of the lumped shaper | ≤ 1 nA | 0.000 nA | 0.000 nA | 0.000 nA | cfd_lumped extracted | met |
| lumped shaper's channel, pulse errors | 0 | 0 | 0 | 0 | extracted leaves, estimated wires | met |
| lumped shaper's channel, time walk, code found at 27 °C and 1.8 V | ≤ 300 ps | 41 ps | 92 ps | 66 ps | extracted leaves, estimated wires | met |
| lumped shaper's channel, rms jitter at 5 mV | ≤ 300 ps | 159 ps | 125 ps | 202 ps | extracted leaves, estimated wires | met |
| time walk within 150 ps, code found at 27 °C and 1.8 V (stretch) | ≤ 150 ps | 45 ps | 98 ps | 60 ps | extracted macro | stretch, met |
| rms jitter within 150 ps (stretch) | ≤ 150 ps | 158 ps | 122 ps | 199 ps | extracted macro | stretch, missed |

<!-- results.py: end -->

On 20 mismatch seeds at each corner, with the code found at 27 °C and 1.8 V and the sweep at the corner, and on the nominal chip where marked:

<!-- results.py: project -->

Generated by doc/results.py from de7625c; edit the script, not the table.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| pulse errors, 20 seeds | 0 | 0 | 0 | 0 | extracted macro | met |
| walk, code found at 27 °C and 1.8 V, worst seed | ≤ 300 ps | 219 ps (seed 15) | 262 ps (seed 3) | 249 ps (seed 5) | extracted macro | met |
| arming lead at 5 mV, worst seed | ≥ 0.3 ns | 3.83 ns (seed 3) | 8.80 ns (seed 16) | 0.38 ns (seed 17) | extracted macro | met |
| ZC low before the 5 mV crossing, worst seed | ≥ 0.5 ns | 2.72 ns (seed 15) | 3.14 ns (seed 12) | 2.17 ns (seed 17) | extracted macro | met |
| residual at the corner, code found at 27 °C and 1.8 V, walk adjustment included | ±0.15 mV | −0.092 to +0.027 mV | −0.093 to +0.042 mV | −0.096 to +0.024 mV | extracted macro | met |
| drift of the fused code from 27 °C and 1.8 V | ±0.035 mV |  | −0.035 to +0.032 mV | −0.031 to +0.016 mV | extracted macro | pending |
| walk of the nominal chip, code found at 27 °C and 1.8 V (dispersion) | ≤ 60 ps | 45 ps | 98 ps | 60 ps | extracted macro | pending |
| stage gains against their tt values, nominal chip | ±5 % | +0.5 % | −4.2 % | −4.8 % | extracted leaves, macro wires | met |
| walk-adjustment step, nominal chip | −0.0331 to −0.0271 mV | −0.0300 mV |  |  | extracted leaves, macro wires | met |
| search bias at code 32, nominal chip | ±5 µV | −0.0023 µV |  |  | extracted leaves, macro wires | met |
| code step against 27 °C and 1.8 V, nominal chip | ±1 % |  | +0.16 % | +0.27 % | extracted leaves, macro wires | met |
| arming threshold in pulse terms, every seed | 1 to 4 mV | 1.77 to 3.12 mV | 1.74 to 3.10 mV | 1.39 to 2.87 mV | extracted leaves, macro wires | met |
| arming threshold sigma in pulse terms | σ ≤ 0.4 mV | σ 0.307 mV | σ 0.306 mV | σ 0.339 mV | extracted leaves, macro wires | met |
| arming release below the baseline, worst seed | ≥ 0.5 mV | 1.25 mV (seed 19) | 1.18 mV (seed 19) | 0.94 mV (seed 19) | extracted leaves, macro wires | met |
| start-up of the tails' constant-gm reference | ≤ 2 µs | 0.63, 0.00 µs | 1.19, 0.42 µs | 0.47, 0.00 µs | extracted leaves, macro wires | met |
| start-up of the gain stages' constant-gm reference | ≤ 2 µs | 0.37, 0.00 µs | 0.56, 0.00 µs | 0.26, 0.00 µs | extracted leaves, macro wires | met |
| reference's unit current at 1.67 V against 1.71 V, flavour cases 0 to 4 | ±1 % |  | −1.3, −1.4, −1.2, −6.3, −1.1 % |  | extracted leaves, macro wires | pending |
| pulse errors with seeded noise at the comparator input, at its .noise level | 0 | 0 | 0 | 0 | extracted macro | met |
| rms of that noise at rest over its .noise level | ≥ 1 | 1.096 | 1.090 | 1.098 | extracted macro | met |
| model against transistors, OUT edge over the nine steps, at ss_cold and ff_hot | ≤ 80 ps |  | 44.0 ps | 47.1 ps | extracted macro, model | met |
| model's pulse errors over the nine steps | 0 | 0 | 0 | 0 | extracted macro, model | met |
| model's arming lead at 5 mV, nominal chip | ≥ 0.3 ns | 5.80 ns | 10.21 ns | 2.98 ns | extracted macro, model | met |
| arming threshold at the −3σ and +3σ edges, nominal chip | 1 to 4 mV | 1.60, 3.43 mV | 1.57, 3.41 mV | 1.23, 3.23 mV | extracted leaves, macro wires | met |
| release at the −3σ and +3σ edges | ≥ 0.5 mV | 1.03, 2.87 mV | 0.96, 2.80 mV | 0.74, 2.75 mV | extracted leaves, macro wires | met |
| pulse errors at the −3σ and +3σ edges | 0 | 0, 0 | 0, 0 | 0, 0 | extracted macro | met |
| arming lead at 5 mV at the −3σ and +3σ edges | ≥ 0.3 ns | 7.30, 3.28 ns | 11.70, 8.04 ns | 4.78, 0.37 ns | extracted macro | met |
| ARM_D still high after ZCD at 5 mV, −3σ and +3σ edges | ≥ 1 ns | 12.75, 6.12 ns | 10.14, 3.66 ns | 16.68, 9.35 ns | extracted macro | met |
| walk at the −3σ and +3σ edges, code found at 27 °C and 1.8 V | ≤ 300 ps | 49, 46 ps | 99, 100 ps | 60, 60 ps | extracted macro | met |
| arming threshold, nominal chip, flavour cases 1 to 4 | 1 to 4 mV | 2.60, 2.53, 2.52, 2.73 mV | 2.55, 2.53, 2.47, 2.59 mV | 2.36, 2.22, 2.43, 1.25 mV | extracted leaves, macro wires | met |
| arming release, flavour cases 1 to 4 | ≥ 0.5 mV | 2.05, 1.97, 1.95, 2.20 mV | 1.94, 1.92, 1.86, 1.99 mV | 1.89, 1.72, 1.91, 0.85 mV | extracted leaves, macro wires | met |
| code step at 27 °C and 1.8 V, flavour cases 1 to 4 | 0.115 to 0.135 mV | 0.1248, 0.1250, 0.1241, 0.1266 mV | 0.1244, 0.1247, 0.1246, 0.1255 mV | 0.1262, 0.1264, 0.1248, 0.1291 mV | extracted leaves, macro wires | met |
| code step at the corner, flavour cases 1 to 4 | 0.115 to 0.135 mV | 0.1248, 0.1250, 0.1241, 0.1266 mV | 0.1244, 0.1251, 0.1228, 0.1252 mV | 0.1266, 0.1267, 0.1242, 0.1330 mV | extracted leaves, macro wires | met |
| code 0 against code 32 at 27 °C and 1.8 V, flavour cases 1 to 4 | ≤ −3.5 mV | −3.87, −3.87, −3.85, −3.92 mV | −3.86, −3.87, −3.86, −3.89 mV | −3.91, −3.92, −3.87, −4.00 mV | extracted leaves, macro wires | met |
| code 63 against code 32 at 27 °C and 1.8 V, flavour cases 1 to 4 | ≥ 3.5 mV | 3.99, 4.00, 3.97, 4.05 mV | 3.98, 3.99, 3.99, 4.02 mV | 4.04, 4.05, 3.99, 4.13 mV | extracted leaves, macro wires | met |
| code 0 against code 32 at the corner, flavour cases 1 to 4 | ≤ −3.5 mV | −3.87, −3.87, −3.85, −3.92 mV | −3.86, −3.88, −3.81, −3.88 mV | −3.93, −3.93, −3.85, −4.13 mV | extracted leaves, macro wires | met |
| code 63 against code 32 at the corner, flavour cases 1 to 4 | ≥ 3.5 mV | 3.99, 4.00, 3.97, 4.05 mV | 3.98, 4.00, 3.93, 4.01 mV | 4.05, 4.05, 3.97, 4.25 mV | extracted leaves, macro wires | met |
| stage gains against their tt values, flavour cases 1 to 4 | ±5 % | +0.7, +0.4, −2.1, +0.7 % | −3.6, −4.8, −10.1, +1.8 % | −4.6, −4.9, −2.1, −23.3 % | extracted leaves, macro wires | pending |
| pulse errors, code 32 held, flavour cases 1 to 4 | 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | extracted macro | met |
| arming lead at 5 mV, code 32 held, flavour cases 1 to 4 | ≥ 0.3 ns | 5.91, 5.27, 5.74, 5.00 ns | 10.30, 9.88, 9.92, 10.16 ns | 2.98, 2.68, 2.88, 4.01 ns | extracted macro | met |
| walk of the nominal chip, code 32 held, flavour cases 1 to 4 | ≤ 300 ps | 45, 45, 108, 32 ps | 102, 98, 102, 83 ps | 64, 57, 27, 90 ps | extracted macro | met |
| calibration mode, code found at the corner, 10 seeds: kept code less the code shifted out | 0 |  | 0 | 0 | extracted macro | met |
| calibration mode, code found at the corner, 10 seeds: pulse errors | 0 |  | 0 | 0 | extracted macro | met |
| calibration mode, code found at the corner, 10 seeds: walk, worst seed | ≤ 300 ps |  | 261 ps (seed 3) | 248 ps (seed 5) | extracted macro | met |
| calibration mode, code found at the corner, 10 seeds: arming lead at 5 mV, worst seed | ≥ 0.3 ns |  | 8.92 ns (seed 3) | 0.91 ns (seed 3) | extracted macro | met |
| calibration mode, code found at the corner, 10 seeds: residual there | ±0.15 mV |  | −0.088 to +0.029 mV | −0.080 to +0.024 mV | extracted macro | met |
| calibration mode: kept code after a 50 mV pulse on bit 5's sample, less the quiet code | 0 | 0 | 0 | 0 | extracted macro | met |
| four nominal channels on shared supply bonds: pulse errors | 0 | 0 | 0 | 0 | extracted macro | met |
| four nominal channels on shared supply bonds: shift of a 5 mV edge by three 500 mV neighbours at five offsets, against two references | ≤ 30 ps | 16 ps | 11 ps | 29 ps | extracted macro | met |
| seeded noisy chips within 0.094 mV after the search | ≥ 95 % | 96.5 % |  |  | configured | met |
| self-checking failures of the search on those chips | 0 | 0 |  |  | configured | met |
| arming lead at 5 mV, nominal chip (stretch) | ≥ 0.3 ns | 5.59 ns | 10.05 ns | 2.87 ns | extracted macro | stretch, met |
| crossing of FRAC − DEL at 5 mV (stretch) | 2.5 to 4 ns | 4.12 ns | 4.69 ns | 3.71 ns | extracted macro | stretch, missed |
| arming threshold, nominal chip (stretch) | 1 to 4 mV | 2.57 mV | 2.54 mV | 2.27 mV | extracted leaves, macro wires | stretch, met |
| DAC step error at every corner, 20 seeds | ≤ 0.7 LSB | 0.266 LSB (seed 5) | 0.299 LSB (seed 5) | 0.238 LSB (seed 5) | cfd_trimdac extracted | met |
| arming preamplifier threshold at every corner, 20 seeds | 1 to 4 mV | 2.02 to 3.15 mV | 2.02 to 3.12 mV | 1.59 to 2.84 mV | cfd_arm_pre extracted | met |
| arming preamplifier threshold sigma | σ ≤ 0.4 mV | σ 0.316 mV | σ 0.297 mV | σ 0.361 mV | cfd_arm_pre extracted | met |
| arming preamplifier release | ≥ 0.5 mV | 1.45 mV (seed 6) | 1.40 mV (seed 6) | 1.13 mV (seed 15) | cfd_arm_pre extracted | met |
| decoupling cell's capacitance at 10 MHz | 37 to 45 pF | 41.0 pF | 41.0 pF | 41.0 pF | cfd_decap extracted | met |
| decoupling cell's series resistance at 300 MHz | 7 to 12 Ω | 9.33 Ω | 10.42 Ω | 8.20 Ω | cfd_decap extracted | met |
| flops of cfd_trim clocked outside the clock gate | 0 | 0 |  |  | configured | met |
| the channel's layout: pulse errors | 0 | 0 |  |  | channel macro extracted, logic as transistors | met |
| the channel's layout: walk, code found at 27 °C and 1.8 V | ≤ 300 ps | 45 ps |  |  | channel macro extracted, logic as transistors | met |
| the channel's layout: code found | 32 to 32 | 32 |  |  | channel macro extracted, logic as transistors | met |
| routed logic alone, TEST low, CLK at 10 MHz: mean supply current | ≤ 2 µA |  |  | 0.241 µA | cfd_logic extracted | met |
| fixed delay alone: ZCD's shift for a 10 mV, 1 ns supply dip | ≤ 10 ps | 57 ps | 13 ps | 54 ps | cfd_delay extracted | pending |

<!-- results.py: end -->

With the code found at 27 °C and 1.8 V, every seed of the run walks within ±300 ps at every corner, the worst being seed 3 at ss_cold with 264 ps and a residual of +0.029 mV there. The drift of one of 40 seeds at ss_cold and ff_hot beyond ±0.035 mV (−0.0354 mV) and the nominal chip's walk of 103 ps at ss_cold against the project's 60 ps stand in signoff/pending, with the attempts in the seeds, drift budget, walk window, walk dispersion and flat reference notes. A fused code keeps the walk within ±300 ps only while its drift and search noise stay within about half a sigma of their spread (walk window note). On another draw of 20 seeds (the trim bench with `--seed 2` on d778b8e, the same circuits but the arming offset source, outside CI) one of 40 fused chips at the two ends of the range walks past 300 ps, 311 ps at ff_hot, so a system that runs there calibrates at its temperature (calibration mode below, flat reference note, R46). The same margin is why the bandgap core's headroom stays short at the cold low-supply corner: a core that holds its unit current within 1 % from 1.71 V to 1.67 V at ss_cold in every flavour case moved each chip's code step with the core's mismatch and took one fused seed at ff_hot to 354 ps, so the project's line row stands pending with −6.3 % in the pfet step's −3σ case (bias headroom note).

The walk within 150 ps (stretch) is met on the nominal chip at every corner. The jitter within 150 ps (stretch) is missed at tt and ff_hot, and the crossing of FRAC − DEL lies past the 4.0 ns of its stretch row at ss_cold. The package's kicks ring through the end of the lobe, so the crossing reads 0.14, 0.06 and 0.34 ns earlier than on the ideal supply at tt, ss_cold and ff_hot (edge readings note).

### Arming over its spread

A chip's arming threshold may lie anywhere in its spread. On 60 seeds of the drawn arming path (`make arming-edges SEEDS=60 FLAVOUR_TERM=no` on fd8a184) the spread is 2.514 ± 0.307 mV at tt, 2.490 ± 0.307 mV at ss_cold and 2.225 ± 0.335 mV at ff_hot, in pulse terms. The nominal chip's threshold is moved by a source in series with the arming input, in the benches only, to the points below. The three-sigma edges are the rows of the arming-edge bench. The table is `make arming-sweep JOBS=8` on d99d140, the design before the package on the supply pins, with the leaves from their schematics and VBP from the threshold-step reference, and was not run again. On the extracted channel the arming-edge rows of the run named above give the leads of the project table. The lead and ARM_D after ZCD are at 5 mV, and ARM_D after ZCD is read to the first fall of ARM_D or the latch's held arming. Each run finds its code at 27 °C and 1.8 V. An empty cell means that the 5 mV pulse was missed.

| Corner | Threshold | Lead | ARM_D after ZCD | Walk | Pulse errors |
|---|---|---|---|---|---|
| tt | 1.43 mV (−3σ) | 7.43 ns | 12.44 ns | 45 ps | 0 |
| tt | 2.42 mV (nominal) | 5.93 ns | 9.34 ns | 43 ps | 0 |
| tt | 3.34 mV (+3σ) | 4.20 ns | 6.45 ns | 45 ps | 0 |
| tt | 3.80 mV | 2.40 ns | 3.88 ns | 45 ps | 0 |
| tt | 4.03 mV | | | | 1 |
| ss_cold | 1.41 mV (−3σ) | 11.07 ns | 9.95 ns | 94 ps | 0 |
| ss_cold | 2.40 mV (nominal) | 9.58 ns | 6.87 ns | 93 ps | 0 |
| ss_cold | 3.35 mV (+3σ) | 7.96 ns | 4.01 ns | 93 ps | 0 |
| ss_cold | 3.81 mV | 6.64 ns | 1.72 ns | 91 ps | 0 |
| ss_cold | 4.05 mV | | | | 1 |
| ff_hot | 1.25 mV (−3σ) | 4.76 ns | 15.67 ns | 46 ps | 0 |
| ff_hot | 2.39 mV (nominal) | 2.94 ns | 11.80 ns | 47 ps | 0 |
| ff_hot | 3.44 mV (+3σ) | 0.46 ns | 8.33 ns | 47 ps | 0 |
| ff_hot | 3.70 mV | −1.49 ns | | 1321 ps | 0 |
| ff_hot | 3.96 mV | | | | 1 |

On the ideal supply the 5 mV pulse was still timed with 0.3 ns of lead up to a threshold of 3.80 mV at tt, 3.81 mV at ss_cold and 3.46 mV at ff_hot (interpolated). At ff_hot that was 3.0 sigma above the centre, and at 3.70 mV the pulse armed after ZCD, so OUT came 1.3 ns late. On the extracted channel, with the arming output's pfet at W = 4 µm and the bandgap-biased arming path, the +3σ edge at ff_hot (3.23 mV) leads by 0.44 ns (arming output stage and arming threshold notes). The latch holds the arming decision for about 3 ns after ARM falls (at tt), so a late, short ARM at ss_cold still times its pulse, and OUT falls that much after the end of each pulse (arming edges note).

### The channel macro with the logic as transistors

signoff/cfd_channel.toml simulates the channel macro from its own extraction: the core macro's leaves and wires, the routed logic as its kit cells with the junctions of their drawn devices, and every capacitor that the channel's extraction holds beyond the core's, the wires across the gap among them (channel floor plan note). The logic's clock tree and flops then load VDDD and VSSD as on the chip. CI runs its channel bench at tt, the search with the tester reading SDO and the sweep, on the rows function_channel, walk_channel and code_channel. `make channel-layout` runs the same bench at every corner:

<!-- cfdmeas.channelrecord: layout -->

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 |
| walk, code found at 27 °C and 1.8 V (ps) | 44.8 | 94.3 | 59.2 |
| code that the tester reads from SDO | 32 | 32 | 32 |
| arming lead at 5 mV (ns) | 5.594 | 10.058 | 2.862 |
| Δ, ZCD after ZC at 5 mV (ns) | 10.858 | 14.826 | 8.336 |

The record comes from `make channel-layout` on commit de7625c.

<!-- cfdmeas.channelrecord: layout end -->

Every flop of the logic but the ARM catcher's toggle takes CLK through the kit's clock gate with TEST as its enable, so a clock that runs in normal operation leaves the clock tree still. `make channel-clock` runs the same extraction at ff_hot with CLK at 10 MHz from the operating point on, TEST low and code 32 on TRIM, through 5 mV pulses whose ZCD trip lands 3 ns before to 3 ns after a rising or a falling CLK edge, in steps of 0.2 ns, and three reference windows 25 ns from both edges, each window read at a step of at most 20 ps. On the gated logic (record and CLK at zero amplitude on dc1893d, the arming run on 43bfb21, channel floor plan note), VDDD − VSSD departs from its mean by 5.86 mV with CLK running and 5.84 mV with it at zero amplitude, against 26.0 mV before the gate, and the arming lead at the arming edge's high end is 0.331 ns with the gap's wires and the logic's pins on ARM. The largest shift of the 5 mV OUT edge reads −60.6 ps with CLK running, but the same windows read −11.7 to +46.9 ps with CLK at zero amplitude and the reference windows differ by up to 43.5 ps, so the bench does not yet resolve the clock's part, and the goal of 5 ps and the 1 ps agreement of two runs with moved time points are unmet. The record's table below is written by `python3 -m cfdmeas.channelrecord clock` once all four runs of `make channel-clock` exist on one commit, and the run with moved time points was not made on the gated logic.

<!-- cfdmeas.channelrecord: clock -->
<!-- cfdmeas.channelrecord: clock end -->

### Calibration mode on real chips

With KEEP high the search runs at the corner's temperature and supply and its code stays on the DAC when TEST falls. On 10 seeds in the run named above (20 in the calibration mode note), every kept code equals the code shifted out, and no seed gives a pulse error. The calibration-mode rows in the table above give the walk, the lead and the residual. A 50 mV pulse on the single sample of bit 5 restarts the search through ARM, and the nominal chip keeps its quiet code at every corner.

### Lumped R-C shaper

cfd_lumped is the lumped-element variant of the shaping network: one res_high_po (W = 36 µm, L = 21.1 µm) into the ladder's own 12.4 pF of MIM, sized so that the channel crosses where the ladder's does at tt. The variant channel (signoff/cfd_lumped_channel.toml) simulates it from its extraction in place of the ladder, with everything else shared, and meets its rows of pulse errors, walk and jitter at every corner. Both channels are set side by side below from the run named above, the ladder's from signoff/cfd.toml and the lumped shaper's from signoff/cfd_lumped_channel.toml, each with the drawn first stage, arming preamplifier and trim DAC from their extraction. The lobe is read from the channel bench's record of FRAC − DEL at 5 mV (doc/lumped_plots.py), the areas from the cells' own configurations.

<!-- results.py: shapers -->

Generated by doc/results.py from de7625c; edit the script, not the table.

| Figure | Shaper | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| jitter at 5 mV | ladder | 158 ps | 122 ps | 199 ps |
|  | lumped | 159 ps | 125 ps | 202 ps |
| σv at the crossing | ladder | 118.2 µV | 99.1 µV | 78.3 µV |
|  | lumped | 33.8 µV | 27.9 µV | 44.0 µV |
| slope at 5 mV | ladder | 0.746 mV/ns | 0.811 mV/ns | 0.394 mV/ns |
|  | lumped | 0.212 mV/ns | 0.224 mV/ns | 0.218 mV/ns |
| walk, code found at 27 °C and 1.8 V | ladder | 45 ps | 98 ps | 60 ps |
|  | lumped | 41 ps | 92 ps | 66 ps |
| crossing at 5 mV | ladder | 4.123 ns | 4.694 ns | 3.712 ns |
|  | lumped | 4.081 ns | 4.627 ns | 3.639 ns |
| negative lobe at 5 mV | ladder | 0.276 mV | 0.326 mV | 0.233 mV |
|  | lumped | 0.259 mV | 0.289 mV | 0.220 mV |
| drawn area with the divider | ladder | 14,536 µm² | | |
|  | lumped | 14,341 µm² | | |

<!-- results.py: end -->

The MIM units set both areas, so the lumped shaper saves only 1.3 %. Its slope is 9 to 14 % lower, but its noise is lower too, so its jitter is only 2 to 3 % above the ladder's. It walks as the ladder does at tt, less at ss_cold and more at ff_hot, all far inside the limit. With the package, FRAC − DEL of the lumped shaper takes larger kicks at OUT's rise and fall (+2.3 and −1.8 mV at tt) than the ladder's, after ZC has risen. The paper on on-chip constant-fraction discriminator shaping methods for the PHENIX Lead-Scintillator calorimeter measured ±150 ps of typical walk for the lumped R-C and ±175 ps for the distributed R-C delay line, over 100:1 down to 20 mV (section Results). The thesis behind it (Investigation of Various Shaping Methods for the Development of a Fully-Monolithic CMOS Constant-Fraction Discriminator, abstract) gives 65 ps of jitter at 20 mV for the distributed and 85 ps for the lumped R-C, and areas of 172 × 70 µm and 160 × 65 µm.

![Walk of the two shapers](datasheet/lumped_walk.png)
![Shaped signals at 5 mV](datasheet/lumped_shaped.png)

## Curves

![Time walk](datasheet/walk.png)

The walk curve of the nominal chip, from the channel bench at each corner with the code found at 27 °C and 1.8 V, with the drawn cells extracted.

![Jitter estimate](datasheet/jitter.png)

The jitter estimate σv/K at 5 mV from the jitter bench. It is an estimate, because ngspice devices are silent in transient.

![Offset and residual](datasheet/offset.png)

The input offset before trim on 30 seeds at tt, and the residual at each corner with the code found at 27 °C and 1.8 V on 20 seeds, walk adjustment included.

![Codes](datasheet/codes.png)

The codes found on the 20 seeds of the trim bench at each corner.

The four plots are generated by doc/plots.py from the clean-clone run of fa2d3a3 named under Results, and the two plots of the shapers by doc/lumped_plots.py from the same run. The plots carry no model curves; the model's long records are in the table below, whose jitter columns overstate the noise on the core macro.

## Long records on the model

`make -j3 model-jitter` (which makes `model-walk` first) ran in the work tree of commit 2ed5a4c, the circuits, model and benches of the final run, in 13.9 minutes of wall time and 26.4 minutes of user CPU time. It fits the model at each corner with its bounds (model fit note, section The fit at every corner), runs the jitter bench at each corner for σv, and runs the model alone on 200 amplitudes from 5 to 500 mV.

| Corner | Fit error_ps | Model pulse errors | Walk, largest deviation | Walk, peak to peak | Arming lead, least | σv as read | Jitter at 5 mV | at 49 mV | at 500 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 58.9 ps | 0 | 46.0 ps | 69.7 ps | 5.80 ns | 118.2 µV | 473 ps | 47.9 ps | 4.7 ps |
| ss_cold | 44.0 ps | 0 | 64.1 ps | 121.1 ps | 10.21 ns | 99.1 µV | 385 ps | 38.9 ps | 3.8 ps |
| ff_hot | 47.1 ps | 0 | 87.0 ps | 142.5 ps | 2.98 ns | 78.3 µV | 328 ps | 33.1 ps | 3.3 ps |

The fit meets 80 ps at every corner, and the model walks 44, 64 and 84 ps over the nine steps in its fit runs against the transistors' 46, 99 and 59 ps, so its walk curves understate the walk at ss_cold and overstate it at ff_hot. The jitter columns are σv over the model's slope, and σv overstates the noise on the core macro: the jitter bench refers its output noise to FRAC − DEL through the slope that it reads over ±20 µV about the crossing, 0.746, 0.811 and 0.394 mV/ns at tt, ss_cold and ff_hot, where a ring of about 0.05 mV from the delay's output edge runs over the 5 mV lobe (core layout note), while the lobe itself rises at 0.263 mV/ns over ±0.5 ns (the model bench's transistor run at tt) and the model's at 0.250, 0.258 and 0.239 mV/ns. The jitter columns therefore read about three times the transistors' own jitter at 5 mV at tt and ss_cold and 1.6 times at ff_hot, whose jitter row gives 158, 122 and 199 ps (σ of the stage's output noise over its own slope, which the ring does not reach the same way). The referral was not mended, so these columns stand as a record of that reading, not as the channel's jitter.

## Layout

| Cell | Size |
|---|---|
| cfd_ladder | 297 × 41 µm |
| cfd_divider | 59 × 41 µm |
| cfd_zcc_pre | 103 × 123 µm |
| cfd_arm_pre | 371 × 147 µm |
| cfd_trimdac | 119 × 47 µm |
| cfd_lumped | 292 × 41 µm |
| cfd_gain | 63 × 58 µm |
| cfd_d2s | 60 × 46 µm |
| cfd_arm_gain | 78 × 64 µm |
| cfd_arm_d2s | 60 × 48 µm |
| cfd_delay | 56 × 26 µm |
| cfd_latch | 73 × 48 µm |
| cfd_testsw | 13 × 15 µm |
| cfd_bias | 669 × 111 µm |
| cfd_trim (routed, sky130hd) | 76.8 × 76.2 µm die, its pins placed to meet the core's (channel floor plan note) |
| cfd_core, the analog core macro | 710.0 × 427.5 µm, 0.304 mm² |
| cfd_channel, the core with the logic | 815.0 × 427.5 µm, 0.348 mm² |

The sizes are the cells' bounding boxes as their scripts draw them. Every drawn cell comes with a LEF abstract, and its configuration in the run named under Results gives:

<!-- results.py: layout -->

Generated by doc/results.py from de7625c; edit the script, not the table.

| Cell | Area | DRC | LVS | LEF | Verdict |
|---|---|---|---|---|---|
| cfd_ladder | 12,085 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_divider | 2,451 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_lumped | 11,889 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_zcc_pre | 12,626 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_arm_pre | 54,721 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_trimdac | 5,565 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_gain | 3,628 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_d2s | 2,721 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_arm_gain | 5,015 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_arm_d2s | 2,858 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_delay | 1,436 µm² | clean | clean | clean | SIGNOFF OPEN |
| cfd_latch | 3,509 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_testsw | 199 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_bias | 74,595 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_decap | 8,555 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_core | 303,525 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_channel | 348,421 µm² | clean | clean | clean | SIGNOFF PASS |
| cfd_logic | 5,851 µm² | clean | clean | clean | SIGNOFF PASS |

<!-- results.py: end -->

### Pins of the core macro

Channels abut north to south, so the macro's height, 427.5 µm, is the channel pitch. No pin and no strap reaches the north or south edge, so the chip's top level joins four channels to each supply bond pair with its own buses, and each channel keeps its own SGND and VBL (section Bonding on a readout chip). The straps of one supply are pieces that those buses join.

| Pin | Edge | Layer | Position |
|---|---|---|---|
| IN | west | met4 | y 310.8 µm |
| VBL | west | met3 | y 308.6 µm |
| SGND | west | met4, and two met5 straps over the shaper and the arming preamplifier | y 306.5 µm |
| TEST | east | met3 | y 147.5 µm |
| ARM | east | met3 | y 150.5 µm |
| ZC | east | met3 | y 153.5 µm |
| CODE0 to CODE5 | east | met3 | y 156.5 to 171.5 µm, 3 µm apart |
| RND | east | met3 | y 174.5 µm |
| WADJ | east | met3 | y 177.5 µm |
| OUT | east, 26 µm south of the digital group | met3 | y 121.2 µm |
| VDDA, VSSA | west and east | met5 straps, 4.4 to 5.5 µm wide | across the macro |
| VDDD, VSSD | east | met5 straps, 4.4 to 7.5 µm wide | from x = 425 to 595 µm to the east edge |

The channel's floor plan keeps IN, VBL, SGND, VDDA and VSSA on the west edge and brings OUT, TEST, CLK, KEEP, TRIM5 to TRIM0, SDO, VDDD and VSSD to the east edge, past the logic (channel floor plan note).

![cfd_core](layout/cfd_core.png)
![cfd_channel](layout/cfd_channel.png)

![cfd_ladder](layout/cfd_ladder.png)
![cfd_divider](layout/cfd_divider.png)
![cfd_zcc_pre](layout/cfd_zcc_pre.png)
![cfd_arm_pre](layout/cfd_arm_pre.png)
![cfd_trimdac](layout/cfd_trimdac.png)
![cfd_lumped](layout/cfd_lumped.png)
