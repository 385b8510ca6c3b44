.subckt cfd_tester CLK TEST SDO TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* INPUT BRIDGES
Ain [%vd(CLK VSS) %vd(TEST VSS) %vd(SDO VSS)] [clk_d test_d sdo_d] tester_in
.model tester_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* TESTER LOGIC
* Both vectors are MSB first: din[2] is CLK and dout[5] is TRIM5.
* The tester takes rank 1. At rank 2 it ran ahead of the analog time at
* start-up (XSPICE time is behind vtime), and the logic at rank 2 did not.
Atester [clk_d test_d sdo_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] tester_logic
.model tester_logic d_cosim simulation="$ROOT/build/cosim/cfd_tester_top.so" delay=100p irreversible=1

* OUTPUT BRIDGES
Aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(TRIM5 VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)]
+ tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends cfd_tester
