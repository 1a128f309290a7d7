# Irisum first integrator layout

drc off

# Snap a length to the 5 nm grid
proc on_grid {v} { return [format "%.3f" [expr {round($v * 200.0) / 200.0}]] }

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Paint a rectangle about its centre
proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Draw vias with their metal pads
proc via12 {x y} { pad m1 $x $y 0.34 0.34; pad m2 $x $y 0.34 0.34; pad via1 $x $y 0.26 0.26 }
proc via23 {x y} { pad m2 $x $y 0.4 0.4; pad m3 $x $y 0.4 0.4; pad via2 $x $y 0.28 0.28 }
proc via34 {x y} { pad m3 $x $y 0.5 0.5; pad m4 $x $y 0.4 0.4; pad via3 $x $y 0.32 0.32 }
proc via24 {x y} { via23 $x $y; via34 $x $y }

# Draw wires along x and along y
proc horizontal {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vertical {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# Place a cell with its origin at a point, mirrored in y if asked
proc place {cell x y {mirror 0}} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$mirror} {
        getcell $cell v child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2 side} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name $side $layer
    port make
}

# Generate the devices
puts "irisum_int1: generating devices"
# The MIM top plate takes its via3 over a fifth of its width only.  Magic's sky130
# extraction counts metal4 over metal3 through the MIM, 11.4 fF a unit at full
# coverage and 3.6 fF here, on top of the device.
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 ccov 20]
set switch_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagl 100]
set switch_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 2 l 0.35 nf 1 m 1 guard 1 topc 1 botc 0 viagr 100]
set inverter_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 m 1 guard 1 topc 1 botc 0 viagl 100]
set inverter_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w 0.84 l 0.5 nf 1 m 1 guard 1 topc 1 botc 0 viagr 100]

# Read the OTA's ports in its own coordinates.  Switch to microns only after the
# generators, which draw their devices 200 times too small in microns.
units microns
load irisum_ota1
select top cell
set ota_bbox [box values]
set ota_ports {VDDA VSS INP INN OUTP OUTN VCM IB EN RST P1 P1B P2 P2B}
foreach name $ota_ports {
    if {[catch {findlabel $name}]} { error "irisum_ota1 has no port $name" }
    set ota_label($name) [box values]
}

# Start the top cell
cellname create irisum_int1
load irisum_int1
units microns

# Set the unit's geometry about its origin and the array's spacing.  Bottom
# plates stay 1.2 um from any other metal3 (capm.2b).
puts "irisum_int1: drawing the capacitor array"
set plate_x1 -6.445
set plate_x2 6.445
set plate_y1 -5.715
set plate_y2 5.715
set strip_x 6.185
set top_up_x -1.4
set top_down_x -0.1
set top_edge 5.32
set pitch_x 14.1
set gap_plain 1.3
set track_width 0.4
set track_pitch 1.2
set g_spacing 4.0

# Assign the inner 8 x 7 block, rows from the bottom, in point-symmetric pairs
set rows {
    {Cip Cin Cip Cin Cip Cin Cip Cin}
    {Cip Cin Cip Cin Cip Cin Cip Cin}
    {Csp Csn Chp Chn Chn Chp Csn Csp}
    {D   D   Chp Chn Chn Chp D   D  }
    {Csp Csn Chp Chn Chn Chp Csn Csp}
    {Cin Cip Cin Cip Cin Cip Cin Cip}
    {Cin Cip Cin Cip Cin Cip Cin Cip}
}
array set bottom_net {Csp a_p Chp s_p Cip OUTP Csn a_n Chn s_n Cin OUTN}
array set top_net {Csp s_p Chp gp Cip l_p Csn s_n Chn gn Cin l_n}

# List each channel's tracks from the bottom
array set channel_tracks {
    01 {OUTP OUTN l_p l_n}
    12 {a_p a_n}
    23 {s_p gp s_n}
    34 {s_p gn s_n}
    45 {a_p a_n}
    56 {OUTP OUTN l_p l_n}
}

