# Irisum OTA1 layout

set build irisum_ota1_build
set top irisum_ota1

# Geometry helpers, in um on the 5 nm grid
proc q {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Bounding box of some layers inside a generated cell
proc layer_box {cell layers} {
    load $cell
    select top cell
    box values {*}[select bbox]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    set out {}
    foreach v $found {lappend out [expr {$v * 0.005}]}
    return $out
}

# Device cells, one per parameter set
array set devcell {}
array set devgeom {}

proc mos_cell {type w l nf gate} {
    global devcell devgeom
    set key "$type/$w/$l/$nf/$gate"
    if {[info exists devcell($key)]} {return $key}
    set topc [expr {$gate eq "top" ? 1 : 0}]
    set botc [expr {$gate eq "bottom" ? 1 : 0}]
    set name [magic::gencell_makecell sky130::$type w $w l $l nf $nf \
        guard 0 topc $topc botc $botc viagate 0]
    set devcell($key) $name
    set diff [layer_box $name {ndiff,pdiff}]
    set pc [layer_box $name polycont]
    set devgeom($key) [list $diff [lindex $pc 1] [lindex $pc 3] $l $nf]
    return $key
}

proc mos_width {key} {
    global devgeom
    lassign [lindex $devgeom($key) 0] dx1 dy1 dx2 dy2
    return [expr {$dx2 - $dx1}]
}

proc other_cell {type args} {
    global devcell
    set key "$type/$args"
    if {[info exists devcell($key)]} {return $key}
    set name [magic::gencell_makecell sky130::$type {*}$args]
    set devcell($key) $name
    return $key
}

# Place a transistor by the lower left corner of its diffusion
proc place_mos {key x0 y0} {
    global devcell devgeom build
    lassign $devgeom($key) diff pcy1 pcy2 l nf
    lassign $diff dx1 dy1 dx2 dy2
    set cx [expr {$x0 - $dx1}]
    set cy [expr {$y0 - $dy1}]
    load $build
    box values 0 0 0 0
    getcell $devcell($key) child 0 0 parent [q $cx]um [q $cy]um
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + 0.145 + $k * $pitch}]
    }
    return [dict create strips $strips pitch $pitch \
        bottom $y0 top [expr {$y0 + $dy2 - $dy1}] \
        right [expr {$x0 + $dx2 - $dx1}] \
        pcy1 [expr {$cy + $pcy1}] pcy2 [expr {$cy + $pcy2}]]
}

proc place_cell {key x y {orient 0}} {
    global devcell build
    load $build
    box values 0 0 0 0
    getcell $devcell($key) $orient child 0 0 parent [q $x]um [q $y]um
}

# Every terminal rises in metal1 to a metal2 track in the channel above its
# row. Risers wait for their channel, which is laid out once the row is done.
set pending {}
array set points {}
array set track {}

proc rise {x y net} {
    global pending
    lappend pending [list $x $y $net]
}

proc strips {dev nets} {
    foreach x [dict get $dev strips] net $nets {
        if {$net ne ""} {rise $x [expr {[dict get $dev top] - 0.1}] $net}
    }
}

# Tie the gate fingers with local interconnect and rise left of the first strip
proc gate {dev net {last {}}} {
    if {$last eq ""} {set last $dev}
    set y1 [dict get $dev pcy1]
    set y2 [dict get $dev pcy2]
    set x2 [expr {[lindex [dict get $last strips] end] - 0.145}]
    set xg [expr {[lindex [dict get $dev strips] 0] - 0.55}]
    rect locali [expr {$xg - 0.165}] $y1 $x2 $y2
    rect mcon [expr {$xg - 0.085}] $y1 [expr {$xg + 0.085}] $y2
    rect metal1 [expr {$xg - 0.115}] [expr {$y1 - 0.06}] \
        [expr {$xg + 0.115}] [expr {$y2 + 0.06}]
    rise $xg [expr {$y1 - 0.06}] $net
}

