# ============================================================================
# lna_wake.sdc  --  timing constraints of the wake-up sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# ORFS takes the period for ABC from this line.
set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow's post-CTS hook reads this file again on the built tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# pd and fs feed lna_ctrl's kit buffers beside the macro, ready leaves it.
set_load 0.010 [get_ports {pd fs}]
set_load 0.020 [get_ports ready]

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

# Budgets for the logic outside the macro, counted from clk although the
# request inputs are asynchronous to it.
set request_inputs [get_ports {pd_req rst_n}]
set_input_delay  -clock clk -max 3.0 $request_inputs
set_input_delay  -clock clk -min 0.5 $request_inputs
set_output_delay -clock clk -max 8.0 [get_ports {pd fs ready}]
set_output_delay -clock clk -min 0.2 [get_ports {pd fs ready}]

# ----------------------------------------------------------------------------
# Asynchronous request
# ----------------------------------------------------------------------------

# pd_req and rst_n reach only the set and clear pins, through req_n. Recovery
# stays timed, because it keeps the release path to every flop shorter than a
# cycle, so each flop has left reset before pd can fall and let the counter
# run. Removal is cut: a release just after an edge can upset only the
# synchroniser's first flop, which the second flop resolves, while every other
# flop holds its reset value until pd falls.
set_false_path -hold -from $request_inputs
