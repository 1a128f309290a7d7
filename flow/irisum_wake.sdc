# Irisum wake-up sequencer constraints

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
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK ENABLE RESET ORDER}]
set_load 0.02 [all_outputs]

# ENABLE and RESET are asynchronous to CLK. When the clear is released, every flop
# but the first synchroniser stage already sees its cleared value at its input, so
# their paths get a bound in place of setup and recovery checks, and no hold or
# removal check. The 50 ns keep BIAS_EN, READY and the clear within a small part of
# a CLK period of the pins. The zero delays on CLK only make these paths timed, and
# BIAS_EN is reached from ENABLE and RESET alone.
set_input_delay -clock CLK 0 [get_ports {ENABLE RESET}]
set_output_delay -clock CLK 0 [get_ports BIAS_EN]
set_max_delay 50 -ignore_clock_latency -from [get_ports {ENABLE RESET}]
set_false_path -hold -from [get_ports {ENABLE RESET}]

# ORDER is asynchronous as well. It reaches only the sampling flop, which has
# no clear and is read two edges later, so it gets the same bound.
set_input_delay -clock CLK 0 [get_ports ORDER]
set_max_delay 50 -ignore_clock_latency -from [get_ports ORDER]
set_false_path -hold -from [get_ports ORDER]

# Registered outputs are captured on the next CLK rise. The 20 ns cover the
# receiver's setup and the wiring across the macro.
set_output_delay -clock CLK -max 20 [get_ports {INT_RST READY}]
set_output_delay -clock CLK -min 0 [get_ports {INT_RST READY}]

# irisum_clkgen samples CLK_EN on the CLK fall, which comes 97.7 ns early at the
# pin's 45% duty, so CLK_EN gets 117.7 ns.
set_output_delay -clock CLK -clock_fall -max 117.7 [get_ports CLK_EN]
set_output_delay -clock CLK -clock_fall -min 0 [get_ports CLK_EN]

# DHOLD gates comparator 1's clock in irisum_dsel. A fall after phase 1 has
# started only delays that decision, which has most of the phase to resolve,
# and ORD3 changes only while the phases are stopped, so both get CLK_EN's bound.
set_output_delay -clock CLK -clock_fall -max 117.7 [get_ports {ORD3 DHOLD}]
set_output_delay -clock CLK -clock_fall -min 0 [get_ports {ORD3 DHOLD}]
