# lightpulse-cfd datasheet

lightpulse-cfd is one constant-fraction timing discriminator channel for the readout of a scintillator calorimeter read by photomultipliers, on SKY130 at 1.8 V. Each negative pulse of 5 mV to 500 mV below a 0.6 V baseline gives one CMOS pulse on OUT, whose rising edge marks the zero crossing of the shaped pulse and so does not move with amplitude. A distributed R-C delay line of res_high_po and MIM capacitors is subtracted from a resistive fraction of the prompt pulse, a trimmed zero-crossing comparator marks the crossing, and an arming comparator admits only real pulses. In test mode an on-chip successive-approximation search trims the comparator offset and shifts the code out for the tester to fuse.

## Operation

The shaped signal is V(FRAC) − V(DEL), with FRAC a quarter of the pulse referred to VBL and DEL the pulse through an eight-section ladder. It crosses zero 4.07 ns after the pulse starts at tt (3.62 ns at ff_hot, 4.60 ns at ss_cold), at any amplitude. The zero-crossing comparator (a resistor-loaded first stage, five gain stages and a differential-to-single-ended stage) turns the crossing into a rising ZC. The arming comparator rises on ARM when the input is about 2.4 mV below the baseline in pulse terms, with about 0.55 mV of hysteresis. ZC delayed by a fixed rising-edge delay Δ (7.4 ns at tt) gives ZCD. The latch sets OUT when ARM_D, ZC and ZCD are all high, so a slow arming decision at 5 mV still comes before the timing edge, and OUT falls when ARM falls at the end of the pulse.

### Test mode and trim

TEST high shorts FRAC and DEL to VBL, clears the latch and starts the search after a two-stage synchroniser. The trim DAC adds (c − 32) code steps to the comparator balance, with a step of 0.125 mV at the input at tt, so code 32 is untrimmed and the DAC spans −3.88 to +4.00 mV. The MSB trial is held from the moment TEST rises. Bits 5 and 4 are decided by one ZC sample each, bits 3 and 2 by a majority of three and bits 1 and 0 by a majority of five, and RND shifts every comparison by half a step so that the search ends on the nearest code. A start bit and the code, MSB first, follow on SDO, and the sequence ends 37 CLK cycles (3.7 µs) after TEST rises. CODE holds the found code while TEST stays high. TEST low resets the search asynchronously and selects TRIM[5:0].

Calibration mode. With KEEP high, the code of a completed search stays on the DAC after TEST falls, in place of TRIM[5:0], until KEEP falls. A system can then raise TEST at the temperature at which it takes data, wait for the search, and run with that code. A valid flag goes with the kept code. KEEP low clears the flag and the kept code at once, a search clears the flag while it runs, and only the decision of its last bit sets it, so a search that TEST cuts short keeps nothing. An ARM edge while TEST is high, from a pulse that reaches the channel during a search, restarts the search from its MSB trial. Only a search on a quiet input completes, and at a pulse rate at which none completes, CODE follows TRIM[5:0]. KEEP must be low at power-up, as TEST must. With KEEP low the logic behaves as in the fused mode.

In normal operation the logic's WADJ output, the inverse of TEST, steers a walk-adjustment source of about a tenth of a DAC unit onto the first stage's loads and moves the comparator balance by −0.0125 mV. That puts the search's rounding interval in the middle of the walk window of the nominal chip at every corner (walk window note). In test mode the source is parked, so the search still ends on the nearest code and the fused code means what it did.

The first stage takes its tail from a constant-gm reference (VBQ), and the five gain stages from a second one of their own (VBG) whose units are the gain pair's own device against a load-type resistor, so that every stage's gain holds within 5 % of its tt value over the corners (stage gains and first-stage gain notes). Offsets behind the first stage, and the chain's speed at 5 mV, then move little with temperature.

