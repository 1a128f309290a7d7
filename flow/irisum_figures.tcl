# Irisum routed block figures

proc fail {message} {
  puts stderr "figures: $message"
  exit 1
}

proc read_checks {run corner} {
  set path $run/checks_$corner.txt
  if {![file isfile $path]} {
    fail "$path is missing"
  }
  set file [open $path]
  set lines [split [string trim [read $file]] \n]
  close $file

  set checks [dict create]
  foreach line $lines {
    if {[llength $line] != 2} {
      fail "$path: cannot read '$line'"
    }
    lassign $line key value
    if {[dict exists $checks $key]} {
      fail "$path: $key is given twice"
    }
    dict set checks $key $value
  }

  if {![dict exists $checks corner] || [dict get $checks corner] ne $corner} {
    fail "$path: not the $corner corner"
  }
  foreach key {setup_slack_ns hold_slack_ns die_width_um die_height_um} {
    if {![dict exists $checks $key] || ![regexp {^-?[0-9]+(\.[0-9]+)?$} [dict get $checks $key]]} {
      fail "$path: no number for $key"
    }
  }
  foreach key {route_drc antenna_nets cells} {
    if {![dict exists $checks $key] || ![string is digit -strict [dict get $checks $key]]} {
      fail "$path: no count for $key"
    }
  }
  return $checks
}

set strict 0
set arguments $argv
if {[lindex $arguments end] eq "--strict"} {
  set strict 1
  set arguments [lrange $arguments 0 end-1]
}
if {[llength $arguments] != 2} {
  fail "usage: tclsh flow/irisum_figures.tcl RUN_DIR DESIGN \[--strict\]"
}
lassign $arguments run design

# Require the routed block and checks made after it
set results $run/results/sky130hd/$design/base
foreach file [list $results/6_final.odb $results/6_final.gds] {
  if {![file isfile $file] || [file size $file] == 0} {
    fail "$file is missing or empty"
  }
}
set routed [file mtime $results/6_final.odb]
foreach corner {slow fast} {
  set checks($corner) [read_checks $run $corner]
  if {[file mtime $run/checks_$corner.txt] < $routed} {
    fail "$run/checks_$corner.txt is older than the final database"
  }
}

# Count the layout once, as both corners read the same database
foreach key {route_drc antenna_nets} {
  if {[dict get $checks(slow) $key] != [dict get $checks(fast) $key]} {
    fail "$key differs between the corners"
  }
}
set violations [expr {[dict get $checks(slow) route_drc] + [dict get $checks(slow) antenna_nets]}]

# Take the worse corner for each slack
foreach kind {setup hold} {
  foreach corner {slow fast} {
    set slack($kind,$corner) [dict get $checks($corner) ${kind}_slack_ns]
  }
  set slack($kind) [expr {min($slack($kind,slow), $slack($kind,fast))}]
}

set die [format "%g x %g um" [dict get $checks(slow) die_width_um] [dict get $checks(slow) die_height_um]]
puts "figures: $design has [dict get $checks(slow) cells] cells on a $die die"
puts "violations = $violations"
puts "setup_slack_ns = $slack(setup)"
puts "hold_slack_ns = $slack(hold)"
foreach kind {setup hold} {
  foreach corner {slow fast} {
    puts "${kind}_slack_${corner}_ns = $slack($kind,$corner)"
  }
}

# Fail a block that no specification row judges
if {$strict} {
  if {$violations > 0} {
    fail "$design has $violations routing or antenna violations"
  }
  foreach kind {setup hold} {
    if {$slack($kind) < 0} {
      fail "$design misses $kind timing by [expr {-$slack($kind)}] ns"
    }
  }
}
