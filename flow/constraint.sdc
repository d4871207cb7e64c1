# ==============================================================================
# constraint.sdc
# Sequencer timing at 1 MHz
# ==============================================================================
set clk_period 1000.0

current_design seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# en and rst_n are asynchronous in use (en is synchronised, and the clock gate
# is shut while rst_n is low), but every port is timed as if the host worked
# from CLK, with a fifth of the period for its own path. An output load of
# 20 fF is about a level shifter's input gates.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0                        $inputs

set_load 0.02 $outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                        $outputs
