# Calibration-mode logic

In calibration mode the tester runs the search with KEEP high, and cfd_trim keeps the code it found after TEST falls, so a chip can run trimmed at its operating temperature without a fused code. With KEEP low every output is as it was before the mode was added, and CODE is the search register with TEST high and TRIM with TEST low.

| Port | Function |
|---|---|
| KEEP | clears the kept code and its valid flag at once while low; with TEST low, CODE takes the kept code while KEEP and the flag are high |
| ARM | every rising edge while TEST is high restarts the search at the MSB trial and clears the valid flag, with KEEP low or high |

| Register | Clock | Cleared by | Holds |
|---|---|---|---|
| kept_reg[5:0] | CLK | KEEP low | the code of the last search that decided bit 0 |
| kept_valid | CLK | KEEP low | the valid flag |
| arm_toggle | ARM | TEST low | toggles on every ARM rise |
| arm_meta, arm_sync | CLK | TEST low | two-flop synchroniser of the toggle |
| arm_seen | CLK | TEST low | the synchronised toggle one edge earlier |

## Valid flag

While a search runs, the flag is cleared on every CLK edge from its first sample, which is the first edge after the TEST synchroniser releases it. The edge that decides bit 0 sets the flag and writes the code into kept_reg. A search that TEST cuts short or that ARM restarts therefore leaves the flag low, and CODE follows TRIM after TEST falls. A TEST pulse that ends before the first sample, such as the 100 ns pulse that the channel benches use to reset the latch, leaves the kept code in place.

## ARM restart

A photomultiplier pulse during the search reaches the comparator almost whole, and bits 5 and 4 take one sample each, so a pulse on one of their samples leaves an error of 2 to 4 mV with the valid flag set (design review R35). ARM marks such a pulse. It is 10 to 40 ns long against the 100 ns CLK period, so CLK would sample most pulses low. Each ARM rise therefore toggles a flop clocked by ARM, and two flops bring the toggle into the CLK domain. The first rising CLK edge after the ARM rise takes the toggle, and the search restarts two edges later.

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

## Reset test

Both copies of the logic in bench/cfd_trim_reset_tb.sv now start with KEEP and ARM unknown too. Outputs are checked from the moment TEST and KEEP are both low on a copy. ARM is unknown, then toggles, then is unknown again while TEST is low, before the first search on both copies and after the search on the second. On the first copy, KEEP rises before any search, and CODE must be TRIM then, the found code after each completed search, TRIM after the search cut by TEST, and TRIM once KEEP falls. On the second copy, KEEP rises only after a search with KEEP low, and CODE must stay TRIM. The test gives 0 unknowns and 0 failures. With the valid flag's clear or the toggle's clear removed it counts unknowns, and tests/test_logic.py runs both cases.

## Planted faults

tests/faults/arm_restart_removed.patch ties the restart low. On a copy of the tree of commit 0814dd8 with the patch and `make cosim`, the logic bench gives 14 failures, which are the 12 per-bit ARM cases, arm_after_shift and arm_rate. In the cases with the pulse in bit 5 or 4 the search ends on 31 or 48 instead of 42.

On 19eee73, tests/faults/trim_rounding_reset.patch applied with fuzz to the restart branch alone, because the context of its hunk matched there and not in the reset branch. With ARM low the planted copy then ran exactly as the clean one. The patch was made again on the current RTL and now sets RND low in both branches. On the same copy it gives 116 failures: 32 code cases, 63 half codes, two of the restarts, three of the KEEP cases, the 12 per-bit ARM cases and 4 failures of the reset test.

## Flow

The SDC gives ARM a clock of its own, high for 10 ns of a 100 ns period, so that the toggle flop's minimum pulse width is checked against the shortest ARM pulse. Paths from arm to clk are false, because the toggle enters CLK through the synchroniser. The only path the other way is TEST clearing the toggle flop, which keeps the 5 ns bound of TEST. KEEP gets an input delay and the 5 ns bound of TEST and ZC to every register, with hold false.

The routed design has no violation, and check_setup is empty (`signoff sim signoff/cfd.toml flow`, on the tree of commit 0814dd8).

| Corner | Worst slack | Worst path |
|---|---|---|
| ss_100C_1v60 | 0.258 ns | removal of the search registers' clears from the TEST synchroniser |
| ff_n40C_1v95 | 0.100 ns | the same, at the hold margin of 0.1 ns that the flow repairs to |

Before KEEP and ARM the figures were 0.286 and 0.126 ns. At the slow corner the new bounds leave 3.99 ns of slack from KEEP to the kept registers' clears, 3.98 ns from TEST to the toggle flop's clear, and 9.6 ns of the ARM pulse width.

## What did not work

- On 19eee73 the flow stopped at check_setup, with two input ports without an input delay (KEEP and ARM), one unclocked register pin (the toggle flop) and two unconstrained endpoints.
- An asynchronous clock group of clk and arm gave the same slacks, but it also left TEST to the toggle flop's clear untimed, so the SDC cuts the paths from arm to clk alone.
- The bench does not cover an ARM pulse during the shift-out. The restart cuts the shift, the bench tester takes the cut shift as its code, and the code of the restarted search is never read. The bench refuses such a case instead of counting it, and a tester would need to read a second start bit to cover it.
