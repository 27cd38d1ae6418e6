# ---------------------------------------------------------------
# bank_constraint.sdc  timing constraints of bank_sequencer
# ---------------------------------------------------------------

current_design bank_sequencer

set clk_period 100.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again after clock tree synthesis, and the
# timing checks read it on the routed block; both set clock_tree_built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Static settings
# bias_exp, boost_cycles and settle_cycles are straps. Their setup bound
# keeps them inside one cycle, and no hold check is made, since a hold
# check on a static input would only pull delay buffers into the netlist.
set settings [get_ports {bias_exp[*] boost_cycles[*] settle_cycles[*]}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $settings
set_input_delay -min 0.0 -clock clk $settings
set_false_path -hold -from $settings

# Asynchronous inputs
# rst_n and sleep reach the asynchronous set and reset of the registers
# and the enables of both clock gates at any time, and ib_code reaches the
# first stage of its synchronizer and the enable of the bank's gate. Every
# register that they can catch in a changing cycle is a first synchronizer
# stage or has D equal to Q, so only the spread of their arrival matters.
# It is bounded to a fifth of the period as a plain delay, which replaces
# the recovery, setup and gating checks, and no hold or removal check is
# made.
set async_inputs [get_ports {rst_n sleep ib_code[*]}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# code drives the bias generator, pd, boost and reset drive the channels'
# buffers and ready leaves the macro. None is sampled by a clock, so a
# fifth of the period is left for the wiring beyond the pins.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
