set period 390.625
create_clock -name clk -period $period [get_ports clk]

# derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bs moves at least 2 ns after clk rises and settles within phi1
set_input_delay -clock clk -min 2 [get_ports bs]
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports bs]

# mode is set before reset is released and then held
set_false_path -from [get_ports mode]

# rst_n asserts at any time; its release must reach every register within a period
set_max_delay $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# word and valid: half a period left for the receiver
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {word[*] valid}]
