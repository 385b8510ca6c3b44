# Calibration-mode logic

In calibration mode the tester runs the search with KEEP high, and cfd_trim keeps the code it found after TEST falls, so a chip can run trimmed at its operating temperature without a fused code. With KEEP low every output is as it was before the mode was added, and CODE is the search register with TEST high and TRIM with TEST low.

| Port | Function |
|---|---|
| KEEP | clears the kept code and its valid flag at once while low; with TEST low, CODE takes the kept code while KEEP and the flag are high |
| ARM | every rising edge while TEST is high restarts the search at the MSB trial and clears the valid flag, with KEEP low or high |

| Register | Clock | Cleared by | Holds |
|---|---|---|---|
| kept_reg[5:0] | CLK through the gate | KEEP low | the code of the last search that decided bit 0 |
| kept_valid | CLK through the gate | KEEP low | the valid flag |
| arm_toggle | ARM | TEST low | toggles on every ARM rise |
| arm_meta, arm_sync | CLK through the gate | TEST low | two-flop synchroniser of the toggle |
| arm_seen | CLK through the gate | TEST low | the synchronised toggle one edge earlier |

## Valid flag

While a search runs, the flag is cleared on every CLK edge from its first sample, which is the first edge after the TEST synchroniser releases it. The edge that decides bit 0 sets the flag and writes the code into kept_reg. A search that TEST cuts short or that ARM restarts therefore leaves the flag low, and CODE follows TRIM after TEST falls. A TEST pulse that ends before the first sample, such as the 100 ns pulse that the channel benches use to reset the latch, leaves the kept code in place.

## ARM restart

A photomultiplier pulse during the search reaches the comparator almost whole, and bits 5 and 4 take one sample each, so a pulse on one of their samples leaves an error of 2 to 4 mV with the valid flag set (design review R35). ARM marks such a pulse. It is 10 to 40 ns long against the 100 ns CLK period, so CLK would sample most pulses low. Each ARM rise therefore toggles a flop clocked by ARM, and two flops bring the toggle into the CLK domain. The first rising CLK edge after the ARM rise takes the toggle, and the search restarts two edges later.

## Clock gate

Every flop but the ARM catcher's toggle is clocked through the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, with TEST as its enable, so normal operation and a kept code run with the clock tree still while CLK keeps running. The gate's latch follows TEST while CLK is low, and the gated clock is CLK and the latch's output. The first rising CLK edge after TEST rises therefore reaches the flops, as it did before the gate, and it is the edge that sets the synchroniser's first stage, so the search keeps its schedule. Once TEST is low no rising edge passes. Where CLK is high when TEST falls, the gated clock stays high until CLK falls.

The kept code needs no clock while TEST is low. kept_reg and kept_valid hold their values in their flops, load only while the synchroniser's output is high, which TEST low clears at once, and KEEP low clears them asynchronously. TEST's fall therefore leaves them exactly as before the gate, when every CLK edge after the fall found their enable low. A TEST fall within a few nanoseconds of a rising CLK edge races that edge, with the gate as without it, and the logic bench refuses such cases.

The RTL instantiates the cell by its kit name. Synthesis reads the kit's Liberty, where it is a clock-gating integrated cell, and keeps the instance. Every simulation compiles build/cosim/kit_cells.v with the RTL, which `make cosim` writes with python3 -m cfdmeas.kitcell from the kit's own functional Verilog of every kit cell that rtl/cfd_trim.sv instantiates: the cell's model without supply pins and the latch primitive that it uses. Verilator, through vlnggen for d_cosim, and Icarus, for the reset test, both read that file, so the synthesised and the simulated logic are one RTL file over the kit's Liberty and Verilog views of one cell, with no second description of the gate and no ifdef. The flow's OPENROAD_CLKGATE wrapper was not used, because without its define it maps the gate to a plain wire.

Verilator starts every register at zero and runs an asynchronous clear only on an edge of its signal, where a four-state simulator sees an edge from unknown to zero. Before the gate, CLK's edges with TEST low ran the search registers' clear. With the gate they get no edge while TEST is low, so cfd_trim_top.so is built with Verilator's --x-initial-edge, which gives those initial edges. The MSB trial and RND then reach CODE and RND as TEST rises, as the flops' level-sensitive clears hold them from power-up in silicon.

## Changes to cfd_trim

We made two changes to the RTL of 19eee73 (commit 7e356ef). Neither touches the outputs while ARM is low.