# Space the tracks, wider around G
foreach key [array names channel_tracks] {
    set y 1.3
    set previous ""
    foreach net $channel_tracks($key) {
        if {$previous ne "" } {
            if {[string match g* $net] || [string match g* $previous]} {
                set y [expr {$y + $track_width + $g_spacing}]
            } else {
                set y [expr {$y + $track_pitch}]
            }
        }
        set track_offset($key,$net) [expr {$y + $track_width / 2.0}]
        set previous $net
    }
    set channel_height($key) [expr {$y + $track_width + 1.3}]
}

# Set row and column centres, the ring at -1 and 7 (8 for columns)
set unit_h [expr {$plate_y2 - $plate_y1}]
set y [expr {-$plate_y1}]
for {set r -1} {$r <= 7} {incr r} {
    set row_y($r) $y
    set key "$r[expr {$r + 1}]"
    if {[info exists channel_height($key)]} {
        set channel_y($key) [expr {$y + $plate_y2}]
        set gap $channel_height($key)
    } else {
        set gap $gap_plain
    }
    set y [expr {$y + $unit_h + $gap}]
}
set array_top [expr {$row_y(7) + $plate_y2}]
set array_left 0.0
set array_right [expr {10 * $pitch_x - ($pitch_x - ($plate_x2 - $plate_x1))}]
for {set c -1} {$c <= 8} {incr c} {
    set col_x($c) [expr {($c + 1) * $pitch_x - $plate_x1}]
}

# Place every unit
for {set r -1} {$r <= 7} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        place $cap_cell $col_x($c) $row_y($r)
        if {$r < 0 || $r > 6 || $c < 0 || $c > 7} {
            set kind($r,$c) D
        } else {
            set kind($r,$c) [lindex [lindex $rows $r] $c]
        }
    }
}

# Tie each run of dummies to VSS with one metal4 sheet over both plates
proc dummy_sheet {c1 c2 r1 r2} {
    global col_x row_y plate_x1 plate_x2 plate_y1 plate_y2
    rect m4 [expr {$col_x($c1) + $plate_x1}] [expr {$row_y($r1) + $plate_y1}] \
        [expr {$col_x($c2) + $plate_x2}] [expr {$row_y($r2) + $plate_y2}]
}
dummy_sheet -1 8 -1 -1
dummy_sheet -1 8 7 7
dummy_sheet -1 -1 -1 7
dummy_sheet 8 8 -1 7
dummy_sheet -1 1 3 3
dummy_sheet 6 8 3 3

# Choose the channels of a unit's bottom and top plates and the stub directions
proc unit_channels {r c kind} {
    switch $r {
        0 { return {01 up 01 up} }
        1 { return {01 down 01 down} }
        2 { if {[string match Cs* $kind]} { return {12 down 23 up} } else { return {23 up 23 up} } }
        3 { if {$c < 4} { return {23 down 23 down} } else { return {34 up 34 up} } }
        4 { if {[string match Cs* $kind]} { return {45 up 34 down} } else { return {34 down 34 down} } }
        5 { return {56 up 56 up} }
        6 { return {56 down 56 down} }
    }
}

# Join the Ch top plates up each column on metal4 and tap each column onto G
set bridge_x -0.73
foreach c {2 3 4 5} {
    set x [expr {$col_x($c) + $bridge_x}]
    set net $top_net($kind(2,$c))
    vertical m4 $x [expr {$row_y(2) + 5.0}] [expr {$row_y(4) - 5.0}] 0.3
    set key [expr {$net eq "gp" ? "23" : "34"}]
    set y [expr {$channel_y($key) + $track_offset($key,$net)}]
    via34 $x $y
    lappend track_points($key,$net) $x
}

