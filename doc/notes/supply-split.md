# Supply split

A readout chip shares its supply bonds between channels, so the channel's supplies are split by what their currents do. The quiet pair, VDDA and VSSA, feeds the stages whose currents stay steady through a pulse. The switching pair, VDDD and VSSD, feeds what drives its load rail to rail. SGND stays the shaper's own ground, one bond a channel (real supply note).

| Pin pair | Blocks |
|---|---|
| VDDA, VSSA | cfd_bias, cfd_testsw, cfd_trimdac, cfd_zcc_pre, the five cfd_gain stages, the arming preamplifier's supply, both cfd_arm_gain stages, and in cfd_d2s and cfd_arm_d2s the pair, the mirror and the second stage |
| VDDD, VSSD | the output inverters of cfd_d2s and cfd_arm_d2s (the leaves' VDDO and VSSO pins), cfd_delay, cfd_latch, cfd_logic |
| SGND | cfd_ladder, cfd_divider, the arming pair of cfd_arm_pre |
| each pair | two cfd_decap cells, 82 pF behind 4.7 Ω (decoupling note) |

No bias line crosses into the switching domain. The d2s output inverters take only the logic swing of their own second stage (d2s split note), and the delay, the latch and the logic take no bias. Every bench's package (bench/package.spice) feeds each of the five pins through 1 nH and 0.2 Ω from the board, and the array bench shares each supply pair between four channels.

## The array bench

bench/array.sp holds four nominal channels from the leaves' merged extractions, with code 32 held from the operating point and TEST low. Each has its own IN and VBL sources, SGND bond and 0.2 pF on OUT, and the four share one bond for each of VDDA, VSSA, VDDD and VSSD (cfd_shared_bonds). Channel 1, the victim, takes a 5 mV pulse in every window, and channels 2 to 4 take 500 mV pulses at one offset a window. A reference window before the offsets and one after them carry the neighbours' source at zero amplitude. Every window holds the breakpoints of every offset's pulse, so all windows have the same breakpoints. The shift is the victim's OUT delay in a window less the mean of the two references, read with a 100 ps step from 5 ns before the victim's pulse to 27 ns after it. The two references agree within 4 ps in every run below, which is about the reading's resolution.

bench/array_logic.spice stands in for the logic. Four d_cosim instances of one library share one model, so only the last instance's outputs followed its inputs in a check with four copies of cfd_logic at ranks 1 to 4 (copies of the library under four file names did follow their own TRIM). d_cosim's outputs also start at 0 at the operating point, so the code would reach the DAC during the run. With CLK stopped and TEST low the logic holds its outputs, and the stand-in drives them from TRIM at the levels of the logic's own ground.

`make array-scan` ran 21 offsets from −20 to +8 ns at each corner. On the split as first chosen (e9b5b40) its worst shifts were 17.1, 15.5 and 22.1 ps at tt, ss_cold and ff_hot, at −3, −16 and −2 ns, and the CI bench ran the three offsets from −4 to −2 ns and one reference window after them. The earlier circuits had peaked at +2 to +4 ns instead (the delay's plate on VSS, the d2s inverters on the quiet pair), so offsets on one side of the pulse only see the path of the circuit they were chosen on (design review R55).

The scan now runs 25 offsets from −25 to +8 ns. With the analog pads at IN and VBL (pad capacitance note) and the cell sizes of 4446880, its worst shifts are 13.7, 9.9 and 21.8 ps at tt, ss_cold and ff_hot, at −3, −5 and −6 ns, and 19.8 ps at −2 ns at ff_hot comes next. From the victim's pulse start on, the largest is 11.9 ps (+6 ns at ff_hot), and from −25 to −8 ns 12.6 ps (−8 ns at ff_hot). The CI bench runs those four offsets and +4 ns, where the delay's plate on VSS peaks, between a reference window before them and one after them, seven windows in all, and its row reads the shift against the mean of the two references. Each run prints the two references' difference and the largest departure of VDDA − VSSA and VDDD − VSSD from their rest, over the windows with the neighbours' pulses and over the reference windows. In the scan the references agree within 1.9 ps, and with the neighbours pulsing VDDD − VSSD departs by at most 7.1, 6.1 and 9.9 mV and VDDA − VSSA by at most 2.0, 1.8 and 1.9 mV at tt, ss_cold and ff_hot, against 2.0 to 2.6 mV and about 0.25 mV in the reference windows, where the victim's own edges are all that moves them.

On the core drawn as one macro (core layout note; `make array-scan` on the tree of commit 2597c37), the scan's worst shifts are 16.6, 11.0 and 31.4 ps at tt, ss_cold and ff_hot, at −1, +1 and −4 ns, and −29.7 ps at −3 ns at ff_hot comes next. The references agree within 1.9 ps, and with the neighbours pulsing VDDD − VSSD departs by at most 7.0, 5.8 and 9.7 mV and VDDA − VSSA by at most 1.8, 1.8 and 2.0 mV. The shift at −4 ns at ff_hot is over the crosstalk row's 30 ps, while the CI bench's offsets read 16.2, 11.2 and 29.2 ps, so the CI offsets are left as they were and the scan's miss stands in signoff/pending as crosstalk_scan. Three scratch runs of the array bench at ff_hot on the macro's netlist looked for the path at −3 ns, where it read 29.2 ps: with every capacitance between SGND and VSSA or VDDA taken out it read 30.3 ps, with FRAC's and DEL's capacitance to the supplies moved to SGND 27.6 ps, and with the bias lines' capacitance to VDDD and VSSD moved to VSSA 26.7 ps. With all three moved together the scan's two worst offsets read 19.8 ps at −3 ns and 34.8 ps at −4 ns. No single drawn coupling carries the rise from the leaves' 18.7 ps, and these moves are within the reading's own resolution at ff_hot, about ±9 ps (below), so a finer reading comes before a redraw aimed at one path. A scratch copy of the scan with a 50 ps step in place of 100 ps read 29.0 ps at −4 ns and 30.3 ps at −3 ns at ff_hot, so on the macro the largest shift at ff_hot sits at the row's 30 ps whichever of the two offsets holds it.

With the delay's plate back on VSS (tests/faults/delay_plate_vss.patch, the path that the split removed) the same scan gives 57.4, 39.3 and 60.0 ps at tt, ss_cold and ff_hot, at +4, +4 and −1 ns, and at +4 ns 57.4, 39.3 and 27.9 ps. On the CI bench's offsets it reads 58.6, 42.7 and 48.2 ps (`signoff sim signoff/cfd.toml array --corner tt,ss_cold,ff_hot` on a patched copy of this tree), against 13.0, 10.7 and 18.7 ps without it, so the fault's row is crosstalk_tt, one array run at tt, where it is largest (+4 ns). `make array-scan` is the check after any change of the supplies, the inputs or the wires, and its worst offsets join CI.

The reading's own resolution is coarser than the references suggest. At ff_hot a 50 ps step in place of 100 ps moved single offsets by up to 9 ps (−6.4 against −15.4 ps at −3 ns, 22.8 against 15.7 ps at −2 ns), for 2.3 times the CPU time, so the CI bench's figures carry about ±9 ps.

## What moved the victim

The first split had the comparators' output stages whole on the quiet pair. Its crosstalk was as large as that of the channel before the split. The records of its worst windows show two paths.

- The fixed delay. At tt with the neighbours 2 ns after the victim, the victim's ZC moved by −5 ps and its OUT by −112 ps. The neighbours' edges dipped VDDD − VSSD by 60 mV just as the victim's ZC rose. cfd_delay's bypass MB charged the capacitor to whatever VDD was at that moment, and the R-C ran down from there. The capacitor's bottom plate is now on VDD, so MB shorts it and every ramp starts from no charge (fixed delay layout note).
- The quiet pair. At ff_hot with the neighbours 1 ns before the victim, the victim's ZC came 28 ps late and its delay was 52 ps longer. The neighbours' d2s inverters switched ZC and ARM on the quiet pair, and their OUT edges rang the switching pair during the victim's trip. The inverters moved to the switching pair, and damped decoupling went on both pairs.

## Splits tried

Every line is the nominal chip. The single channel is the channel bench (`signoff sim signoff/cfd.toml channel --corner CORNER`), the crosstalk the array bench's largest shift over the offsets named. The runs were made in scratch copies of the commits named, with the changes listed.

| Split | Single channel walk, tt / ss_cold / ff_hot | Crosstalk, tt / ss_cold / ff_hot | Offsets |
|---|---|---|---|
| before the split: one VDD and one VSS bond for the four (3ab2718's channel, the pairs joined on the die) | 32.5 / 89.4 / 44.0 ps | 87.7 / 156.6 / 250.5 ps | −16 to +6 ns, 11 |
| quiet and switching pairs, d2s whole on the quiet pair (0048837) | 41.0 / 99.8 / 56.2 ps | 116.9 / 95.8 / 155.7 ps | the same 11 |
| the same with the delay's plate on VDD (54ba78e) | 41.5 / 101.2 / 60.1 ps | 29.0 / 16.9 / 76.9 ps | −20 to +8 ns, 21 |
| the same with ideal 100 pF behind 5 Ω on VDDD alone | | ff_hot 39.0 ps | −3, −1, +1, +2.5 ns |
| the same with ideal 100 pF behind 5 Ω on each pair | | ff_hot 25.5 ps | the same 4 |
| the same with ideal 200 pF behind 3 Ω on VDDD alone | | ff_hot 42.1 ps | the same 4 |
| d2s inverters on the switching pair, the delay's plate on VDD, ideal 100 pF behind 5 Ω on each pair | tt 41.7 ps | 14.9 / 7.2 / 16.7 ps | −3 to +3 ns, 7 |
| the same with one cfd_decap on each pair (41 pF behind 9.3 Ω) | tt 43.1 ps | 17.9 / 11.0 / 34.4 ps | the same 7 |
| the same with one cfd_decap on VDDD and two on VDDA | | ff_hot 29.1 ps | the same 7 |
| the same with two cfd_decap on each pair (chosen, 9548885) | 42.1 / 98.6 / 60.7 ps | 16.7 / 5.6 / 22.8 ps | the same 7 |
| the chosen split, scan | | 17.1 / 15.5 / 22.1 ps | −20 to +8 ns, 21 |
| the chosen split with the decoupling cells' gates joined, the CI bench (7016c0a, whole clean-clone run) | 41.1 / 98.2 / 59.8 ps | 11.1 / 9.0 / 16.3 ps | −4 to −2 ns, 3 |

The d2s split note gives the inverters' move on the circuit with the delay's plate still on VSS, and the decoupling note the first cell on that circuit. Three of the candidates were held to the trim bench's 20 seeds at ss_cold and ff_hot, and each met every row met before: the first split (worst walk 264.6 and 250.5 ps), the same with one cfd_decap on each pair (262.7 and 248.9 ps, both in the decoupling note) and the inverters' move (264.9 and 251.4 ps, d2s split note). Those three still lost more than 90 ps of crosstalk at some corner to the delay's path, and the lines with ideal decoupling were not held to the seeds.

## The chosen split

Two cfd_decap cells on each pair, the d2s inverters and the delay, the latch and the logic on the switching pair, and the delay's plate on VDD. It is the only line that holds the 30 ps row at every corner. It was held to every row of signoff/cfd.toml on the single channel with the package on every pin (`signoff run signoff/cfd.toml --only spec -j 6` on 9548885, with the model bench rerun after its cell list gained cfd_decap). Every row met before is met, and the rows that fail are those of signoff/pending. On the trim bench's 20 seeds the worst walk is 219.3, 259.1 and 251.3 ps at tt, ss_cold and ff_hot, against 271.3 ps at ss_cold before the split, and the worst arming lead at 5 mV is 0.50 ns against 0.92 ns. The nominal chip's walk grew from 32.5, 89.4 and 44.0 ps to 42.1, 98.6 and 60.7 ps, which the dispersion row in signoff/pending now gives. At ff_hot its delays fall with amplitude, 112 ps from the slowest step (8.89 mV) to the fastest (500 mV) against 77 ps before.

The crosstalk adds to the walk of the same chip. With the worst seed's walk and the worst shift of the scan at each corner the margin is:

| Corner | Worst seed's walk | Worst shift of the scan | Sum, against 300 ps |
|---|---|---|---|
| tt | 222.3 ps | 17.1 ps | 239.4 ps |
| ss_cold | 258.3 ps | 15.5 ps | 273.8 ps |
| ff_hot | 250.6 ps | 22.1 ps | 272.7 ps |

The seeds' walks are those of the clean-clone run of 7016c0a.

The planted fault that straps SGND to VSSA inside the channel moves the victim's edge by 642, 563 and 769 ps at tt, ss_cold and ff_hot on the array bench, since the neighbours' ladder currents then reach the victim's shaper through the shared VSSA bond, while the single channel's walk at tt is 27.5 ps with it. It points at crosstalk_ff_hot, the crosstalk row at the corner where its shift is largest, and the clean-clone run of 7016c0a catches it there (a scratch run of d019408's array bench, the same offsets, read 577 ps).

## Runs

Every array figure is `signoff sim signoff/cfd.toml array --corner CORNER -j 1` (or the scan's bench/array_scan.toml) on the nominal chip, with every leaf from its merged extraction, in scratch copies of the commits named above with the changes of each line. The candidates with ideal decoupling had `R VDDx nd 5` and `C nd VSSx 100p` in cfd_channel. The scans of 21 offsets ran `python3 -m cfdmeas.array pulses` with the offsets named, as `make array-scan` does. The single channel's figures are the channel bench's on the same trees, and the chosen split's come from the whole run named above. The inverters' move on its own is in the d2s split note, and the decoupling's design in the decoupling note.