The references need up to 2 µs after the supply ramp to settle, so the tester must raise TEST at least 2 µs after VDD is in range. The start-up rows cover the ramp, and the search benches start from the settled operating point and raise TEST at 0.2 µs.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | photomultiplier pulse, 5 to 500 mV below a 0.6 V baseline, from a 50 Ω source |
| VBL | analog in | baseline reference, 0.6 V through 50 Ω from the signal's baseline |
| OUT | out | timing pulse, rising at the delayed zero crossing, 0.2 pF load |
| CLK | in | 10 MHz test clock, used in test mode only |
| TEST | in | test mode when high |
| KEEP | in | calibration mode when high: the code of the last completed search stays on the DAC after TEST falls, in place of TRIM[5:0]; held low at power-up, as TEST is |
| TRIM[5:0] | in | fused trim code, used when TEST is low and no kept code is valid |
| SDO | out | in test mode, a start bit and then the found code, MSB first, one bit a CLK cycle |
| VDD, VSS | supply | 1.71 to 1.89 V, −20 to 85 °C |

## Results

The transistor and logic figures come from the whole signoff run of every configuration that `.ci/run` made in a fresh clone of commit 8b80585 with an empty HOME, in 27.5 minutes of wall time and 142.0 minutes of user CPU time on 8 cores. That is within the 150 minutes of user CPU time that a 2-core machine can spend within CI's 120 minutes (bench CPU time note). It ended SIGNOFF OPEN for signoff/cfd.toml and SIGNOFF PASS for the six drawn cells and the lumped variant's channel. Nothing here is signed off, and every row that is not met stands in signoff/pending. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, high res and cap) and ff_hot (ff, 1.89 V, 85 °C, low res and cap). "Extracted core" means that cfd_ladder, cfd_divider, cfd_zcc_pre and cfd_arm_pre are simulated from their extracted layout and every other block from its schematic with estimated wire loads. The trim DAC is drawn too, but the channel benches simulate its schematic (README, Layout).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| pulse errors, sweep 5 to 500 mV and steady baseline | 0 | 0 | 0 | 0 | extracted core |
| time walk, nine steps after trim | ±300 ps | 46 ps | 97 ps | 51 ps | extracted core |
| rms jitter at 5 mV, σv/K from .noise (estimate) | 300 ps | 167 ps | 128 ps | 199 ps | extracted core |
| supply current at a steady baseline | 4.4 mA | 4.10 mA | | | extracted core |
| bias start-up after a 100 ns ramp, ΔV/R loop and the two constant-gm loops (tails, gain stages) | 2 µs | 0.37, 0.53, 0.36 µs | 0.46, 0.68, 0.51 µs | 0.16, 0.43, 0.27 µs | schematic |
| stage gains against their tt values, worst stage | ±5 % | 0.0 % | −4.4 % | −4.1 % | extracted core |
| walk-adjustment step | −0.0125 mV ± 10 % | −0.0127 mV | | | extracted core |
| arming threshold, nominal chip, in pulse terms | 1 to 4 mV | 2.42 mV | 2.39 mV | 2.40 mV | extracted core |
| model against transistors, OUT edge over the nine steps | 80 ps | 33.5 ps | | | model and extracted core |
| logic bench failures, 222 noiseless cases | 0 | 0 | | | logic and comparator model |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic |
| seeded chips within 0.094 mV, 50 µV rms comparator noise, 400 chips | ≥ 95 % | 96.5 % | | | logic and comparator model |
| self-checking failures of the search on those 400 chips | 0 | 0 | | | logic and comparator model |
| routing violations of cfd_trim | 0 | 0 | | | routed layout |
| worst slack, slow and fast Liberty, 5 % derate | ≥ 0 | 0.258 ns (slow), 0.100 ns (fast) | | | routed layout |