# Run stubs from both plates to their tracks
for {set r 0} {$r <= 6} {incr r} {
    for {set c 0} {$c <= 7} {incr c} {
        set k $kind($r,$c)
        if {$k eq "D"} continue
        lassign [unit_channels $r $c $k] bottom_key bottom_dir top_key top_dir
        set x0 $col_x($c)
        set sign [expr {$bottom_dir eq "up" ? 1 : -1}]
        set bottom $bottom_net($k)
        set yb [expr {$channel_y($bottom_key) + $track_offset($bottom_key,$bottom)}]
        set strip [expr {$x0 + $strip_x}]
        vertical m4 $strip [expr {$row_y($r) + $sign * 5.4}] $yb 0.48
        via34 $strip $yb
        lappend track_points($bottom_key,$bottom) $strip
        if {[string match Ch* $k]} continue
        set sign [expr {$top_dir eq "up" ? 1 : -1}]
        set top_x [expr {$x0 + ($top_dir eq "up" ? $top_up_x : $top_down_x)}]
        set top $top_net($k)
        set yt [expr {$channel_y($top_key) + $track_offset($top_key,$top)}]
        vertical m4 $top_x [expr {$row_y($r) + $sign * ($top_edge - 0.3)}] $yt 0.4
        via34 $top_x $yt
        lappend track_points($top_key,$top) $top_x
    }
}

# Set the switch geometry about each cell's nfet centre
puts "irisum_int1: drawing the switch column"
set pfet_offset 3.2
set switch_pitch 5.6
set rail_vss_x1 -1.5
set rail_vss_x2 -0.675
set rail_vdd_x1 [expr {$pfet_offset + 0.775}]
set rail_vdd_x2 [expr {$pfet_offset + 1.5}]
set bar_a_y -3.5
set bar_b_y -2.3
set gate_n_y 0.75
set gate_p_y 1.24

# Place the trunks beside the array, wider around G and S, then the column
set trunk_nets {gn gp s_n s_p a_n a_p l_p l_n dac_p dac_n VCM VREFP VREFN VINP VINN}
set x [expr {$array_right + 4.0}]
set previous ""
foreach net $trunk_nets {
    if {$previous ne ""} {
        if {[string match g* $net] || [string match g* $previous]} {
            set x [expr {$x + 4.4}]
        } elseif {[string match s_* $net] || [string match s_* $previous]} {
            set x [expr {$x + 2.4}]
        } else {
            set x [expr {$x + 0.9}]
        }
    }
    set trunk_x($net) $x
    set previous $net
}
set switch_x [expr {$x + 2.5 - $rail_vss_x1}]

# Place the phase bus on the column's far side
set bus_nets {D DB P1E P1EB P2E P2EB rstb P1 P1B P2 P2B RST}
set x [expr {$switch_x + $rail_vdd_x2 + 1.0}]
foreach net $bus_nets {
    set bus_x($net) $x
    set x [expr {$x + 0.9}]
}
set cell_right [expr {$x + 0.5}]

# List the switches from the top: side N, reset inverter, side P. Side N is
# on top because gn leaves the array above gp. Each side's two G switches sit
# together, so that one branch serves both. Side N is drawn as the mirror
# image of side P about the inverter, because any difference in how S, G and
# L sit next to the phase lines leaves a systematic offset.
set switches {
    {VREFP dac_n DB D}
    {VREFN dac_n D DB}
    {dac_n a_n P2 P2B}
    {VINN a_n P1 P1B}
    {s_n VCM P1E P1EB}
    {s_n VCM RST rstb}
    {l_n s_n P2E P2EB}
    {l_n VCM RST rstb}
    {l_n gn P1E P1EB}
    {gn VCM RST rstb}
    inv
    {gp VCM RST rstb}
    {l_p gp P1E P1EB}
    {l_p VCM RST rstb}
    {l_p s_p P2E P2EB}
    {s_p VCM RST rstb}
    {s_p VCM P1E P1EB}
    {VINP a_p P1 P1B}
    {dac_p a_p P2 P2B}
    {VREFN dac_p DB D}
    {VREFP dac_p D DB}
}

