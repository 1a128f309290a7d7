# Irisum routed block checks at one Liberty corner

set flow_dir [file dirname [file normalize [info script]]]
foreach name {IRISUM_DESIGN IRISUM_RUN IRISUM_CORNER IRISUM_LIB IRISUM_RCX} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set design $::env(IRISUM_DESIGN)
set run $::env(IRISUM_RUN)
set corner $::env(IRISUM_CORNER)
set results $run/results/sky130hd/$design/base
set reports $run/reports/sky130hd/$design/base

foreach file [list $results/6_final.odb $reports/5_route_drc.rpt $::env(IRISUM_LIB) $::env(IRISUM_RCX)] {
  if {![file isfile $file]} {
    error "$file is missing"
  }
}

# Load the routed block at this corner only
read_db $results/6_final.odb
read_liberty $::env(IRISUM_LIB)

# Read the project SDC with the tree built, and hold the derate at 5% whatever it says
set ::clock_tree_built 1
read_sdc $flow_dir/$design.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Extract the routed wires with this corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(IRISUM_RCX)
write_spef $run/${design}_$corner.spef
read_spef $run/${design}_$corner.spef

# Stop on any unconstrained path
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}

# Take the worst slacks, in ns
foreach {name side} {setup max hold min} {
  set seconds [sta::worst_slack_cmd $side]
  if {abs($seconds) > 1e-3} {
    error "no constrained $name path at the $corner corner"
  }
  set slack($name) [format %.4f [expr {$seconds * 1e9}]]
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $run/paths_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  >> $run/paths_$corner.rpt

# Count the router's violations, kept in the database, against its report
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "the final database holds no router DRC results"
}
set drc [$category getMarkerCount]
set report_empty [expr {[file size $reports/5_route_drc.rpt] == 0}]
if {$report_empty != ($drc == 0)} {
  error "router DRC report and database disagree ($drc markers)"
}

# Count nets that break the antenna rules
set antenna [check_antennas -report_file $run/antenna_$corner.rpt]
if {![string is integer -strict $antenna]} {
  error "check_antennas returned '$antenna'"
}

# Count the logic cells and measure the die
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
set die [$block getDieArea]
set units [$block getDefUnits]

# Write the corner's figures last, so a failure leaves none
set out [open $run/checks_$corner.txt w]
puts $out "corner $corner"
puts $out "liberty [file tail $::env(IRISUM_LIB)]"
puts $out "rc [file tail $::env(IRISUM_RCX)]"
puts $out "setup_slack_ns $slack(setup)"
puts $out "hold_slack_ns $slack(hold)"
puts $out "route_drc $drc"
puts $out "antenna_nets $antenna"
puts $out "cells $cells"
puts $out "die_width_um [expr {double([$die dx]) / $units}]"
puts $out "die_height_um [expr {double([$die dy]) / $units}]"
close $out