# Metal1 spines at the left edge join the channels of one net. The supplies,
# outputs, IB and EN leave through stubs on the spines; INP and INN and the
# nets that the integrator brings from its right side leave further right.
set spine_x(VSS) 0.6
set spine_x(VDDA) 2.3
set spine_w(VSS) 1.2
set spine_w(VDDA) 1.2
set x 3.5
foreach net {OUTP OUTN IB EN VCM P1 P1B P2 P2B RST vbn vcp vbp foldn foldp cmfbg} {
    set spine_x($net) $x
    set spine_w($net) 0.36
    set x [expr {$x + 0.6}]
}
set ports {VDDA VSS INP INN OUTP OUTN VCM IB EN RST P1 P1B P2 P2B}
set spine_ports {VDDA VSS OUTP OUTN IB EN}
set xstart [expr {$x + 0.8}]
array set spine_lo {}
array set spine_hi {}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Lay out a channel of tracks above y0, draw the waiting risers into it and
# return its top
proc channel {name y0 nets} {
    global pending points track spine_x spine_lo spine_hi
    set y [expr {$y0 + 0.35}]
    foreach net $nets {
        if {$net eq "-"} {
            set y [expr {$y + 0.55}]
            continue
        }
        set track($name,$net) $y
        set points($name,$net) {}
        set y [expr {$y + 0.55}]
    }
    foreach item $pending {
        lassign $item x ybase net
        if {![info exists track($name,$net)]} {error "no track for $net in $name"}
        set yt $track($name,$net)
        rect metal1 [expr {$x - 0.115}] $ybase [expr {$x + 0.115}] [expr {$yt + 0.13}]
        via1 $x $yt
        lappend points($name,$net) $x
    }
    set pending {}

    # Join neighbouring pads on one track, which sit closer than metal1 spacing
    foreach net $nets {
        if {$net eq "-"} continue
        set xs [lsort -real $points($name,$net)]
        set yt $track($name,$net)
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.6} {
                rect metal1 [expr {$xa - 0.13}] [expr {$yt - 0.18}] [expr {$xb + 0.13}] [expr {$yt + 0.18}]
            }
        }
    }
    set top [expr {$y - 0.55 + 0.35}]
    puts "irisum_ota1: channel $name, [llength $nets] tracks from [q $y0] to [q $top] um"
    return $top
}

proc drop {name net x} {
    global points
    lappend points($name,$net) $x
}

# Draw the tracks once every point on them is known
proc tracks {name} {
    global points track spine_x spine_lo spine_hi
    foreach key [array names track $name,*] {
        set net [lindex [split $key ,] 1]
        set xs $points($key)
        set y $track($key)
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            via1 $spine_x($net) $y
            if {![info exists spine_lo($net)] || $y < $spine_lo($net)} {set spine_lo($net) $y}
            if {![info exists spine_hi($net)] || $y > $spine_hi($net)} {set spine_hi($net) $y}
        }
        if {[llength $xs] < 2} {error "track $net in $name has one end"}
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
    }
}

# Diffusion and contact layers of a substrate (p) or well (n) tap
proc tap_layers {kind} {
    if {$kind eq "p"} {return {psd psc}}
    return {nsd nsc}
}

# Tap strips in local interconnect, tied at the spine by an mcon
proc tap {kind x1 x2 y {net ""}} {
    global spine_x
    lassign [tap_layers $kind] diff cont
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.12}] [expr {$x2 + 0.12}] [expr {$y + 0.29}]
    rect $cont $x1 $y $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.17}]
    if {$net ne ""} {
        set sx $spine_x($net)
        rect locali [expr {$sx - 0.3}] $y $x1 [expr {$y + 0.17}]
        rect mcon [expr {$sx - 0.085}] $y [expr {$sx + 0.085}] [expr {$y + 0.17}]
    }
}

