# Sign-off constraints of the block: every value from ../shared/spec/block_timing.json
# (docs/spec/block_timing.json, kept equal to it; tests/test_block.py compares them).
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_input_delay  [expr $clk_period * 0.20] -clock clk [all_inputs -no_clocks]
set_output_delay [expr $clk_period * 0.20] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.006 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 10 [current_design]
set_max_transition 0.5 [current_design]
set_max_capacitance 0.3 [current_design]
