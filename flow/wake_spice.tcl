#!/usr/bin/env tclsh
# Irisum wake-up sequencer SPICE writer
#
# Usage: tclsh flow/wake_spice.tcl build/wake/irisum_wake.json spice/irisum_wake.spice
# Run flow/wake_synth.tcl first. Both start in the project root.

package require json

set module irisum_wake
set supply_ports {VDDD VSS}
set port_order {CLK ENABLE RESET ORDER BIAS_EN CLK_EN INT_RST READY ORD3 DHOLD}
set output_buffer sky130_fd_sc_hd__buf_2
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Wire load estimate per sink pin, on nets with at least this many sinks
set wire_fanout_min 6
set wire_cap_per_sink_ff 0.5

if {[llength $argv] != 2} {
  puts stderr "usage: tclsh flow/wake_spice.tcl NETLIST.json OUTPUT.spice"
  exit 2
}
lassign $argv json_path spice_path

proc fail {message} {
  puts stderr "wake_spice: $message"
  exit 1
}

# Read the mapped netlist
set handle [open $json_path r]
set netlist [json::json2dict [read $handle]]
close $handle
if {![dict exists $netlist modules $module]} {
  fail "no module $module in $json_path"
}
set top [dict get $netlist modules $module]
set ports [dict get $top ports]
set cells [dict get $top cells]
set netnames [dict get $top netnames]

# Read the pin order of every kit cell
set kit_pins [dict create]
set handle [open $kit_spice r]
set pending ""
while {[gets $handle line] >= 0} {
  if {[string match "+*" $line] && $pending ne ""} {
    dict lappend kit_pins $pending {*}[string range $line 1 end]
    continue
  }
  set pending ""
  if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
    dict set kit_pins $name [regexp -all -inline {\S+} $pins]
    set pending $name
  }
}
close $handle

# Check the ports against the fixed subcircuit line
if {[lsort [dict keys $ports]] ne [lsort $port_order]} {
  fail "ports [dict keys $ports] differ from $port_order"
}

# Name the nets: input ports keep their names, outputs get an inner net for
# their buffer, public RTL names come next, and the rest are numbered
set bit_name [dict create]
foreach port $port_order {
  set bits [dict get $ports $port bits]
  if {[llength $bits] != 1} {
    fail "port $port is not one bit wide"
  }
  set bit [lindex $bits 0]
  if {[dict get $ports $port direction] eq "input"} {
    dict set bit_name $bit $port
  }
}
foreach name [lsort [dict keys $netnames]] {
  set info [dict get $netnames $name]
  if {[dict get $info hide_name] || [lsearch -exact $port_order $name] >= 0} {
    continue
  }
  set bits [dict get $info bits]
  set width [llength $bits]
  for {set index 0} {$index < $width} {incr index} {
    set bit [lindex $bits $index]
    if {![string is integer -strict $bit] || [dict exists $bit_name $bit]} {
      continue
    }
    if {$width == 1} {
      dict set bit_name $bit $name
    } else {
      dict set bit_name $bit "${name}_$index"
    }
  }
}
foreach port $port_order {
  set bit [lindex [dict get $ports $port bits] 0]
  if {![dict exists $bit_name $bit]} {
    dict set bit_name $bit "[string tolower $port]_core"
  }
}
set net_count 0
set unconnected_count 0
proc net_of {bit} {
  global bit_name net_count
  if {![string is integer -strict $bit]} {
    fail "constant $bit left on a cell pin, map it to a tie cell"
  }
  if {![dict exists $bit_name $bit]} {
    incr net_count
    dict set bit_name $bit "n$net_count"
  }
  return [dict get $bit_name $bit]
}

# Write the cell instances
set lines {}
set sinks [dict create]
set used_types [dict create]
set instance 0
foreach cell [dict keys $cells] {
  set type [dict get $cells $cell type]
  set connections [dict get $cells $cell connections]
  set directions [dict get $cells $cell port_directions]
  if {![dict exists $kit_pins $type]} {
    fail "cell $type is not in the kit netlist"
  }
  dict incr used_types $type
  set nodes {}
  foreach pin [dict get $kit_pins $type] {
    switch -- $pin {
      VPWR - VPB { lappend nodes VDDD }
      VGND - VNB { lappend nodes VSS }
      default {
        if {[dict exists $connections $pin]} {
          set bits [dict get $connections $pin]
          if {[llength $bits] != 1} {
            fail "pin $pin of $cell is not one bit wide"
          }
          set net [net_of [lindex $bits 0]]
          if {[dict get $directions $pin] eq "input"} {
            dict incr sinks $net
          }
          lappend nodes $net
        } else {
          incr unconnected_count
          lappend nodes "unconnected_$unconnected_count"
        }
      }
    }
  }
  foreach pin [dict keys $connections] {
    if {[lsearch -exact [dict get $kit_pins $type] $pin] < 0} {
      fail "pin $pin of $type is not in the kit netlist"
    }
  }
  incr instance
  lappend lines "X$instance [join $nodes] $type"
}

# Buffer every output
lappend lines "* output buffers"
set buffer_count 0
foreach port $port_order {
  if {[dict get $ports $port direction] ne "output"} {
    continue
  }
  set core [net_of [lindex [dict get $ports $port bits] 0]]
  dict incr sinks $core
  dict incr used_types $output_buffer
  set nodes {}
  foreach pin [dict get $kit_pins $output_buffer] {
    switch -- $pin {
      A { lappend nodes $core }
      X { lappend nodes $port }
      VPWR - VPB { lappend nodes VDDD }
      VGND - VNB { lappend nodes VSS }
    }
  }
  lappend lines "Xbuf_[string tolower $port] [join $nodes] $output_buffer"
  incr buffer_count
}

# Add wire load estimates on nets with a large fan-out
lappend lines "* wire load estimate, $wire_cap_per_sink_ff fF per sink pin"
foreach net [lsort [dict keys $sinks]] {
  set count [dict get $sinks $net]
  if {$count >= $wire_fanout_min} {
    set cap [format %g [expr {$count * $wire_cap_per_sink_ff}]]
    lappend lines "Cwire_$net $net VSS ${cap}f"
  }
}

# Write the file
set cell_summary {}
foreach type [lsort [dict keys $used_types]] {
  lappend cell_summary "[dict get $used_types $type] $type"
}
set handle [open $spice_path w]
puts $handle "* Generated by flow/wake_spice.tcl from rtl/irisum_wake.sv, do not edit"
puts $handle ""
puts $handle ".subckt $module [join $supply_ports] [join $port_order]"
foreach line $lines {
  puts $handle $line
}
puts $handle ".ends $module"
close $handle
puts "wake_spice: wrote $spice_path with [expr {$instance + $buffer_count}] cells"
foreach entry $cell_summary {
  puts "  $entry"
}