On 20 mismatch seeds at each corner, with the code found at 27 °C and 1.8 V and the sweep at the corner, the worst seed gives:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| input offset before trim, 30 seeds | σ ≤ 1 mV | σ 0.73 mV | | | extracted core |
| residual offset at the corner, walk adjustment included | ±0.15 mV | −0.063 to +0.028 mV | −0.102 to +0.024 mV | −0.089 to +0.100 mV | extracted core |
| drift of the fused code from 27 °C and 1.8 V | ±0.035 mV | | −0.053 to +0.045 mV | −0.051 to +0.050 mV | extracted core |
| search bias, centre of the decision interval at code 32, nominal chip | ±0.005 mV | −0.0002 µV | | | extracted core |
| code step at the corner against 27 °C and 1.8 V, nominal chip | ±1 % | | +2.63 % | +1.22 % | extracted core |
| arming threshold in pulse terms | 1 to 4 mV | 1.76 to 2.84 mV | 1.68 to 2.80 mV | 1.66 to 2.92 mV | extracted core |
| arming threshold sigma in pulse terms | 0.4 mV | 0.305 mV | 0.316 mV | 0.344 mV | extracted core |
| arming release below the baseline | ≥ 0.5 mV | 1.17 mV | 1.11 mV | 1.10 mV | extracted core |
| pulse errors | 0 | 0 | 0 | 0 | extracted core |
| walk | ±300 ps | 175 ps | 184 ps | 399 ps (seed 13), the others at most 257 ps | extracted core |
| arming lead at 5 mV | ≥ 0.3 ns | 5.07 ns | 8.61 ns | 1.82 ns | extracted core |
| ZC low before the 5 mV crossing | ≥ 0.5 ns | 3.41 ns | 3.45 ns | 2.51 ns | extracted core |

The offset row and the threshold and residual rows at tt are the specification's. The others are the project's rows for real chips. The walk of seed 13 at ff_hot, the drift of 4 and 3 of 20 seeds at the two ends of the range, the nominal chip's walk of 97 ps at ss_cold against the project's 60 ps, and the code step's move at ss_cold stand in signoff/pending, with the attempts in the seeds, drift budget, walk window, walk dispersion and step drift notes. A fused code keeps the walk within ±300 ps only while its drift and search noise stay within about half a sigma of their spread (walk window note). On 60 seeds (`make arming-edges` on 6898287) the arming threshold sigma is 0.314, 0.318 and 0.363 mV, within the arming budget's 0.4 mV, and the section below gives the chip at the edges of that spread.

The walk within 150 ps (stretch) is met on the nominal chip at every corner. The jitter within 150 ps (stretch) is missed at tt and ff_hot, and the crossing of FRAC − DEL lies past the 4.0 ns of its stretch row at tt and ss_cold (4.07 and 4.60 ns).

### Arming over its spread

A chip's arming threshold may lie anywhere in its spread. On 60 seeds (`make arming-edges SEEDS=60` on 6898287) the spread is 2.389 ± 0.314 mV at tt, 2.369 ± 0.318 mV at ss_cold and 2.357 ± 0.363 mV at ff_hot, in pulse terms. The nominal chip's threshold is moved by a source in series with the arming input, in the benches only, to the points below. The three-sigma edges are the rows of the arming-edge bench. The table is `make arming-sweep JOBS=8` on 798f6d9, with cfd_arm_pre from its schematic. In the clean-clone run named above, with the stage from its extraction, the high edge leads by 4.21, 8.04 and 0.43 ns at tt, ss_cold and ff_hot, ARM_D stays high 6.42, 4.00 and 8.27 ns past ZCD against the row's 1 ns, and no edge case gives a pulse error. The lead and ARM_D after ZCD are at 5 mV, and ARM_D after ZCD is read to the first fall of ARM_D or the latch's held arming. An empty cell means that the 5 mV pulse was missed.

