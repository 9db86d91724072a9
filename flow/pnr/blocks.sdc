# the issue-15 block set (tests/cases/blk_*.v, flow/blocks.tcl): one clock clk, ideal (no
# clock tree on either library), a period every block meets on our rows at ss; the compared
# figure is the register-to-register minimum period (report_clock_min_period), so the port
# constraints only keep the routed flow's STA check meaningful.
create_clock -name clk -period 20.0 [get_ports clk]
set data_in [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  0.5 -clock clk $data_in
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