- The flag was gated by a register that followed the synchroniser's output one edge late, so the first search edge after the release did not clear it. A TEST window ending between that edge and the next left the previous kept code valid although the new search had taken a sample. The gate is now the synchroniser's output itself.
- A restart went to the reset state, which samples the MSB trial on the next edge, one period after the restart set it. Every other trial is sampled at least two periods after it is set (search noise note), and the reset state gets its second period from the synchroniser. The restart now enters the MSB trial at phase 0 and takes one cycle more.

## Logic bench cases

The bench reads each TEST window against the search schedule. Bit 0 is decided on the 29th edge after the edge that releases the search and its last SDO bit is taken on the falling edge after the 35th, and a restarted search runs the same schedule from one edge after its restart. The bench also tracks the valid flag from the KEEP steps. It refuses a case with a stimulus edge within 2 ns of a rising CLK edge, whose outcome would be a race, and a case with an ARM restart during a shift-out. The model's vos is a parameter of the run, so a balance step is a step of the source in series with INP, which adds to vos in the model's input. Each ARM pulse comes with a 10 mV pulse at INP over the same 20 ns, of the sign that turns the sample it covers.

Besides the checks of the earlier cases (logic bench note), every case is read as follows:

- With TEST low, CODE is read on both sides of every KEEP step. It must hold the kept code where the flag and KEEP are high, and TRIM elsewhere.
- Every TEST window whose search shifts out gives the same code on SDO, on the tester and on CODE, and that code is the nearest one for the window's balance.
- After an ARM restart, the last SDO bit must come on the edge that the restart gives.

| Case | Stimulus | Expected |
|---|---|---|
| keep_hold | balance 20.4, TRIM 45, KEEP high from 0.23 µs to 5.33 µs, two ARM pulses with TEST low | 45 before the search, 20 after TEST falls, 45 after KEEP falls |
| keep_cut | 44.6, TRIM 9, a search, a second one cut by TEST 2 µs after it started (bit 1), a third | 45, 9, 45 after each |
| keep_rebalance | 20.4, TRIM 9, the balance moved to 47.6 between two searches | 20 between them, 48 after the second |
| keep_short_tests | 11.55, TRIM 40, a search, then TEST high for 130 ns (release only) and for 230 ns (one sample) | 12 after the search and after the first pulse, 40 after the second |
| keep_toggle_search | 37.4, TRIM 3, KEEP low from 1.93 to 2.23 µs over the decision of bit 2 | 37 after TEST falls |
| keep_toggle_shift | 52.45, TRIM 17, KEEP low from 3.63 to 3.83 µs in the shift-out | 52 shifted out, 17 after TEST falls |
| arm_bit5_keep_low to arm_bit0_keep_high (12) | 41.6, TRIM 7, TEST high for 7 µs, one ARM pulse over the middle sample of the bit, KEEP low or high | 42 shifted out at the restart's time, then 42 with KEEP high and 7 with KEEP low |
| arm_after_shift | 29.4, TRIM 60, KEEP high, ARM 0.84 µs after the last SDO bit, TEST low 0.29 µs after the restart | 29 before the restart, 60 after TEST falls |
| arm_rate | 26.45, TRIM 50, KEEP high, a search, then TEST high for 10 µs with ARM every 2 µs | 26 between the windows, no code shifted in the second, 50 after it |

The ARM pulse rises 12.3 ns before the CLK edge of the sample it covers, and falls 7.7 ns after it. In bits 3 to 0 that sample is the middle one of the majority, where one turned sample cannot change the decision, so there the time of the last SDO bit is what shows the restart.

The bench gives `failures` = 0 and `unknowns` = 0 on 222 cases, with `shift_end_us` = 3.7255 as before, because restarted searches are left out of that figure (`signoff sim signoff/cfd.toml logic`, on the tree of commit 0814dd8). The bench took 1 min 47 s of user CPU time against 1 min 19 s on 19eee73, and the 20 new cases alone take 9.1 s of ngspice CPU time. The noisy chips keep KEEP and ARM low and give the same code on every one of the 400 chips as on 19eee73, with 96.5 % within 0.094 mV.

