# clk_ctl is LO/32 of 900 MHz
set period 35.56
set io_fraction 0.2

create_clock -name clk_ctl -period $period [get_ports clk_ctl]

# Ports
set outputs [all_outputs]
set_input_delay [expr {$period * $io_fraction}] -clock clk_ctl [get_ports dec]
set_output_delay [expr {$period * $io_fraction}] -clock clk_ctl $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 $outputs

# en is asynchronous to clk_ctl and only clears the enable synchroniser, whose
# second stage releases the sequencer. Paths from en are therefore false, while
# recovery and removal from the synchroniser to the other registers stay timed.
set_false_path -from [get_ports en]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
