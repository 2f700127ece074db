current_design descurve_seq

# CLOCK
set clk_period 100
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# each port leaves the chip 70 % of the period
set port_share 0.3
set_output_delay -max [expr {$port_share * $clk_period}] -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# RST_N and PD are asynchronous. Timed as if launched by CLK, they get recovery and removal checks at
# every flop. A release that misses that window is still safe, because only sync_first then sees a D
# that differs from its reset value, and run resynchronises it.
set_input_delay -max [expr {$port_share * $clk_period}] -clock CLK [get_ports {RST_N PD}]
set_input_delay -min 0 -clock CLK [get_ports {RST_N PD}]
