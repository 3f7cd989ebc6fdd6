# Search logic constraints

current_design xo_search

set clk_period 1000
set io_delay [expr {$clk_period * 0.2}]

# Bench clock of 1 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Inputs come from registers on the same clock, behind a tree like this one's (about 0.4 ns), so
# their earliest change is taken as 1 ns after the edge. The analog blocks take the outputs through
# buffers and need no hold time.
set inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clock tree is in place once the post-CTS step sources this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