| Corner | Threshold | Lead | ARM_D after ZCD | Walk | Pulse errors |
|---|---|---|---|---|---|
| tt | 1.45 mV (−3σ) | 7.76 ns | 11.78 ns | 50 ps | 0 |
| tt | 2.41 mV (nominal) | 6.37 ns | 8.83 ns | 49 ps | 0 |
| tt | 3.33 mV (+3σ) | 4.77 ns | 6.13 ns | 49 ps | 0 |
| tt | 3.79 mV | 3.33 ns | 4.09 ns | 50 ps | 0 |
| tt | 4.02 mV | | | | 1 |
| ss_cold | 1.42 mV (−3σ) | 11.48 ns | 9.25 ns | 105 ps | 0 |
| ss_cold | 2.40 mV (nominal) | 10.10 ns | 6.26 ns | 103 ps | 0 |
| ss_cold | 3.32 mV (+3σ) | 8.62 ns | 3.71 ns | 102 ps | 0 |
| ss_cold | 4.01 mV | 6.48 ns | 0.22 ns | 101 ps | 0 |
| ss_cold | 4.24 mV | | | | 1 |
| ff_hot | 1.27 mV (−3σ) | 5.08 ns | 15.00 ns | 59 ps | 0 |
| ff_hot | 2.39 mV (nominal) | 3.38 ns | 11.34 ns | 60 ps | 0 |
| ff_hot | 3.44 mV (+3σ) | 1.12 ns | 7.90 ns | 60 ps | 0 |
| ff_hot | 3.71 mV | −0.15 ns | | 141 ps | 0 |
| ff_hot | 3.97 mV | | | | 1 |

The 5 mV pulse is still timed with 0.3 ns of lead up to a threshold of 3.79 mV at tt, 4.01 mV at ss_cold and 3.61 mV at ff_hot (interpolated). At ff_hot that is 3.5 sigma above the centre. The release at the low edge is 0.90, 0.81 and 0.73 mV below the baseline. The latch holds the arming decision for about 3 ns after ARM falls (at tt), so a late, short ARM at ss_cold still times its pulse, and OUT falls that much after the end of each pulse (arming edges note).

### Calibration mode on real chips

With KEEP high the search runs at the corner's temperature and supply and its code stays on the DAC when TEST falls. On 10 seeds in the run named above (20 in the calibration mode note), every kept code equals the code shifted out, and no seed gives a pulse error. The worst walk is 234 ps at ss_cold and 248 ps at ff_hot. The least arming lead is 9.20 and 1.97 ns, and the residual lies within −0.041 to +0.047 mV and −0.074 to +0.049 mV. A 50 mV pulse on the single sample of bit 5 restarts the search through ARM, and the nominal chip keeps its quiet code at every corner.

### Lumped R-C shaper

cfd_lumped is the lumped-element variant of the shaping network: one res_high_po (W = 36 µm, L = 21.1 µm) into the ladder's own 12.4 pF of MIM, sized so that the channel crosses at the ladder's 4.07 ns at tt. The variant channel (signoff/cfd_lumped_channel.toml) simulates it from its extraction in place of the ladder, with everything else shared, and meets its rows of pulse errors, walk and jitter at every corner. The figures below come from the runs that the lumped shaper note names (the ladder's channel and jitter benches on d6cd0ae, the lumped channel's whole run on 833f849), before the arming stage was drawn. They are not yet set side by side from one clean-clone run.

| Figure | Shaper | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| jitter at 5 mV | ladder | 165 ps | 126 ps | 196 ps |
| | lumped | 168 ps | 129 ps | 200 ps |
| σv at the crossing | ladder | 41.3 µV | 32.4 µV | 47.5 µV |
| | lumped | 37.3 µV | 28.6 µV | 44.2 µV |
| slope at 5 mV | ladder | 0.250 mV/ns | 0.256 mV/ns | 0.243 mV/ns |
| | lumped | 0.222 mV/ns | 0.221 mV/ns | 0.222 mV/ns |
| walk | ladder | 50 ps | 103 ps | 60 ps |
| | lumped | 52 ps | 95 ps | 68 ps |
| crossing at 5 mV | ladder | 4.073 ns | 4.600 ns | 3.615 ns |
| | lumped | 4.072 ns | 4.573 ns | 3.623 ns |
| negative lobe at 5 mV | ladder | 0.288 mV | 0.338 mV | 0.242 mV |
| | lumped | 0.289 mV | 0.323 mV | 0.244 mV |

