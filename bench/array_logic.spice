* The trim logic of the array bench in normal mode: a stand-in for cfd_logic that drives what
* the logic drives with TEST low (CODE from TRIM, RND low, WADJ high, SDO low), at the levels
* of the rail that the logic's output bridges follow (VSS, plus vdd for a high).
* Why not the logic itself: four d_cosim instances each need a library of their own (four
* instances of one library share one model, and only the last one's outputs follow its
* inputs), and d_cosim's outputs start at 0 at the operating point and follow TRIM only after
* the first input event, so the code would reach the DAC during the run and kick VBP for
* about 0.4 us (bench CPU time note). The stand-in holds the code from the operating point,
* as the issue's bench asks. With CLK stopped and TEST low the logic holds every output, so
* the stand-in changes no node that the channel sees.
.subckt cfd_logic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDD VSS
Bcode5 CODE5 VSS v = {vdd} * (v(TRIM5, VSS) > {vdd / 2} ? 1 : 0)
Bcode4 CODE4 VSS v = {vdd} * (v(TRIM4, VSS) > {vdd / 2} ? 1 : 0)
Bcode3 CODE3 VSS v = {vdd} * (v(TRIM3, VSS) > {vdd / 2} ? 1 : 0)
Bcode2 CODE2 VSS v = {vdd} * (v(TRIM2, VSS) > {vdd / 2} ? 1 : 0)
Bcode1 CODE1 VSS v = {vdd} * (v(TRIM1, VSS) > {vdd / 2} ? 1 : 0)
Bcode0 CODE0 VSS v = {vdd} * (v(TRIM0, VSS) > {vdd / 2} ? 1 : 0)
Vrnd RND VSS 0
Vwadj WADJ VSS {vdd}
Vsdo SDO VSS 0
.ends cfd_logic
