Channel macro from its extraction: test-mode search, fused code, amplitude sweep
* The logic is its routed kit cells as transistors on VDDD and VSSD, so the clock tree loads the
* switching pair during the search. The timing is that of bench/channel.sp. The netlist is flat,
* so the sweep leaves out bench/sweep.control's headroom of the input pairs, read by device path.
* KLU, because about 15 000 equations of mostly logic took three times as long to factor with
* the default solver (a 400 ns piece of the search: 57 s against 163 s); no analysis here is .noise
.options klu
.include bench/flavour.spice
.param first=0.6u spacing=100n
Vnoise sbl nbl 0
.include bench/sweep.spice
.control
* The logic's own edges set most of the search's time points, and only the code that the tester
* reads comes out of it: a trtol of 20 there halves them (a 600 ns piece: 2462 iterations
* against 4833 at 7). At 50 the search found code 2 at ff_hot (bench CPU time note).
set search_trtol=20
.include bench/search.control
.include bench/sweep_record.control
let code = $found
print code
.endc
.end
