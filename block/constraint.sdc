# rangecmp6 is combinational: a virtual clock times every path from an input to an output, with
# a fifth of the period outside the block at each end.
current_design rangecmp6

set clk_name vclk
set clk_period 3.5
set io_delay [expr {$clk_period * 0.2}]

create_clock -name $clk_name -period $clk_period

set_input_delay $io_delay -clock $clk_name [all_inputs]
set_output_delay $io_delay -clock $clk_name [all_outputs]

# each input driven by a kit buffer, each output loading as four kit inverter inputs (about 9 fF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.009 [all_outputs]
