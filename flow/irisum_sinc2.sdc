# Irisum sinc-squared decimator constraints

# Clock
create_clock -name CLK -period 1953.125 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RESET DIN}]
set_load 0.02 [all_outputs]

# RESET is asynchronous to CLK. A release that straddles a CLK edge can upset only
# the first two words, because the combs cancel any start value of the integrators,
# so RESET gets a 50 ns bound in place of recovery checks, and no removal check.
# The zero delay on CLK only makes its paths timed.
set_input_delay -clock CLK 0 [get_ports RESET]
set_max_delay 50 -ignore_clock_latency -from [get_ports RESET]
set_false_path -hold -from [get_ports RESET]

# DIN is the comparator's DOUT. It is valid 150 ns after the CLK rise at the slow
# corner, and changes no sooner than 18 ns after it at the fast corner.
set_input_delay -clock CLK -max 150 [get_ports DIN]
set_input_delay -clock CLK -min 15 [get_ports DIN]

# Outputs are captured on the next CLK rise. The 20 ns cover the receiver's setup
# and the wiring across the macro.
set_output_delay -clock CLK -max 20 [get_ports {VALID WORD[*]}]
set_output_delay -clock CLK -min 0 [get_ports {VALID WORD[*]}]