With the clock gate the bench gives the same figures: 0 failures and 0 unknowns on 222 cases, `shift_end_us` = 3.7255, and 96.5 % of the 400 noisy chips within 0.094 mV with 0 failures (`signoff sim signoff/cfd.toml logic --corner tt -j 1 --out build/sim-gate-logic` and the same for noisy_search, on the tree of commit 94e8a5c). The channel bench at tt finds code 32 on the nominal chip, with no pulse error, a walk of 45.4 ps against 46.3 ps in the CI run of 20b2813 (within the 100 ps step's resolution, bench CPU time note) and an arming lead of 5.59 ns as before (`signoff sim signoff/cfd.toml channel --corner tt --out build/sim-gate-channel`, same tree).

## Reset test

Both copies of the logic in bench/cfd_trim_reset_tb.sv now start with KEEP and ARM unknown too. Outputs are checked from the moment TEST and KEEP are both low on a copy. ARM is unknown, then toggles, then is unknown again while TEST is low, before the first search on both copies and after the search on the second. On the first copy, KEEP rises before any search, and CODE must be TRIM then, the found code after each completed search, TRIM after the search cut by TEST, and TRIM once KEEP falls. On the second copy, KEEP rises only after a search with KEEP low, and CODE must stay TRIM. The test gives 0 unknowns and 0 failures. With the valid flag's clear or the toggle's clear removed it counts unknowns, and tests/test_logic.py runs both cases.

Each copy's gated clock must not rise while TEST is low, and every rise adds one to the failures. With the gate bypassed, the second copy's clocks with TEST low give 8 failures, and tests/test_logic.py runs that case too.

## Planted faults

tests/faults/arm_restart_removed.patch ties the restart low. On a copy of the tree of commit 0814dd8 with the patch and `make cosim`, the logic bench gives 14 failures, which are the 12 per-bit ARM cases, arm_after_shift and arm_rate. In the cases with the pulse in bit 5 or 4 the search ends on 31 or 48 instead of 42.

tests/faults/clock_gate_bypassed.patch feeds CLK to the flops in place of the gate's output. The logic keeps its function, so only the clock tree's current in normal operation shows it, and the row idle_current of the routed logic's own configuration catches it (section Supply current with CLK running).

With the gate, both older patches were made again at the RTL's new line numbers, so that they apply without offset. On a copy of the tree of commit 94e8a5c with each patch and `make cosim`, the logic bench gives 116 failures for the rounding fault and 14 for the restart fault, as before.

On 19eee73, tests/faults/trim_rounding_reset.patch applied with fuzz to the restart branch alone, because the context of its hunk matched there and not in the reset branch. With ARM low the planted copy then ran exactly as the clean one. The patch was made again on the current RTL and now sets RND low in both branches. On the same copy it gives 116 failures: 32 code cases, 63 half codes, two of the restarts, three of the KEEP cases, the 12 per-bit ARM cases and 4 failures of the reset test.

## Flow

The SDC gives ARM a clock of its own, high for 10 ns of a 100 ns period, so that the toggle flop's minimum pulse width is checked against the shortest ARM pulse. Paths from arm to clk are false, because the toggle enters CLK through the synchroniser. The only path the other way is TEST clearing the toggle flop, which keeps the 5 ns bound of TEST. KEEP gets an input delay and the 5 ns bound of TEST and ZC to every register, with hold false.

The routed design has no violation, and check_setup is empty (`signoff sim signoff/cfd.toml flow`, on the tree of commit 0814dd8).

| Corner | Worst slack | Worst path |
|---|---|---|
| ss_100C_1v60 | 0.258 ns | removal of the search registers' clears from the TEST synchroniser |
| ff_n40C_1v95 | 0.100 ns | the same, at the hold margin of 0.1 ns that the flow repairs to |

Before KEEP and ARM the figures were 0.286 and 0.126 ns. At the slow corner the new bounds leave 3.99 ns of slack from KEEP to the kept registers' clears, 3.98 ns from TEST to the toggle flop's clear, and 9.6 ns of the ARM pulse width.

With the clock gate the flow keeps the one dlclkp_1 in its final netlist, and CLK's port drives the gate alone. The tree builder found one clock net, the gate's output, with 32 sinks, and built one clkbuf_16 at its root and four at its leaves with two load cells, all below the gate. The flow bench traces every flop's clock back through the tree's single-input cells in the final netlist and prints, as `ungated_flops`, the flops that CLK reaches other than through a gate enabled by TEST. The row flow_clock_gate holds it at 0, and the toggle traces to ARM. The gate's enable is timed by the clock-gating setup check at CLK's rising edge from TEST's input delay, with 97.6 ns of slack at the slow corner, and its hold is false, as for every path from TEST.

| Corner | Worst slack | Worst path |
|---|---|---|
| ss_100C_1v60 | 0.523 ns | removal of the search registers' clears from the TEST synchroniser |
| ff_n40C_1v95 | 0.151 ns | the same |

The routed design has no violation and `ungated_flops` = 0 (`signoff sim signoff/cfd.toml flow --corner tt -j 1 --out build/sim-gate-flow`, on the tree of commit 94e8a5c), against 0.247 and 0.098 ns in the CI run of 20b2813.

## Supply current with CLK running

signoff/cfd_logic.toml holds the routed logic alone. layout/cfd_logic.tcl (`make floor`) puts the flow's final GDS, read with the kit's own cell shapes, in the cell cfd_logic, draws met3 under each pin, which the flow draws on the pin layer alone, and labels the flow's met5 stripes VDD and VSS. Its LVS schematic is the flow's final netlist in the kit's cells, as the level cfd_logic (layout/logic_netlist.py). Its drc, lvs (2463 devices and 22 ports), pex and lef checks pass. bench/logic_idle.sp runs the extraction, capacitance only and every device with its junction areas, in normal operation: TEST and KEEP low, code 32 on TRIM, ZC and ARM at rest, and the tester's 10 MHz CLK with 1 ns edges, with VDDD and VSSD through the package and the DAC's and the pad's loads on the outputs. It prints the mean supply current over two clock periods after one.

| Logic, mean supply current | tt | ss_cold | ff_hot |
|---|---|---|---|
| with the clock gate | 0.148 µA | 0.233 µA | 0.241 µA |
| CLK on the flops (clock_gate_bypassed) | 18.5 µA | 17.4 µA | 21.4 µA |

The first row comes from `signoff sim signoff/cfd_logic.toml idle --corner tt,ss_cold,ff_hot -j 2 --out build/sim-gate-idle` on the tree of commit 94e8a5c, the second from the same command on a copy of that tree with the patch applied, the flow run again and cfd_logic redrawn. In a copy of the gated run's deck at tt, its two periods read apart differ by 1.4 %, which is the spread of the time points.

The row idle_current allows 2 µA, eight times the gated logic's largest figure and an eighth of the ungated logic's smallest. It runs at ff_hot alone, where the gated current is largest, because a [[fault]] reruns its row at every corner of that row and each run costs about 40 s of CPU time (bench CPU time note). The whole configuration passes, and the fault's copy, with the flow and the extraction run again, misses the row with 21.4 µA (`signoff run signoff/cfd_logic.toml -j 2 --out build/signoff-gate/cfd_logic`, same tree).

The bench lives in a configuration of its own rather than in cfd_channel.toml. It holds the logic alone, whose extraction takes seconds where the channel's takes a minute, the channel's spec check belongs to its own benches, and the logic's own layout gets its drawn checks with it. The channel's configuration keeps its drawn checks as before.

## What did not work

- With the gate, the first logic bench run stopped on case code_1 with `XSPICE time is behind vtime` at the first CLK edge after TEST rose. Verilator had left the search registers at zero with TEST low, as no edge ran their clear, and CODE5 and RND rose at that edge in place of at TEST's rise. The library is now built with --x-initial-edge (section Clock gate).
- The flow's final GDS alone has its pins on the pin layer only, so in a first extraction of the routed logic the inputs on the east edge were open, LVS failed, DRC found met3 under its minimum area at the pins, and the floating gates drew 37.6 µA at tt with the gate in place. layout/cfd_logic.tcl now draws each pin on met3, as the channel's wires do.
- The first bench run, on that first extraction, took a 0.1 ns step, which ngspice also takes as its largest, so it ran 6280 time points and 591 s for 620 ns. With a 1 ns step, a largest step of 5 ns between the edges and 320 ns, it ran 150 s with the default solver, of which 65 s went to factoring the matrix of the extraction's coupling capacitors, and 36 s with KLU, with the mean current within 1.5 %.

- On 19eee73 the flow stopped at check_setup, with two input ports without an input delay (KEEP and ARM), one unclocked register pin (the toggle flop) and two unconstrained endpoints.
- An asynchronous clock group of clk and arm gave the same slacks, but it also left TEST to the toggle flop's clear untimed, so the SDC cuts the paths from arm to clk alone.
- The bench does not cover an ARM pulse during the shift-out. The restart cuts the shift, the bench tester takes the cut shift as its code, and the code of the restarted search is never read. The bench refuses such a case instead of counting it, and a tester would need to read a second start bit to cover it.