# Keep the switches' trunk vias off the heights where the array's tracks leave
set busy {}
foreach key [array names channel_tracks] {
    foreach net $channel_tracks($key) {
        lappend busy [expr {$channel_y($key) + $track_offset($key,$net)}]
    }
}
proc is_busy {args} {
    global busy
    foreach y $args {
        foreach track $busy {
            if {abs($y - $track) < 0.9} { return 1 }
        }
    }
    return 0
}

# Stack the cells outwards from the inverter, with the same gap on both sides
set inverter_index [lsearch $switches inv]
set side_count [expr {[llength $switches] - 1 - $inverter_index}]
if {$inverter_index != $side_count} { error "the two sides hold different switch counts" }
set inverter_y [expr {4.5 + $side_count * $switch_pitch}]
while 1 {
    set y_p $inverter_y
    set y_n $inverter_y
    set gaps {}
    for {set d 1} {$d <= $side_count} {incr d} {
        set gap $switch_pitch
        while {[is_busy [expr {$y_p - $gap + $bar_a_y}] [expr {$y_p - $gap + $bar_b_y}] \
                [expr {$y_n + $gap - $bar_a_y}] [expr {$y_n + $gap - $bar_b_y}]]} {
            set gap [expr {$gap + 0.2}]
        }
        set y_p [expr {$y_p - $gap}]
        set y_n [expr {$y_n + $gap}]
        lappend gaps $gap
    }
    if {$y_p >= 4.5 - 1e-6} break
    set inverter_y [expr {$inverter_y + 0.2}]
}
puts "irisum_int1: switch gaps outwards from the inverter [lmap gap $gaps {format %.1f $gap}]"
set switch_ys [list $inverter_y]
set switch_flip [list 1]
set y_p $inverter_y
set y_n $inverter_y
foreach gap $gaps {
    set y_p [expr {$y_p - $gap}]
    set y_n [expr {$y_n + $gap}]
    set switch_ys [linsert $switch_ys 0 $y_n]
    lappend switch_ys $y_p
    set switch_flip [linsert $switch_flip 0 -1]
    lappend switch_flip 1
}
set column_top [expr {[lindex $switch_ys 0] - $bar_a_y + 0.1}]
set column_bottom [expr {[lindex $switch_ys end] + $bar_a_y + 0.1}]

# Draw the cells from the inverter outwards, so that on each side the G switch
# next to the inverter takes the trunk and the other one joins its branch
set draw_order [list $inverter_index]
for {set d 1} {$d <= $side_count} {incr d} {
    lappend draw_order [expr {$inverter_index - $d}] [expr {$inverter_index + $d}]
}

# Draw the rails and the n-well strip
rect m1 [expr {$switch_x + $rail_vss_x1}] $column_bottom [expr {$switch_x + $rail_vss_x2}] $column_top
rect m1 [expr {$switch_x + $rail_vdd_x1}] $column_bottom [expr {$switch_x + $rail_vdd_x2}] $column_top
rect nwell [expr {$switch_x + $pfet_offset - 1.155}] $column_bottom [expr {$switch_x + $pfet_offset + 1.6}] $column_top

# Connect a terminal to its trunk on metal2. The second G switch of a side
# joins the first one's branch with a metal3 riser beside the column instead.
proc to_trunk {net x y} {
    global trunk_x switch_x g_branch
    if {[info exists g_branch($net)]} {
        set xj [expr {$switch_x - 2.2}]
        horizontal m2 $xj $x $y 0.3
        via23 $xj $y
        via23 $xj $g_branch($net)
        vertical m3 $xj $y $g_branch($net) 0.3
        return
    }
    horizontal m2 $trunk_x($net) $x $y 0.3
    via24 $trunk_x($net) $y
    lappend ::trunk_points($net) $y
    if {$net eq "gp" || $net eq "gn"} { set g_branch($net) $y }
}

# Connect a gate to its bus line on metal2
proc to_bus {net x y} {
    global bus_x
    horizontal m2 $x $bus_x($net) $y 0.26
    via23 $bus_x($net) $y
    lappend ::bus_points($net) $y
}

