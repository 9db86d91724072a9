# pnr_block: combinational; a virtual clock times the input-to-output paths
create_clock -name vclk -period 2.0
set_input_delay  0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