The drawn shaper with the divider takes 14 536 µm² (ladder) against 14 340 µm² (lumped), since the MIM units set both. The lumped network's slope is 9 to 14 % lower, but its noise is lower too, so its jitter is only about 2 % above the ladder's. The paper on on-chip constant-fraction discriminator shaping methods for the PHENIX Lead-Scintillator calorimeter measured ±150 ps of typical walk for the lumped R-C and ±175 ps for the distributed R-C delay line, over 100:1 down to 20 mV (section Results). The thesis behind it (Investigation of Various Shaping Methods for the Development of a Fully-Monolithic CMOS Constant-Fraction Discriminator, abstract) gives 65 ps of jitter at 20 mV for the distributed and 85 ps for the lumped R-C, and areas of 172 × 70 µm and 160 × 65 µm.

![Walk of the two shapers](datasheet/lumped_walk.png)
![Shaped signals at 5 mV](datasheet/lumped_shaped.png)

## Curves

![Time walk](datasheet/walk.png)

The walk curve of the nominal chip, from the channel bench at each corner (extracted core).

![Jitter estimate](datasheet/jitter.png)

The jitter estimate σv/K at 5 mV from the jitter bench. It is an estimate, because ngspice devices are silent in transient.

![Offset and residual](datasheet/offset.png)

The input offset before trim on 30 seeds at tt, and the residual at each corner with the code found at 27 °C and 1.8 V on 20 seeds, walk adjustment included.

![Codes](datasheet/codes.png)

The codes found on the 20 seeds of the trim bench at each corner.

The four plots are generated by doc/plots.py from the whole signoff run of commit 8b80585. The model's long records below were not run again on this design, so the plots carry no model curves.

## Long records on the model

`make -j3 model-jitter` (which makes `model-walk` first) ran in the clean clone of commit f5904fd after its signoff run, on the design before the flat gain stages, the walk adjustment and the first stage's longer pair. It was not run on the present design. It fits the model at each corner, runs the jitter bench at each corner for σv, and runs the model alone on 200 amplitudes from 5 to 500 mV.

| Corner | Fit error_ps | Walk, largest deviation | Walk, peak to peak | Arming lead, least | σv | Jitter at 5 mV | at 49 mV | at 500 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 42.2 ps | 123 ps | 232 ps | 4.61 ns | 40.5 µV | 153 ps | 15.5 ps | 1.5 ps |
| ss_cold | 76.6 ps | 61 ps | 107 ps | 7.57 ns | 33.4 µV | 124 ps | 12.6 ps | 1.2 ps |
| ff_hot | 131 ps | 280 ps | 410 ps | 2.04 ns | 49.1 µV | 194 ps | 19.6 ps | 1.9 ps |

The fit at ff_hot misses 80 ps, mostly at 500 mV, where the model's gain stages recover from saturation later than the transistors. The model row stands at tt only, so the record goes on at the other corners.

## Layout

| Cell | Area |
|---|---|
| cfd_ladder | 297 × 41 µm |
| cfd_divider | 59 × 41 µm |
| cfd_zcc_pre | 103 × 123 µm |
| cfd_arm_pre | 371 × 147 µm |
| cfd_trimdac | 119 × 47 µm |
| cfd_lumped | 292 × 41 µm |
| cfd_trim (routed, sky130hd) | 64.3 × 64.3 µm, 155 standard cells |

Every drawn cell comes with a LEF abstract.

![cfd_ladder](layout/cfd_ladder.png)
![cfd_divider](layout/cfd_divider.png)
![cfd_zcc_pre](layout/cfd_zcc_pre.png)
![cfd_arm_pre](layout/cfd_arm_pre.png)
![cfd_trimdac](layout/cfd_trimdac.png)
![cfd_lumped](layout/cfd_lumped.png)
