# dac10_ctrl timing constraints

current_design dac10_ctrl

# Clock the updates at 20 MHz
set clock_period 50.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Derate both corners by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the code, reset and power-down from the chip's logic, which may change them
# up to 25 ns after an edge, as the transient benches do
set data_inputs [get_ports {code[*] rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -max 25.0 -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs

# Load the outputs with the level shifters' input gates, about 20 fF a pin.
# The shifters and switches take the rest of the period, so the outputs must
# settle within 20 ns of the edge.
set level_shifter_outputs [get_ports {therm[*] binary[*] aux[*]}]
set_load 0.02 $level_shifter_outputs
set_output_delay -max 30.0 -clock clk $level_shifter_outputs
set_output_delay -min 0.0 -clock clk $level_shifter_outputs
