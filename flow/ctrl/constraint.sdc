# ctrl: static pins timed against a virtual clock
current_design ctrl

# The trim code and the enable are static; the virtual clock bounds every path through the gates.
create_clock -name virtual -period 10.0
set_clock_uncertainty -setup 0.2 [get_clocks virtual]
set_clock_uncertainty -hold 0.05 [get_clocks virtual]

# drivers and loads: a core-logic buffer in, the level shifter's input pair out
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
set_input_delay -clock virtual -max 2.0 [all_inputs]
set_input_delay -clock virtual -min 0.1 [all_inputs]
set_output_delay -clock virtual -max 2.0 [all_outputs]
set_output_delay -clock virtual -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
