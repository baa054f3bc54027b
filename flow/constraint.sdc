current_design alap_ctrl

create_clock -name clk -period 20 [get_ports clk]

# on-chip variation, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, en and test are asynchronous to clk, and each ends in a synchroniser or in the asynchronous
# clear, which take an edge at any time. a zero input delay only bounds their wires to one period.
# hold and removal from them are false, or the flow would pad these nets to beat the clock tree
set asynchronous_inputs [get_ports {rst_n en test}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# the outputs drive level shifters into analog switches, not registers. half a period bounds each
# clock-to-output path, so that selector steps one cycle apart keep their order at the switches
set_output_delay 10 -clock clk [all_outputs]
