# 305 MHz, the carrier of 2.44 GHz divided by 8
set clk_period 3.2787
set io_delay [expr {0.25 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# The code comes from flops on clk, and the enables go to flops on clk
set data_inputs [get_ports {code[*]}]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [get_ports {en[*]}]

# Recovery and removal of the flops are timed from rst_n
set_input_delay $io_delay -clock clk [get_ports rst_n]

set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]
