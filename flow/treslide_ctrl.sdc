# =============================================================================
# treslide_ctrl.sdc   500 kHz clock, pin budgets and derate
# =============================================================================
current_design treslide_ctrl

set clock_period 2000.0
set port_budget  [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------
# Every pin is driven and loaded by a kit buffer (sg13g2_buf_1) at the analog
# side, with about 8 fF of wire.
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_input_delay  $port_budget -clock clk $inputs
set_output_delay $port_budget -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load         0.010 [all_outputs]

# -----------------------------------------------------------------------------
# On-chip variation
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