# Draw each switch cell, y offsets mirrored on side N
foreach index $draw_order {
    set cell [lindex $switches $index]
    set y0 [lindex $switch_ys $index]
    set f [lindex $switch_flip $index]
    set x0 $switch_x
    set xp [expr {$x0 + $pfet_offset}]
    if {$cell eq "inv"} {
        place $inverter_n_cell $x0 $y0
        place $inverter_p_cell $xp $y0

        # Tie the sources to the rails
        rect m1 [expr {$x0 - 0.9}] [expr {$y0 - 0.3}] [expr {$x0 - 0.28}] [expr {$y0 + 0.0}]
        rect m1 [expr {$xp + 0.28}] [expr {$y0 - 0.5}] [expr {$x0 + $rail_vdd_x1 + 0.1}] [expr {$y0 + 0.1}]

        # Join the drains below the cell
        rect m1 [expr {$x0 + 0.28}] [expr {$y0 + $bar_b_y - 0.16}] [expr {$x0 + 0.51}] [expr {$y0 - 0.3}]
        rect m1 [expr {$xp - 0.51}] [expr {$y0 + $bar_b_y - 0.16}] [expr {$xp - 0.28}] [expr {$y0 - 0.5}]
        rect m1 [expr {$x0 + 0.28}] [expr {$y0 + $bar_b_y - 0.16}] [expr {$xp - 0.28}] [expr {$y0 + $bar_b_y + 0.16}]
        via12 [expr {$x0 + 1.6}] [expr {$y0 + $bar_b_y}]
        to_bus rstb [expr {$x0 + 1.6}] [expr {$y0 + $bar_b_y}]

        # Join the gates on metal2
        rect m1 [expr {$x0 - 0.23}] [expr {$y0 + 0.215}] [expr {$x0 + 0.23}] [expr {$y0 + 0.6}]
        via12 $x0 [expr {$y0 + 0.43}]
        rect m1 [expr {$xp - 0.23}] [expr {$y0 + 0.445}] [expr {$xp + 0.23}] [expr {$y0 + 0.83}]
        via12 $xp [expr {$y0 + 0.66}]
        rect m2 [expr {$x0 - 0.17}] [expr {$y0 + 0.3}] $xp [expr {$y0 + 0.79}]
        to_bus RST $xp [expr {$y0 + 0.66}]
        continue
    }
    lassign $cell net_a net_b on onb
    place $switch_n_cell $x0 $y0 [expr {$f < 0}]
    place $switch_p_cell $xp $y0 [expr {$f < 0}]

    # Join terminal B, nfet right and pfet left
    rect m1 [expr {$x0 + 0.105}] [expr {$y0 + $f * $bar_b_y}] [expr {$x0 + 0.335}] [expr {$y0 - $f * 0.6}]
    rect m1 [expr {$xp - 0.435}] [expr {$y0 + $f * $bar_b_y}] [expr {$xp - 0.205}] [expr {$y0 - $f * 1.1}]
    rect m1 [expr {$x0 + 0.105}] [expr {$y0 + $f * $bar_b_y - 0.16}] [expr {$xp - 0.205}] [expr {$y0 + $f * $bar_b_y + 0.16}]

    # Join terminal A, nfet left and pfet right
    rect m1 [expr {$x0 - 0.335}] [expr {$y0 + $f * $bar_a_y}] [expr {$x0 - 0.105}] [expr {$y0 - $f * 0.6}]
    rect m1 [expr {$xp + 0.205}] [expr {$y0 + $f * $bar_a_y}] [expr {$xp + 0.435}] [expr {$y0 - $f * 1.1}]
    rect m1 [expr {$x0 - 0.335}] [expr {$y0 + $f * $bar_a_y - 0.16}] [expr {$xp + 0.435}] [expr {$y0 + $f * $bar_a_y + 0.16}]

    via12 [expr {$x0 + 1.6}] [expr {$y0 + $f * $bar_b_y}]
    via12 [expr {$x0 + 1.6}] [expr {$y0 + $f * $bar_a_y}]
    to_trunk $net_b [expr {$x0 + 1.6}] [expr {$y0 + $f * $bar_b_y}]
    to_trunk $net_a [expr {$x0 + 1.6}] [expr {$y0 + $f * $bar_a_y}]

    # Take the gates out to the bus
    rect m1 [expr {$x0 - 0.16}] [expr {$y0 + $f * 0.505}] [expr {$x0 + 0.16}] [expr {$y0 + $f * 0.98}]
    via12 $x0 [expr {$y0 + $f * $gate_n_y}]
    to_bus $on $x0 [expr {$y0 + $f * $gate_n_y}]
    rect m1 [expr {$xp - 0.16}] [expr {$y0 + $f * 1.025}] [expr {$xp + 0.16}] [expr {$y0 + $f * 1.4}]
    via12 $xp [expr {$y0 + $f * $gate_p_y}]
    to_bus $onb $xp [expr {$y0 + $f * $gate_p_y}]
}

