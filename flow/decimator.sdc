# =============================================================================
# decimator.sdc  Timing constraints of the decimator
# =============================================================================

current_design decimator

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs [list [get_ports rst_n] [get_ports xa*] [get_ports xb*]]

# The flags and rst_n come from the tap registers on the same clock. The least
# input delay is taken as zero, so that hold holds for any skew of their tree.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs pass the isolation AND gates on vdd.
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
