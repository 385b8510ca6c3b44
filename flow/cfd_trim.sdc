# CLOCK
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ARM clocks only the toggle flop that catches its 10 to 40 ns pulses, so it gets a clock of
# its own, high for the shortest pulse so that the flop's minimum pulse width is checked.
# The toggle enters the CLK domain through the two-flop synchroniser, so paths from arm to
# clk are false. The only path the other way is TEST clearing the toggle flop, which keeps
# the bound of TEST below, so no clock group is set.
create_clock -name arm -period 100 -waveform {0 10} [get_ports ARM]
set_false_path -from [get_clocks arm] -to [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {CODE[*] RND WADJ}]   ;# DAC switch gates and wire
set_load 0.05 [get_ports SDO]             ;# pad driver and wire

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# INPUTS
# None of the inputs is launched by CLK. The delays below only give each one
# a clock, and the exceptions further down set the bounds that matter.
set_input_delay {*}$outside 0 [get_ports {TEST KEEP ZC TRIM[*]}]

# OUTPUTS
# The tester samples SDO at the next rising edge of CLK
set_output_delay {*}$outside -max 30 [get_ports SDO]
set_output_delay {*}$outside -min 0 [get_ports SDO]

# CODE, RND and WADJ steer the DAC, which has to move ZC before it is sampled
# two edges later. Nothing clocked receives them, so the output delay only
# gives them a clock, and the bound of half a period holds from every source.
set_output_delay {*}$outside 0 [get_ports {CODE[*] RND WADJ}]
set_max_delay 50 -to [get_ports {CODE[*] RND WADJ}]

# ASYNCHRONOUS INPUTS
# TEST resets the logic at once and is released through the two-stage
# synchroniser, and ZC enters through one. KEEP clears the kept code at once,
# as TEST clears the search. All three keep only a short bound.
set_max_delay 5 -ignore_clock_latency -from [get_ports {TEST KEEP ZC}] -to [all_registers]
set_false_path -hold -from [get_ports {TEST KEEP ZC}]

# TRIM is fused and never switches while the logic runs
set_false_path -hold -from [get_ports {TRIM[*]}]
