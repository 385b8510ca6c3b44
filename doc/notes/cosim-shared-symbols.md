# Two co-simulated libraries in one deck

The channel testbench runs two Verilator libraries through d_cosim, the trim logic (cfd_trim_top.so) and the tester (cfd_tester_top.so). With both built by a plain `ngspice vlnggen`, the tester never drove TRIM. It stayed at 0 instead of 32 and never took the code from SDO, although the same library worked alone in a deck.

## Cause

vlnggen builds every model with the class prefix Vlng, so both libraries export the same C++ symbols. d_cosim loads its libraries into the global symbol scope, and the loader bound 340 of the tester's symbols to the trim library loaded before it (seen with `LD_DEBUG=bindings`). Calls inside the tester library could therefore land in the trim library's model.

## Fix

The Makefile passes `-fvisibility=hidden` to Verilator's C++ build together with a forced include of spice/cosim_export.h, which declares Cosim_setup with default visibility. Each library now exports only Cosim_setup and a few identical template instantiations of the C++ standard library, and the two models stay apart. The test of the logic runs both libraries in one deck, so a return of the clash fails it.
