# misard_seq timing

current_design misard_seq

# 200 MHz bench clock
create_clock -name clk -period 5.0 [get_ports clk]

# enable comes from the radar's own sequencing logic on the same clock
set_input_delay 1.0 -clock clk [get_ports enable]
set_output_delay 1.0 -clock clk [get_ports {en_bias en_div en_out ready}]

# Cut rst_n, because it asserts at once and is released through two flops
set_false_path -from [get_ports rst_n]

# Derate every cell delay by 5 percent both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