proc vtap {kind x y1 y2} {
    lassign [tap_layers $kind] diff cont
    rect $diff [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $cont [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# Generate the device cells
set k_pair [mos_cell sky130_fd_pr__nfet_01v8 3.75 0.5 2 bottom]
set k_ns [mos_cell sky130_fd_pr__nfet_01v8 2 2 12 top]
set k_nc [mos_cell sky130_fd_pr__nfet_01v8 2 1 2 top]
set k_n21 [mos_cell sky130_fd_pr__nfet_01v8 2 1 1 top]
set k_n22 [mos_cell sky130_fd_pr__nfet_01v8 2 2 1 top]
set k_tail [mos_cell sky130_fd_pr__nfet_01v8 2 2 12 top]
set k_ps [mos_cell sky130_fd_pr__pfet_01v8 4 2 24 top]
set k_pc [mos_cell sky130_fd_pr__pfet_01v8 4 1 2 top]
set k_p41 [mos_cell sky130_fd_pr__pfet_01v8 4 1 1 top]
set k_p42 [mos_cell sky130_fd_pr__pfet_01v8 4 2 1 top]
set k_n_inv [mos_cell sky130_fd_pr__nfet_01v8 0.42 1 1 top]
set k_n_short [mos_cell sky130_fd_pr__nfet_01v8 0.42 0.15 1 top]
set k_n_half [mos_cell sky130_fd_pr__nfet_01v8 0.42 0.5 1 top]
set k_nl_sw [mos_cell sky130_fd_pr__nfet_01v8_lvt 0.42 0.35 1 top]
set k_nl_rst [mos_cell sky130_fd_pr__nfet_01v8_lvt 0.5 0.5 1 top]
set k_nl_ref [mos_cell sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 1 top]
set k_p_inv [mos_cell sky130_fd_pr__pfet_01v8 0.42 1 1 top]
set k_p_half [mos_cell sky130_fd_pr__pfet_01v8 0.42 0.5 1 top]
set k_pl_sw [mos_cell sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 top]
set k_pl_rst [mos_cell sky130_fd_pr__pfet_01v8_lvt 0.5 0.5 1 top]
set k_pl_ref [mos_cell sky130_fd_pr__pfet_01v8_lvt 0.42 0.5 1 top]
set k_rn [other_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 19 nx 20 guard 0]
set k_rp [other_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 17 nx 20 guard 0]
# At l = 0.5 the generator draws a 0.34 um body, which Magic's P+ poly.1a
# width check flags. 0.51 is the shortest length that passes it.
set k_rg [other_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 0.51 nx 1 guard 0]
set k_cb [other_cell sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66]
set k_cc [other_cell sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]
set k_cr [other_cell sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
set res_m1 [layer_box $devcell($k_rn) metal1]
set res_m1p [layer_box $devcell($k_rp) metal1]
set rg_m1 [layer_box $devcell($k_rg) metal1]
foreach k [list $k_cb $k_cc $k_cr] {
    set capm($k) [layer_box $devcell($k) mimcap]
    set cap_m3($k) [layer_box $devcell($k) metal3]
}

cellname create $build
load $build

# Place a run of devices left to right. Each item gives the device, its strip
# nets, its gate net and the gap to the next diffusion.
proc row {x y items} {
    set devs {}
    foreach item $items {
        lassign $item key nets gnet gap
        set dev [place_mos $key $x $y]
        strips $dev $nets
        if {$gnet ne ""} {gate $dev $gnet}
        lappend devs $dev
        set x [expr {[dict get $dev right] + $gap}]
    }
    return [list $x $devs]
}

proc abba {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $out
}

# Place a current source whose fingers feed two nodes in ABBA order, then
# the cascode pair beside it, six units interdigitated the same way
proc folded_pair {x y source cascode rail fingers source_gate cascode_gate node_a node_b} {
    set nets [list $rail]
    foreach side [abba $fingers] {
        lappend nets [expr {$side eq "A" ? $node_a : $node_b}] $rail
    }
    set dev [place_mos $source $x $y]
    strips $dev $nets
    gate $dev $source_gate
    set x [expr {[dict get $dev right] + 1.0}]
    set first {}
    foreach side [abba 6] {
        set dev [place_mos $cascode $x $y]
        if {$side eq "A"} {
            strips $dev [list $node_a OUTN $node_a]
        } else {
            strips $dev [list $node_b OUTP $node_b]
        }
        if {$first eq ""} {set first $dev}
        set x [expr {[dict get $dev right] + 0.4}]
    }
    gate $first $cascode_gate $dev
    return [list $x $dev]
}

# Row 1: bias mirror, sinks and NMOS cascodes
set y_tap1 0.3
set y1 1.5
lassign [row $xstart $y1 [list \
    [list $k_n21 {ncas0 vbn} IB 0.7] \
    [list $k_n22 {VSS ncas0} vbn 0.7] \
    [list $k_n21 {ncas1 vcp} IB 0.7] \
    [list $k_n22 {VSS ncas1} vbn 1.0]]] x devs
lassign [folded_pair $x $y1 $k_ns $k_nc VSS 6 cmfbg IB sinkn sinkp] x dev
set x_row1 $x
tap p $xstart $x_row1 $y_tap1 VSS
set top1 [expr {[dict get $dev pcy2] + 0.3}]
# VCM and the phases pass under the input pair on their way to the right.
# Keep them at the bottom of the channel, with VSS and a spare slot under
# the pair's gate bars.
set c1 [channel C1 $top1 {RST P2B P2 P1B P1 VCM sinkn sinkp ncas0 ncas1 cmfbg vbn vcp OUTN OUTP IB VSS -}]

# Row 2: tail, then the input pair in a guard ring at the right end
set y_tap2 [expr {$c1 + 0.4}]
set y2 [expr {$y_tap2 + 1.3}]
set dev [place_mos $k_tail $xstart $y2]
strips $dev {VSS tail VSS tail VSS tail VSS tail VSS tail VSS tail VSS}
gate $dev vbn
set x_tail [dict get $dev right]

# End the ring where row 3 ends, which brings the pair close under the G
# trunks of the integrator
set x_row3_end [expr {$xstart + [mos_width $k_p42] + 0.7 + [mos_width $k_p41] + 1.0 \
    + [mos_width $k_ps] + 1.0 + 6 * ([mos_width $k_pc] + 0.4)}]
set pair_w [expr {10 * [mos_width $k_pair] + 9 * 0.4}]
set x [expr {$x_row3_end - 0.4 - 0.205 - 0.8 - $pair_w}]
if {$x - 0.8 < $x_tail + 1.3} {error "input pair overlaps the tail"}
set pair_x0 $x
set pair {}
set sides [concat D [abba 8] D]
foreach side $sides {
    set dev [place_mos $k_pair $x $y2]
    switch $side {
        A {strips $dev {tail foldn tail}}
        B {strips $dev {tail foldp tail}}
        D {strips $dev {VSS VSS VSS}}
    }
    lappend pair $dev
    set x [expr {[dict get $dev right] + 0.4}]
}
set ring_x1 [expr {$pair_x0 - 0.715}]
set ring_x2 [expr {$x - 0.4 + 0.8}]
set ring_y2 [expr {[dict get [lindex $pair 1] top] + 0.81}]
vtap p $ring_x1 $y_tap2 $ring_y2
vtap p $ring_x2 $y_tap2 $ring_y2
tap p [expr {$ring_x1 - 0.085}] [expr {$ring_x2 + 0.085}] $ring_y2
set x_row2 [expr {$ring_x2 + 0.205}]
tap p $xstart $x_row2 $y_tap2 VSS

# Join the pair's gates below the diffusion, where no strip rises: INP on a
# metal2 bar over the contact row, INN on a local interconnect bar under it.
# Both leave past the right side of the ring and rise on metal4.
set pc1 [dict get [lindex $pair 0] pcy1]
set pc2 [dict get [lindex $pair 0] pcy2]
set yd [dict get [lindex $pair 0] bottom]
set inn_y1 [expr {$yd - 0.80}]
set inn_y2 [expr {$yd - 0.63}]
set g_x(INP) [expr {$ring_x2 + 0.8}]
set g_y(INP) [expr {$yd - 0.32}]
set g_x(INN) [expr {$ring_x2 + 4.8}]
set g_y(INN) [expr {($inn_y1 + $inn_y2) / 2.0}]
set first_a {}
set first_b {}
foreach dev $pair side $sides {
    set xs [dict get $dev strips]
    set xa [expr {[lindex $xs 0] + 0.145}]
    set xb [expr {[lindex $xs end] - 0.145}]
    set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    rect locali $xa $pc1 $xb $pc2
    switch $side {
        A {
            rect mcon [expr {$xc - 0.085}] $pc1 [expr {$xc + 0.085}] $pc2
            rect metal1 [expr {$xc - 0.2}] [expr {$pc1 - 0.14}] [expr {$xc + 0.2}] [expr {$yd - 0.14}]
            rect via1 [expr {$xc - 0.13}] [expr {$g_y(INP) - 0.13}] [expr {$xc + 0.13}] [expr {$g_y(INP) + 0.13}]
            if {$first_a eq ""} {set first_a $xc}
        }
        B {
            rect locali [expr {$xc - 0.085}] $inn_y1 [expr {$xc + 0.085}] $pc1
            if {$first_b eq ""} {set first_b $xc}
        }
    }
    set x_last $xc
}
# Tie the dummies' gates to the ring
set xs [dict get [lindex $pair 0] strips]
rect locali [expr {$ring_x1 - 0.085}] $pc1 [expr {[lindex $xs 0] + 0.145}] $pc2
set xs [dict get [lindex $pair end] strips]
rect locali [expr {[lindex $xs end] - 0.145}] $pc1 [expr {$ring_x2 + 0.085}] $pc2

rect metal2 [expr {$first_a - 0.2}] [expr {$g_y(INP) - 0.2}] [expr {$g_x(INP) + 0.2}] [expr {$g_y(INP) + 0.2}]
via2 $g_x(INP) $g_y(INP)
rect locali [expr {$first_b - 0.085}] $inn_y1 [expr {$x_last + 0.1}] $inn_y2
rect mcon [expr {$x_last - 0.085}] $inn_y1 [expr {$x_last + 0.085}] $inn_y2
rect metal1 [expr {$x_last - 0.145}] [expr {$inn_y1 - 0.06}] [expr {$g_x(INN) + 0.13}] [expr {$inn_y2 + 0.06}]
via1 $g_x(INN) $g_y(INN)
via2 $g_x(INN) $g_y(INN)
set c2 [channel C2 [expr {$ring_y2 + 0.3}] {vbn tail foldn foldp VSS}]

# Row 3: PMOS sources, cascodes and the PMOS bias branch in one well
set y_tap3 [expr {$c2 + 0.9}]
set y3 [expr {$y_tap3 + 1.0}]
lassign [row $xstart $y3 [list \
    [list $k_p42 {VDDA pcas0} vbp 0.7] \
    [list $k_p41 {pcas0 vbp} vcp 1.0]]] x devs
lassign [folded_pair $x $y3 $k_ps $k_pc VDDA 12 vbp vcp foldn foldp] x dev
set x_row3 $x
tap n $xstart $x_row3 $y_tap3 VDDA
set top3 [expr {[dict get $dev pcy2] + 0.3}]
rect nwell [expr {$xstart - 0.5}] [expr {$y_tap3 - 0.5}] [expr {$x_row3 + 0.5}] [expr {$top3 + 0.2}]
set c3 [channel C3 [expr {$top3 + 0.2}] {foldn foldp pcas0 vbp vcp OUTN VDDA OUTP}]

# Row 4: switches, inverters and the control-node resistor
set y_tap4 [expr {$c3 + 0.5}]
set y4 [expr {$y_tap4 + 1.0}]
lassign [row $xstart $y4 [list \
    [list $k_n_inv {enb VSS} EN 0.7] \
    [list $k_n_inv {rstb VSS} RST 0.7] \
    [list $k_n_half {IB VSS} enb 0.7] \
    [list $k_n_half {vbn VSS} enb 0.7] \
    [list $k_n_half {cmfbg VSS} enb 0.7] \
    [list $k_n_half {cmfb vbn} RST 0.7] \
    [list $k_n_half {refp_b vbn} RST 0.7] \
    [list $k_n_half {refn_b vbn} RST 0.7] \
    [list $k_n_short {refp_b vbn} P2 0.7] \
    [list $k_n_short {refn_b vbn} P2 0.7] \
    [list $k_n_short {refp_b cmfb} P1 0.7] \
    [list $k_n_short {refn_b cmfb} P1 1.5] \
    [list $k_nl_sw {refp_t VCM} P2 0.7] \
    [list $k_nl_sw {refn_t VCM} P2 0.7] \
    [list $k_nl_sw {refp_t OUTP} P1 0.7] \
    [list $k_nl_sw {refn_t OUTN} P1 0.7] \
    [list $k_nl_rst {OUTP VCM} RST 0.7] \
    [list $k_nl_rst {OUTN VCM} RST 0.7] \
    [list $k_nl_ref {refp_t VCM} RST 0.7] \
    [list $k_nl_ref {refn_t VCM} RST 0.7]]] x ndevs
set x_n4 [expr {$x - 0.7}]
tap p $xstart $x_n4 $y_tap4 VSS
set xp4 [expr {$x + 2.5}]
lassign [row $xp4 $y4 [list \
    [list $k_p_inv {enb VDDA} EN 0.7] \
    [list $k_p_inv {rstb VDDA} RST 0.7] \
    [list $k_p_half {vbp VDDA} EN 0.7] \
    [list $k_p_half {vcp VDDA} EN 1.5] \
    [list $k_pl_sw {refp_t VCM} P2B 0.7] \
    [list $k_pl_sw {refn_t VCM} P2B 0.7] \
    [list $k_pl_sw {refp_t OUTP} P1B 0.7] \
    [list $k_pl_sw {refn_t OUTN} P1B 0.7] \
    [list $k_pl_rst {OUTP VCM} rstb 0.7] \
    [list $k_pl_rst {OUTN VCM} rstb 0.7] \
    [list $k_pl_ref {refp_t VCM} rstb 0.7] \
    [list $k_pl_ref {refn_t VCM} rstb 0.7]]] x pdevs
set x_p4 [expr {$x - 0.7}]
tap n $xp4 $x_p4 $y_tap4
set xt [expr {$xp4 - 0.8}]
rect locali [expr {$xt - 0.165}] $y_tap4 $xp4 [expr {$y_tap4 + 0.17}]
rect mcon [expr {$xt - 0.085}] $y_tap4 [expr {$xt + 0.085}] [expr {$y_tap4 + 0.17}]
rect metal1 [expr {$xt - 0.115}] [expr {$y_tap4 - 0.06}] [expr {$xt + 0.115}] [expr {$y_tap4 + 0.23}]
rise $xt [expr {$y_tap4 - 0.06}] VDDA
set top4 0
foreach dev [concat $ndevs $pdevs] {
    set top4 [expr {max($top4, [dict get $dev pcy2] + 0.3)}]
}
rect nwell [expr {$xp4 - 1.2}] [expr {$y_tap4 - 0.5}] [expr {$x_p4 + 0.5}] [expr {$top4 + 0.2}]

set x_row4 $x_p4

# Bias resistors in a column at the right, segments joined end to end
proc res_column {key x0 y0 m1 nx} {
    global devcell
    lassign $m1 mx1 my1 mx2 my2
    set cx [expr {$x0 - $mx1}]
    set cy [expr {$y0 - $my1}]
    place_cell $key $cx $cy
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [expr {$cx + ($i - ($nx - 1) / 2.0) * 0.83}]
    }
    set ytop [expr {$cy + $my2}]
    set ybot [expr {$cy + $my1}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set xa [expr {[lindex $xs $i] - 0.125}]
        set xb [expr {[lindex $xs [expr {$i + 1}]] + 0.125}]
        if {$i % 2 == 0} {
            rect metal1 $xa $ybot $xb [expr {$ybot + 0.35}]
        } else {
            rect metal1 $xa [expr {$ytop - 0.35}] $xb $ytop
        }
    }
    return [list [lindex $xs 0] [lindex $xs end] $ytop [expr {$x0 + $mx2 - $mx1}]]
}

set x_rows [expr {max($x_row1, $x_row2, $x_row3, $x_row4)}]
puts "irisum_ota1: rows end at [q $x_row1] [q $x_row2] [q $x_row3] [q $x_row4] um"
if {abs($x_row3 - $x_row3_end) > 0.01} {error "row 3 ends at $x_row3, not $x_row3_end"}

# Keep a corridor between the rows and the resistors for the nets that come
# up from the first channel to their stubs, right of INP and INN
set x [expr {max($x_rows + 1.2, $g_x(INN) + 6.0)}]
foreach net {VCM P1 P1B P2 P2B RST} {
    set port_x($net) $x
    drop C1 $net $x
    set x [expr {$x + 1.0}]
}
set x_corridor [expr {$x - 1.0}]
lassign [res_column $k_rn [expr {$x_corridor + 1.5}] 0.3 $res_m1 20] xa xb yrn xr
rise $xa [expr {$yrn - 0.2}] IB
rise $xb [expr {$yrn - 0.2}] vbn
lassign [res_column $k_rp [expr {$xr + 1.0}] 0.3 $res_m1p 20] xa xb yrp xr
rise $xa [expr {$yrp - 0.2}] vbp
rise $xb [expr {$yrp - 0.2}] vcp

# control-node resistor beside them, its lower end carried up on the right
lassign $rg_m1 mx1 my1 mx2 my2
set rg_x [expr {$xr + 1.0 - $mx1}]
set rg_y [expr {0.3 - $my1}]
place_cell $k_rg $rg_x $rg_y
set yb [expr {$rg_y + $my1}]
rect metal1 [expr {$rg_x - 0.125}] $yb [expr {$rg_x + 0.715}] [expr {$yb + 0.35}]
rise [expr {$rg_x + 0.6}] $yb cmfbg
rise $rg_x [expr {$rg_y + $my2 - 0.2}] cmfb
set x_right [expr {$rg_x + 0.715}]

set c4_nets {refp_t refp_b OUTP cmfb OUTN refn_b refn_t vbn VSS VDDA EN enb RST rstb P1 P1B P2 P2B VCM cmfbg IB vbp vcp}
set c4_y0 [expr {max($top4 + 0.3, $yrn + 0.3, $yrp + 0.3)}]
set c4 [channel C4 $c4_y0 $c4_nets]

# MIM capacitors over the top channel: the bottom plate drops from its
# contact strip on the right, the top plate through a tab on the left
# Each one is kept between the third channel and the port stubs.
proc mim {key x net_top net_bottom} {
    global capm cap_m3 track c3 c4
    lassign $capm($key) px1 py1 px2 py2
    lassign $cap_m3($key) mx1 my1 mx2 my2
    set cx [expr {$x - $mx1 + 2.6}]
    set yb $track(C4,$net_bottom)
    set yt $track(C4,$net_top)
    set half [expr {($my2 - $my1) / 2.0}]
    set cy [expr {($yb + $yt) / 2.0}]
    set cy [expr {max($cy, $c3 + 0.3 + $half)}]
    set cy [expr {min($cy, $c4 + 0.6 - $half)}]
    foreach y [list $yb $yt] {
        if {abs($y - $cy) > $half - 0.5} {error "capacitor $key misses its track"}
    }
    place_cell $key $cx $cy
    set xb [expr {$cx + $px2 + 0.62}]
    rect via2 [expr {$xb - 0.14}] [expr {$yb - 0.14}] [expr {$xb + 0.14}] [expr {$yb + 0.14}]
    drop C4 $net_bottom $xb
    set xt [expr {$cx + $px1 - 1.7}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$cx + $px1 + 0.6}] [expr {$yt + 0.3}]
    rect via3 [expr {$xt - 0.16}] [expr {$yt - 0.16}] [expr {$xt + 0.16}] [expr {$yt + 0.16}]
    rect metal3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    rect via2 [expr {$xt - 0.14}] [expr {$yt - 0.14}] [expr {$xt + 0.14}] [expr {$yt + 0.14}]
    drop C4 $net_top $xt
    return [expr {$cx + $mx2}]
}
set x [expr {$xstart + 2.0}]
set x [mim $k_cb $x vbn VSS]
set x [mim $k_cc $x OUTP cmfb]
set x [mim $k_cc $x OUTN cmfb]
set x [mim $k_cr $x refp_t refp_b]
set x [mim $k_cr $x refn_t refn_b]

foreach ch {C1 C2 C3 C4} {tracks $ch}

# Spines, and the port stubs on the top edge
set y_via [expr {$c4 + 0.3}]
set y_top [expr {$y_via + 0.6}]
foreach net [array names spine_x] {
    set sx $spine_x($net)
    set hw [expr {$spine_w($net) / 2.0}]
    set lo [expr {$spine_lo($net) - 0.2}]
    set hi [expr {$spine_hi($net) + 0.2}]
    if {$net eq "VSS" || $net eq "VDDA"} {set lo 0.0}
    if {[lsearch $spine_ports $net] >= 0} {
        set hi [expr {$y_via + 0.2}]
        via1 $sx $y_via
        rect metal2 [expr {$sx - $hw}] [expr {$y_via - 0.2}] [expr {$sx + $hw}] $y_top
        set port_x($net) $sx
        set port_w($net) $spine_w($net)
    }
    rect metal1 [expr {$sx - $hw}] $lo [expr {$sx + $hw}] $hi
}

# Carry INP and INN up on metal4 and the corridor nets on metal3, from their
# tracks to stubs
set g_port {}
foreach net {INP INN} {lappend g_port $net $g_y($net) $g_x($net)}
foreach net {VCM P1 P1B P2 P2B RST} {lappend g_port $net $track(C1,$net) $port_x($net)}
foreach {net y x} $g_port {
    if {$net eq "INP" || $net eq "INN"} {
        via3 $x $y
        via3 $x $y_via
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_via
    } else {
        via2 $x $y
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_via
    }
    via2 $x $y_via
    rect metal2 [expr {$x - 0.2}] $y_via [expr {$x + 0.2}] $y_top
    set port_x($net) $x
    set port_w($net) 0.4
}

# Flatten into the delivered cell, then label it
load $build
flatten $top
load $top
set index 1
foreach net $ports {
    set sx $port_x($net)
    set hw [expr {$port_w($net) / 2.0}]
    box values [q [expr {$sx - $hw}]]um [q [expr {$y_top - 0.4}]]um [q [expr {$sx + $hw}]]um [q $y_top]um
    label $net c metal2
    port make $index
    incr index
}
foreach net {vbn cmfb cmfbg} {
    set y $track(C4,$net)
    set x [lindex [lsort -real $points(C4,$net)] end]
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c metal2
}

select top cell
set bb [select bbox]
puts "irisum_ota1: [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] x [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}] um"
save $top
gds write $top
quit -noprompt
