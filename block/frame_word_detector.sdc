# Frame-word detector constraints

# the word clock of a 1:16 demultiplexer on a 9.95328 Gb/s stream
set clock_period 1.6075
set input_budget 0.40
set output_budget 0.40

create_clock -name word_clock -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks word_clock]

set inputs [all_inputs -no_clocks]
set_input_delay $input_budget -clock word_clock $inputs
set_output_delay $output_budget -clock word_clock [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
