# Ranks of the d_cosim instances

Every d_cosim instance takes an `irreversible` rank, 1 by default. A deck with two instances at the default rank, whether of one library or of two, prints `Warning: Duplicate value 1 in cm_irreversible()`, and ngspice then dies with a segmentation fault (exit 139).

## Fix

Each instance gets a rank of its own. The tester (bench/cfd_tester.spice) has rank 1 and the trim logic (spice/cfd_logic.spice) has rank 2, so a deck can hold at most one of each.

The order matters. With the logic at rank 1 and the tester at rank 2, the tester reported `XSPICE time is behind vtime` at 0.26 ns in every run, which means that its co-simulation had run ahead of the analog time. With the ranks the other way round, 30 runs of the search deck at one balance point, with the clock delayed by 0 to 77 ns and TEST rising between 205 and 300 ns, gave no such message. The test of the logic fails on that message and on any other warning, so a deck that brings it back is caught.