# Draw the channel tracks out to the trunks, the outputs to the left
puts "irisum_int1: drawing tracks and trunks"
set trunk_x(OUTP) [expr {$array_left - 3.0}]
set trunk_x(OUTN) [expr {$array_left - 2.1}]

foreach key [array names channel_tracks] {
    foreach net $channel_tracks($key) {
        set y [expr {$channel_y($key) + $track_offset($key,$net)}]
        set xs [lsort -real $track_points($key,$net)]
        if {[string match OUT* $net]} {
            set x1 $trunk_x($net)
            set x2 [expr {[lindex $xs end] + 0.25}]
        } else {
            set x1 [expr {[lindex $xs 0] - 0.25}]
            set x2 $trunk_x($net)
        }
        if {[string match g* $net]} { set w 0.3 } else { set w $track_width }
        horizontal m3 $x1 $x2 $y $w
        via34 $trunk_x($net) $y
        lappend trunk_points($net) $y
    }
}

# Stack the band above the OTA. The outputs, IB and EN come from the left, VCM
# and the phases from the right, and G drops between the two groups, so no
# band track crosses G. The G runs share heights with the left group, whose
# tracks end well before them.
puts "irisum_int1: placing irisum_ota1"
set band_left {OUTP OUTN IB EN}
set band_right {VCM}
foreach net $bus_nets {
    if {[lsearch {P1 P1B P2 P2B RST} $net] >= 0} { lappend band_right $net }
}
set y -1.8
foreach net $band_left {
    set band_y($net) $y
    set y [expr {$y - 0.9}]
}
# Keep the phase tracks well below the G runs. The gp run passes over the
# phase drops on its way to its trunk and gn's does not, so at the usual
# spacing gp alone picks up about 20 aF from P1.
set band_y(gn) -1.8
set band_y(gp) [expr {$band_y(gn) - 1.0}]
set y [expr {$band_y(gp) - 3.5}]
foreach net $band_right {
    set band_y($net) $y
    set y [expr {$y - 0.9}]
}
set band_y(VSS) [expr {$y - 1.0}]
set band_y(VDDA) [expr {$y - 4.0}]

# Place the OTA right-aligned under the switch column, below the band
lassign $ota_bbox ota_x1 ota_y1 ota_x2 ota_y2
set ota_top [expr {$band_y(VDDA) - 2.5}]
set ota_dx [expr {$cell_right - $ota_x2}]
set ota_dy [expr {$ota_top - $ota_y2}]
place irisum_ota1 $ota_dx $ota_dy
foreach name $ota_ports {
    lassign $ota_label($name) x1 y1 x2 y2
    set port_x1($name) [expr {$x1 + $ota_dx}]
    set port_x2($name) [expr {$x2 + $ota_dx}]
    set port_y($name) [expr {$y1 + $ota_dy}]
}
array set ota_net {INP gn INN gp OUTP OUTP OUTN OUTN VCM VCM IB IB EN EN RST RST
    P1 P1 P1B P1B P2 P2 P2B P2B VDDA VDDA VSS VSS}

