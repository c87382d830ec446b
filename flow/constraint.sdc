# latos_cal: constraints for the stock OpenROAD flow (flow/config.mk) and for the slack
# report of flow/latos_flow.py. Read with ::clock_tree_built set once the tree exists.

# clk at 50 MHz (ABC reads the period from the line below)
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# 5% on-chip variation, late and early, on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs: rst_n, en, man and code_in come from a bench that drives them at the clock's rate,
# launched on the rising edge; dec comes from the StrongARM comparator, whose strobe is made of
# this clock and which resolves early in the strobe's half period. A quarter period (5 ns) is
# allowed for either to settle at the latest, and at least 1 ns after the edge is assumed at
# the earliest (the bench's and the comparator's own clock-to-output delay).
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs

# Outputs go to the analog side (bank switches, track-and-holds, crossbar, comparator strobe)
# and to the bench: 4 ns of the period are left to them for settling before the next edge,
# and they need nothing held after the edge.
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
