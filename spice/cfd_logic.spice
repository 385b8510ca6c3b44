.subckt cfd_logic CLK TEST KEEP ZC ARM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RND WADJ SDO VDD VSS

* INPUT BRIDGES
Ain [%vd(CLK VSS) %vd(TEST VSS) %vd(KEEP VSS) %vd(ZC VSS) %vd(ARM VSS) %vd(TRIM5 VSS) %vd(TRIM4 VSS)
+ %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)]
+ [clk_d test_d keep_d zc_d arm_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* TRIM LOGIC
* Both vectors are MSB first: din[10] is CLK and dout[8] is CODE5.
* Two d_cosim instances at one irreversible rank crash ngspice, and the tester
* holds rank 1.
Atrim [clk_d test_d keep_d zc_d arm_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d rnd_d wadj_d sdo_d] logic_trim
.model logic_trim d_cosim simulation="$ROOT/build/cosim/cfd_trim_top.so" delay=100p irreversible=2

* OUTPUT BRIDGES
Aout [code5_d code4_d code3_d code2_d code1_d code0_d rnd_d wadj_d sdo_d]
+ [%vd(CODE5 VSS) %vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)
+ %vd(RND VSS) %vd(WADJ VSS) %vd(SDO VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends cfd_logic