set cell_left [expr {$trunk_x(OUTP) - 2.0}]

# Drop from the band to each OTA port on metal2, and bring G down on metal4
foreach name $ota_ports {
    set net $ota_net($name)
    set xc [expr {($port_x1($name) + $port_x2($name)) / 2.0}]
    set width [expr {$port_x2($name) - $port_x1($name)}]
    set port_xc($net) $xc
    puts "OTA port $name ($net) at [on_grid $xc] [on_grid $port_y($name)]"
    if {$net eq "VSS" || $net eq "VDDA"} {
        rect m2 $port_x1($name) $port_y($name) $port_x2($name) [expr {$band_y($net) + 0.6}]
        for {set x [expr {$port_x1($name) + 0.3}]} {$x < $port_x2($name) - 0.25} {set x [expr {$x + 0.5}]} {
            pad via2 $x $band_y($net) 0.28 0.28
        }
        continue
    }
    if {$width < 0.3} { set width 0.3 }
    if {$net eq "gp" || $net eq "gn"} {
        set y_stack [expr {$ota_top + 0.3}]
        rect m2 [expr {$xc - $width / 2.0}] $port_y($name) [expr {$xc + $width / 2.0}] $y_stack
        via24 $xc $y_stack
        vertical m4 $xc $y_stack [expr {$band_y($net) + 0.15}] 0.3
        continue
    }
    rect m2 [expr {$xc - $width / 2.0}] $port_y($name) [expr {$xc + $width / 2.0}] [expr {$band_y($net) + 0.2}]
    via23 $xc $band_y($net)
}

# Stop if a port drop would land on the switch rails' supply vias
foreach name $ota_ports {
    foreach x1 [list [expr {$switch_x + $rail_vss_x1}] [expr {$switch_x + $rail_vdd_x1}]] \
        x2 [list [expr {$switch_x + $rail_vss_x2}] [expr {$switch_x + $rail_vdd_x2}]] {
        if {$port_x2($name) > $x1 - 0.5 && $port_x1($name) < $x2 + 0.5} {
            error "OTA port $name lies under a switch rail"
        }
    }
}

# Stop if a band track would reach a G drop, or if gn and gp would cross
set g_left [expr {min($port_xc(gp), $port_xc(gn)) - 2.0}]
set g_right [expr {max($port_xc(gp), $port_xc(gn)) + 2.0}]
foreach net $band_left {
    if {$port_xc($net) > $g_left} { error "the $net track reaches G" }
}
foreach net $band_right {
    if {$port_xc($net) < $g_right} { error "the $net track reaches G" }
}
if {$port_xc(gn) > $port_xc(gp) || $trunk_x(gn) > $trunk_x(gp)} { error "gp and gn would cross" }

# Run G on metal4 from its trunk to its drop, gn above gp so that they never cross
foreach net {gp gn} {
    horizontal m4 [expr {$port_xc($net) - 0.15}] $trunk_x($net) $band_y($net) 0.3
    lappend trunk_points($net) $band_y($net)
}

# Run VCM from its trunk and the phases from the bus
horizontal m3 [expr {$port_xc(VCM) - 0.2}] $trunk_x(VCM) $band_y(VCM) 0.4
via34 $trunk_x(VCM) $band_y(VCM)
lappend trunk_points(VCM) $band_y(VCM)
foreach net [lrange $band_right 1 end] {
    horizontal m3 [expr {$port_xc($net) - 0.2}] [expr {$bus_x($net) + 0.2}] $band_y($net) 0.4
    lappend bus_points($net) $band_y($net)
}

