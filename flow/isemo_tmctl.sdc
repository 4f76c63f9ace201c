# isemo_tmctl has no clock: TM and RST_N are static pins that switch the analog test mode. A
# virtual clock of 20 ns bounds every input-to-output path (the tester waits microseconds
# before it measures), with 20% of the period as input and output budgets.
set period 20.0
create_clock -name vclk -period $period
set_input_delay [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
