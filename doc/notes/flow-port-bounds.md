# Delay bounds on the ports of cfd_trim

No input of cfd_trim is launched by CLK. TEST and ZC are asynchronous and TRIM is fused, so the SDC of the flow bounds them with set_max_delay instead of timing them against the clock. CODE and RND drive the DAC, and only SDO is sampled by the tester on a CLK edge.

## Failure

The first SDC gave CODE and RND an output delay of 50 ns against CLK and bounded every path from TEST, ZC and TRIM with `set_max_delay 10`. OpenSTA, timing the synthesised netlist at ss_100C_1v60, reported a slack of −41.7 ns from TEST to CODE and −41.0 ns from TRIM to CODE. A max delay that ends at a port with an output delay has that delay subtracted from it, so the bound became 10 − 50 = −40 ns, less the clock uncertainty. By the same arithmetic the bound from TEST to SDO, whose output delay is 30 ns, would have been −20 ns.

## Fix

- CODE and RND get an output delay of 0, which gives them a clock and leaves check_setup clean, and a bound of 50 ns, half a period, from every source (`set_max_delay 50 -to`).
- The short bound on TEST and ZC (5 ns with `-ignore_clock_latency`) ends at the registers only (`-to [all_registers]`), so that TEST to SDO keeps its clocked budget of 70 ns.
- Hold is false from TEST, ZC and TRIM.

With that SDC the routed design meets every check at both corners, and the figures are printed by the flow bench (`signoff sim signoff/cfd.toml flow --corner tt`).
