# Logic constraints

current_design xo_logic

set clk_period 1000
set io_delay [expr {$clk_period * 0.2}]
set pre_period 500
set pre_io_delay [expr {$pre_period * 0.2}]

# Bench clock of 1 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PRE at its shortest period, CLK16 divided by 8, high for four CLK16 cycles
create_clock -name clk_pre -period $pre_period -waveform {0 250} [get_ports clk_pre]
set_clock_uncertainty 0.25 [get_clocks clk_pre]

# RUN and STOPPED cross between the clocks through two flip-flops each, so no path between them
# is timed
set_clock_groups -asynchronous -group clk -group clk_pre

# Inputs come from registers on the same clock, behind a tree like this one's (about 0.4 ns), so
# their earliest change is taken as 1 ns after the edge. The analog blocks take the outputs through
# buffers and need no hold time.
set inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
set outputs [get_ports {code[*] hpe lpe quench det_en det_clk hold fault clk_en clk_ok}]
set pre_outputs [get_ports {mc clk32k}]
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# The prescaler takes MC late in its period, and CLK32K leaves through a buffer
set_output_delay -max $pre_io_delay -clock clk_pre $pre_outputs
set_output_delay -min 0 -clock clk_pre $pre_outputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clock tree is in place once the post-CTS step sources this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
