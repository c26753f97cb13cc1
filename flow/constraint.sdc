# kd_seq timing

set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every delay by 5 %, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive the inputs from the bench's kit buffer
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Time TRK_REQ from the timing generator's flop, launched on the same clock
set_input_delay -max 3.0 -clock clk [get_ports TRK_REQ]
set_input_delay -min 0.5 -clock clk [get_ports TRK_REQ]

# PD_REQ is asynchronous and synchronised inside. Its wire into the first flop is still held to
# one period, so that the flop's input is timed, and it has no hold to meet.
set_input_delay 0.0 -clock clk [get_ports PD_REQ]
set_false_path -hold -from [get_ports PD_REQ]

# RST_N is an asynchronous park
set_false_path -from [get_ports RST_N]

# Load the outputs with the sampler gates, the park switches and a status input
set_load 0.10 [get_ports {TRK TRK_N}]
set_load 0.30 [get_ports PD]
set_load 0.01 [get_ports RDY]
set_output_delay 2.0 -clock clk [get_ports {PD TRK TRK_N RDY}]
