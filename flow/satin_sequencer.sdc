current_design satin_sequencer

set clock_period 20.0
set input_budget 4.0
set output_budget 4.0

create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]
set_clock_transition 0.15 [get_clocks clock]

# inputs
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clock -max $input_budget $inputs
set_input_delay -clock clock -min 0.0 $inputs

# outputs
# each control drives a level shifter's input pair on vddl (about 20 fF of gates) and its wire
set controls [get_ports {sleep kick reset store[*] read[*] bus_reset output_enable}]
set_load 0.03 $controls
set_load 0.01 [get_ports {sample busy}]
set_output_delay -clock clock -max $output_budget [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]