# Run the outputs from their trunks, IB and EN from the left edge
foreach net {OUTP OUTN} {
    horizontal m3 $trunk_x($net) [expr {$port_xc($net) + 0.2}] $band_y($net) 0.4
    via34 $trunk_x($net) $band_y($net)
    lappend trunk_points($net) $band_y($net)
}
foreach net {IB EN} {
    horizontal m3 $cell_left [expr {$port_xc($net) + 0.2}] $band_y($net) 0.4
}

# Draw the supply tracks across the cell
set rail_right [expr {$switch_x + $rail_vdd_x2}]
horizontal m3 $cell_left $rail_right $band_y(VSS) 2.0
horizontal m3 $cell_left $rail_right $band_y(VDDA) 2.0

# Take the switch rails down to the supply tracks
foreach net {VSS VDDA} x1 [list [expr {$switch_x + $rail_vss_x1}] [expr {$switch_x + $rail_vdd_x1}]] \
    x2 [list [expr {$switch_x + $rail_vss_x2}] [expr {$switch_x + $rail_vdd_x2}]] {
    rect m1 $x1 [expr {$band_y($net) - 0.5}] $x2 $column_bottom
    rect m2 $x1 [expr {$band_y($net) - 0.5}] $x2 [expr {$band_y($net) + 0.5}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        pad via1 $x $band_y($net) 0.26 0.26
        pad via2 $x $band_y($net) 0.28 0.28
    }
}

# Take the dummy ring down to VSS on metal4
foreach c {-1 0} {
    set x [expr {$col_x($c) - 3.0}]
    vertical m4 $x [expr {$band_y(VSS) - 0.6}] 2.0 1.2
    foreach dx {-0.3 0.3} { pad via3 [expr {$x + $dx}] $band_y(VSS) 0.32 0.32 }
}

# Draw the trunks and bus lines, those with ports up to the top edge
set cell_top [expr {max($array_top, $column_top) + 3.0}]

foreach net [concat $trunk_nets OUTP OUTN] {
    set ys [lsort -real $trunk_points($net)]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {[lindex $ys end] + 0.2}]
    if {[lsearch {VCM VREFP VREFN VINP VINN OUTP OUTN} $net] >= 0} { set y2 $cell_top }
    if {$net eq "gp" || $net eq "gn"} { set w 0.3 } else { set w 0.4 }
    vertical m4 $trunk_x($net) $y1 $y2 $w
}

foreach net $bus_nets {
    set ys [lsort -real $bus_points($net)]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {[lindex $ys end] + 0.2}]
    if {$net ne "rstb"} { set y2 $cell_top }
    vertical m3 $bus_x($net) $y1 $y2 0.4
}

# Label the ports on the cell's edges
foreach net {VCM VREFP VREFN VINP VINN OUTP OUTN} {
    port_label $net m4 [expr {$trunk_x($net) - 0.2}] [expr {$cell_top - 0.4}] \
        [expr {$trunk_x($net) + 0.2}] $cell_top n
}
foreach net $bus_nets {
    if {$net eq "rstb"} continue
    port_label $net m3 [expr {$bus_x($net) - 0.2}] [expr {$cell_top - 0.4}] \
        [expr {$bus_x($net) + 0.2}] $cell_top n
}
port_label IB m3 $cell_left [expr {$band_y(IB) - 0.2}] \
    [expr {$cell_left + 0.4}] [expr {$band_y(IB) + 0.2}] w
port_label EN m3 $cell_left [expr {$band_y(EN) - 0.2}] \
    [expr {$cell_left + 0.4}] [expr {$band_y(EN) + 0.2}] w
foreach net {VSS VDDA} {
    port_label $net m3 $cell_left [expr {$band_y($net) - 1.0}] \
        [expr {$cell_left + 1.0}] [expr {$band_y($net) + 1.0}] w
}

# Write the cell
puts "irisum_int1: writing irisum_int1.mag and irisum_int1.gds"
select top cell
puts "irisum_int1 bounding box [box values]"
writeall force $cap_cell $switch_n_cell $switch_p_cell $inverter_n_cell $inverter_p_cell irisum_int1
gds write irisum_int1
quit -noprompt
