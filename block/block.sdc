# no clock in the block: a virtual one gives the port delays a reference
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.1 [all_inputs]
