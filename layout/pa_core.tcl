# pa_core layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
puts "pa_core: drawing into $out_dir"

# Snap a coordinate to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pin {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# Generate one device into its own cell and return its bounding box in um
proc device {cell kind values} {
    file delete -force $cell.mag
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $values]
    select top cell
    set bbox {}
    foreach v [box values] {lappend bbox [expr {$v * 0.005}]}
    save $cell
    return $bbox
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
}

# Sheet resistance (ohm/sq) and electromigration limits at 90 C, average and RMS (mA/um),
# from the kit's technology LEF
array set sheet {metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.0285}
array set em_avg {metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 metal5 10.17}
array set em_rms {metal1 6.1 metal2 6.1 metal3 14.9 metal4 14.9 metal5 22.34}

# Cut size, spacing and border (um) as Magic writes the cuts, and the limit per cut (mA)
array set cut {via1 {0.15 0.17 0.055 0.29} via2 {0.2 0.2 0.04 0.48} via3 {0.2 0.2 0.06 0.48} via4 {0.8 0.8 0.19 2.49}}

# Count the cuts that Magic puts into a via rectangle
proc cuts {layer x1 y1 x2 y2} {
    global cut
    lassign $cut($layer) size space border
    set across [expr {int(floor(($x2 - $x1 - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    set along [expr {int(floor(($y2 - $y1 - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    return [expr {max(0, $across) * max(0, $along)}]
}

# Paint a via rectangle and return its cut count
proc via {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    return [cuts $layer $x1 $y1 $x2 $y2]
}

# Record a strap: the current runs along length over width on the parallel layers
set straps {}
set overloads 0
proc strap {name layers length width idc ipeak} {
    global sheet em_avg em_rms straps overloads
    set conductance 0.0
    set limit_avg 0.0
    set limit_rms 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + $width / ($sheet($layer) * $length)}]
        set limit_avg [expr {$limit_avg + $em_avg($layer) * $width}]
        set limit_rms [expr {$limit_rms + $em_rms($layer) * $width}]
    }
    set ohm [expr {1.0 / $conductance}]
    set state [expr {$idc <= $limit_avg && $ipeak <= $limit_rms ? "ok" : "OVER"}]
    if {$state ne "ok"} {incr overloads}
    lappend straps [list $name [join $layers +] $length $width $ohm $idc $limit_avg $ipeak $limit_rms $state]
    return $ohm
}

# Record a via row: count cuts carrying idc in all
set via_rows {}
proc via_row {name layer count idc} {
    global cut via_rows overloads
    set limit [expr {$count * [lindex $cut($layer) 3]}]
    set state [expr {$idc <= $limit ? "ok" : "OVER"}]
    if {$state ne "ok"} {incr overloads}
    lappend via_rows [list $name $layer $count $idc $limit $state]
}

# Currents that the straps are sized for (mA): the stack's DC and peak drain current, the
# peak gate current of M1 (2.4 pF through 45 ps edges) and of M2, and C3's peak current
set stack_dc 60.0
set stack_peak 150.0
set g1_peak 90.0
set cg_peak 40.0
set c3_peak 60.0

# Device geometry of the kit's generator, relative to the unit centre (um):
#   sd: diffusion between gates, centre: offset of the diffusion centre, pad: gate pad top edge
#   above the diffusion and pad half width, ring: inner edge of the ring's metal, y and x past
#   the outer strip
set mos_style {
    sky130_fd_pr__nfet_01v8 {sd 0.33 centre 0.0 pad 0.16 padw 0.145 ring_y 0.67 ring_x 0.455}
    sky130_fd_pr__nfet_g5v0d10v5 {sd 0.29 centre -0.155 pad 0.16 padw 0.23 ring_y 0.85 ring_x 0.555}
}

# Geometry of one unit: pitch, half span, gate bar, bands and ring
proc unit {kind nf l w cx cy} {
    global mos_style
    set style [dict get $mos_style $kind]
    set pitch [expr {$l + [dict get $style sd]}]
    set half [expr {$nf / 2.0 * $pitch}]
    set centre [expr {$cy + [dict get $style centre]}]
    set top [expr {$centre + $w / 2.0}]
    set padw [dict get $style padw]
    return [dict create pitch $pitch half $half nf $nf cx $cx cy $cy \
        gx1 [expr {$cx - $half + $pitch / 2 - $padw}] gx2 [expr {$cx + $half - $pitch / 2 + $padw}] \
        bar_top [expr {$top + [dict get $style pad]}] \
        bar_bottom [expr {$centre - $w / 2.0 - [dict get $style pad]}] \
        lower [list [expr {$centre - $w / 2.0 + 0.15}] [expr {$centre - 0.6}]] \
        upper [list [expr {$centre + 0.6}] [expr {$centre + $w / 2.0 - 0.15}]] \
        ring_top [expr {$top + [dict get $style ring_y]}] \
        ring_x [expr {$half + [dict get $style ring_x]}]]
}

# Strap alternate strips into a metal2 band and a metal3 sheet, and return the band's via1 and
# via2 cut counts
proc band {u side parity} {
    dict with u {}
    lassign [dict get $u $side] y1 y2
    rect metal2 [expr {$cx - $half - 0.13}] $y1 [expr {$cx + $half + 0.13}] $y2
    rect metal3 [expr {$cx - $half - 0.13}] $y1 [expr {$cx + $half + 0.13}] $y2
    set count1 0
    set count2 0
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        incr count1 [via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]
    }
    for {set i [expr {2 - $parity}]} {$i < $nf} {incr i 2} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        incr count2 [via via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]]
    }
    return [list $count1 $count2]
}

# Join the gate pads on one side into a metal1 bar with via1 along it
proc gate_bar {u side} {
    dict with u {}
    set y1 [expr {$side eq "top" ? $bar_top : $bar_bottom - 0.3}]
    rect metal1 $gx1 $y1 $gx2 [expr {$y1 + 0.3}]
    rect metal2 $gx1 $y1 $gx2 [expr {$y1 + 0.3}]
    return [via via1 [expr {$gx1 + 0.03}] [expr {$y1 + 0.02}] [expr {$gx2 - 0.03}] [expr {$y1 + 0.28}]]
}

# Tie the ring's side walls to a metal3 sheet over y1..y2
proc ring_tap {u y1 y2} {
    dict with u {}
    foreach sign {-1 1} {
        set x [expr {$cx + $sign * ($ring_x + 0.115)}]
        rect metal1 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        rect metal2 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
        via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        via via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
    }
}

# Close the ring's first metal at the corners, where the generator leaves it short
proc ring_corners {u} {
    dict with u {}
    set inner [expr {$ring_top - $cy}]
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set x1 [expr {$cx + $sx * ($ring_x - 1.5)}]
            set x2 [expr {$cx + $sx * ($ring_x + 0.23)}]
            set y1 [expr {$cy + $sy * $inner}]
            set y2 [expr {$cy + $sy * ($inner + 0.23)}]
            rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
        }
    }
}

# Generate the unit devices
# Every guard ring carries metal1 all round, and each strip carries it over the cover (in percent)
# from its own band's end.
puts "pa_core: generating unit devices"
set ring {viagb 90 viagt 90 viagl 100 viagr 100}
set cover 80
set top_cover [list viadrn +$cover viasrc -$cover]
set bottom_cover [list viadrn -$cover viasrc +$cover]
device pa_core_m1 sky130_fd_pr__nfet_01v8 [dict merge {w 5 l 0.15 nf 56} $top_cover $ring]
device pa_core_m2 sky130_fd_pr__nfet_g5v0d10v5 [dict merge {w 5 l 0.5 nf 56 botc 0} $top_cover $ring]
set m3_bbox [device pa_core_m3 sky130_fd_pr__nfet_g5v0d10v5 [dict merge {w 10 l 0.5 nf 26 botc 0} $bottom_cover $ring]]
set c3_units 10
set c3_side 11.935
set c3_bbox [device pa_core_c3 sky130_fd_pr__cap_mim_m3_1 [list w $c3_side l $c3_side]]
set ccg_bbox [device pa_core_ccg sky130_fd_pr__cap_mim_m3_1 {w 50 l 50}]
set cg3_bbox [device pa_core_cg3 sky130_fd_pr__cap_mim_m3_1 {w 50 l 30}]
device pa_core_rcg sky130_fd_pr__res_high_po_1p41 {w 1.41 l 2.2}
device pa_core_rg3 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 11}
device pa_core_r3 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 54}

file delete -force pa_core.mag
load pa_core -silent
box values 0 0 0 0

# Set the floorplan (um), from the bottom edge up
set columns 6
set column 47.5
set riser 12.0
set stack_x [expr {$riser + 1.5}]
set stack_x2 [expr {$stack_x + $columns * $column}]
set width [expr {$stack_x2 + 1.5 + $riser}]
set centre_x [expr {$width / 2.0}]
set vss_top 6.0
set g1_y1 [expr {$vss_top + 0.5}]
set g1_y2 [expr {$g1_y1 + 8.0}]
set y_m1 [expr {$g1_y2 + 3.75}]
set y_m2 [expr {$y_m1 + 10.8}]
set rail_y2 [expr {$y_m2 + 12.5}]
set drain_y1 [expr {$y_m2 + 0.3}]
set drain_y2 [expr {$rail_y2 - 2.0}]
set pads_y [expr {$rail_y2 - 1.3}]
set ccg_y1 [expr {$rail_y2 + 1.2}]
set ccg_y2 [expr {$ccg_y1 + [lindex $ccg_bbox 3] - [lindex $ccg_bbox 1]}]
set strap_y1 [expr {$ccg_y2 + 0.6}]
set strap_y2 [expr {$strap_y1 + 5.0}]
set c3_y1 [expr {$strap_y2 + 1.3}]
set c3_y2 [expr {$c3_y1 + [lindex $c3_bbox 3] - [lindex $c3_bbox 1]}]
set n3_y1 [expr {$c3_y2 + 1.2}]
set n3_y2 [expr {$n3_y1 + 5.0}]
set y_m3 [expr {$n3_y2 + 6.5}]
set top_y1 [expr {$y_m3 + 10.0}]
set height [expr {$top_y1 + 6.0}]
set plane_y1 [expr {$drain_y2 + 3.0}]

# Ground bus along the bottom edge, risers up both sides, straps above the decoupling and along the top
puts "pa_core: ground bus, risers and straps"
foreach {y1 y2} [list 0 $vss_top $strap_y1 $strap_y2 $top_y1 $height] {
    rect metal3 0 $y1 $width $y2
    rect metal4 0 $y1 $width $y2
    set count 0
    for {set x 0.5} {$x < $width - 2.5} {set x [expr {$x + 3.0}]} {
        incr count [via via3 $x [expr {$y1 + 0.5}] [expr {$x + 2.0}] [expr {$y2 - 0.5}]]
    }
    if {$y1 == 0} {set bus_via3 $count}
}
rect metal5 0 $top_y1 $width $height
foreach x1 [list 0 [expr {$width - $riser}]] {
    set x2 [expr {$x1 + $riser}]
    rect metal3 $x1 0 $x2 $height
    rect metal4 $x1 0 $x2 [expr {$drain_y1 - 0.5}]
    rect metal4 $x1 [expr {$drain_y2 + 0.5}] $x2 $height
    rect metal5 $x1 $plane_y1 $x2 $height
    for {set y [expr {$plane_y1 + 0.5}]} {$y < $height - 2.5} {set y [expr {$y + 3.2}]} {
        via via4 [expr {$x1 + 0.5}] $y [expr {$x2 - 0.5}] [expr {$y + 2.0}]
    }
}
for {set x 0.5} {$x < $width - 2.5} {set x [expr {$x + 3.2}]} {
    via via4 $x [expr {$top_y1 + 0.5}] [expr {$x + 2.0}] [expr {$height - 0.5}]
}

# Label vss under every column, since the level above takes ground along the whole bottom edge
for {set k 0} {$k < $columns} {incr k} {
    pin vss metal4 [expr {$stack_x + ($k + 0.5) * $column}] 0.25
}

# Run g1 along the row on metal1 and metal2, fed at the centre from the bottom edge
puts "pa_core: g1 strap and feed"
set feed 10.0
rect metal1 $stack_x $g1_y1 $stack_x2 $g1_y2
rect metal2 $stack_x $g1_y1 $stack_x2 $g1_y2
rect metal1 [expr {$centre_x - $feed / 2}] 0 [expr {$centre_x + $feed / 2}] $g1_y2
rect metal2 [expr {$centre_x - $feed / 2}] 0 [expr {$centre_x + $feed / 2}] $g1_y2
for {set x [expr {$stack_x + 0.5}]} {$x < $stack_x2 - 2.5} {set x [expr {$x + 3.0}]} {
    via via1 $x [expr {$g1_y1 + 0.5}] [expr {$x + 2.0}] [expr {$g1_y2 - 0.5}]
}
via via1 [expr {$centre_x - $feed / 2 + 0.5}] 0.5 [expr {$centre_x + $feed / 2 - 0.5}] [expr {$g1_y1 - 0.5}]
pin g1 metal2 $centre_x 0.25

# Stack M2 directly above its M1, one column each
puts "pa_core: M1 and M2, $columns columns"
for {set k 0} {$k < $columns} {incr k} {
    set cx [expr {$stack_x + ($k + 0.5) * $column}]
    place pa_core_m1 $cx $y_m1
    place pa_core_m2 $cx $y_m2
    set u1 [unit sky130_fd_pr__nfet_01v8 56 0.15 5 $cx $y_m1]
    set u2 [unit sky130_fd_pr__nfet_g5v0d10v5 56 0.5 5 $cx $y_m2]
    set half1 [dict get $u1 half]
    set half2 [dict get $u2 half]
    set ring1 [dict get $u1 ring_x]
    lassign [dict get $u1 lower] low1 low2
    lassign [dict get $u1 upper] up1 up2
    lassign [dict get $u2 lower] low3 low4
    lassign [dict get $u2 upper] dr1 dr2

    # Strap M1, source band to ground and drain band to mid
    set m1_source [band $u1 lower 0]
    set m1_drain [band $u1 upper 1]

    # Contact M1's gate at both ends, the top bar round the unit's sides to the g1 strap
    set m1_gate [expr {[gate_bar $u1 top] + [gate_bar $u1 bottom]}]
    set leg1 [expr {$ring1 + 0.5}]
    set leg2 [expr {$ring1 + 1.5}]
    set bar_top [dict get $u1 bar_top]
    set bar_bottom [dict get $u1 bar_bottom]
    rect metal2 [expr {$cx - $leg2}] [expr {$g1_y2 - 1.0}] [expr {$cx + $leg2}] $bar_bottom
    rect metal2 [expr {$cx - $leg2}] $bar_top [expr {$cx + $leg2}] [expr {$bar_top + 0.3}]
    rect metal2 [expr {$cx - $leg2}] $bar_bottom [expr {$cx - $leg1}] [expr {$bar_top + 0.3}]
    rect metal2 [expr {$cx + $leg1}] $bar_bottom [expr {$cx + $leg2}] [expr {$bar_top + 0.3}]

    # Drop M1's source sheet and ring over the g1 strap to the ground bus
    rect metal3 [expr {$cx - $ring1 - 0.4}] 0 [expr {$cx + $ring1 + 0.4}] $low2
    ring_tap $u1 $low1 $low2
    ring_corners $u1
    ring_corners $u2

    # Tie M2's ring to M1's across the gap
    foreach offset {-12 -4 4 12} {
        rect metal1 [expr {$cx + $offset - 1.0}] [expr {$y_m1 + 3.17}] [expr {$cx + $offset + 1.0}] [expr {$y_m2 - 3.195}]
    }

    # Strap M2, source band to mid and drain band to the drain bus
    set m2_source [band $u2 lower 0]
    set m2_drain [band $u2 upper 1]
    set m2_gate [gate_bar $u2 top]

    # Join mid from M1's drain sheet to M2's source sheet
    rect metal3 [expr {$cx - $half1 - 0.13}] $up1 [expr {$cx + $half1 + 0.13}] $low4
    rect metal3 [expr {$cx - $half2 - 0.13}] [expr {$y_m1 + 4.2}] [expr {$cx + $half2 + 0.13}] $low4

    # Stack the drain band to metal5
    set m2_via3 0
    for {set x [expr {$cx - $half2}]} {$x < $cx + $half2 - 1.5} {set x [expr {$x + 2.0}]} {
        incr m2_via3 [via via3 $x [expr {$dr1 + 0.05}] [expr {$x + 1.5}] [expr {$dr2 - 0.05}]]
    }
    set m2_via4 0
    for {set x [expr {$cx - $half2 + 0.2}]} {$x < $cx + $half2 - 2.0} {set x [expr {$x + 3.2}]} {
        incr m2_via4 [via via4 $x [expr {$drain_y1 + 0.3}] [expr {$x + 2.0}] [expr {$drain_y2 - 0.3}]]
    }
}
set mid_y1 [expr {$y_m1 + 3.6}]
set mid_y2 [expr {$mid_y1 + 2.0}]
rect metal3 [expr {$stack_x + 0.5}] $mid_y1 [expr {$stack_x2 - 0.5}] $mid_y2
pin mid metal3 [expr {$stack_x + 0.5 * $column}] [expr {$mid_y1 + 1.0}]

# Run the cascode-gate rail over every M2 gate bar
puts "pa_core: cascode-gate rail, decoupling and drain bus"
set rail_y1 [dict get $u2 bar_top]
rect metal2 $stack_x $rail_y1 $stack_x2 $rail_y2
pin cg metal2 $centre_x [expr {$rail_y2 - 0.5}]

# Run the drain bus in metal4 and metal5 over the M2 row and the rail, out to both side edges
rect metal4 0 $drain_y1 $width $drain_y2
rect metal5 0 $drain_y1 $width $drain_y2
pin drain metal5 1.0 [expr {($drain_y1 + $drain_y2) / 2}]
pin drain metal5 [expr {$width - 1.0}] [expr {($drain_y1 + $drain_y2) / 2}]

# Decouple cg on the rail: top plates down to it, bottom plates up to the ground strap
set ccg_w [expr {[lindex $ccg_bbox 2] - [lindex $ccg_bbox 0]}]
set ccg_gap 16.0
set ccg_y [expr {$ccg_y1 - [lindex $ccg_bbox 1]}]
set inner [expr {$ccg_gap / 2 + $ccg_w / 2}]
set outer [expr {$inner + $ccg_w + 1.5}]
set ccg_x [list [expr {$centre_x - $outer}] [expr {$centre_x - $inner}] [expr {$centre_x + $inner}] [expr {$centre_x + $outer}]]
set ccg_via 0
foreach x $ccg_x {
    place pa_core_ccg $x $ccg_y
    set x1 [expr {$x - 25.4}]
    set x2 [expr {$x + 23.9}]
    rect metal4 $x1 [expr {$pads_y - 0.1}] $x2 [expr {$ccg_y1 + 1.5}]
    rect metal3 $x1 $pads_y $x2 [expr {$pads_y + 1.2}]
    incr ccg_via [via via3 [expr {$x1 + 0.2}] [expr {$pads_y + 0.15}] [expr {$x2 - 0.2}] [expr {$pads_y + 1.05}]]
    via via2 [expr {$x1 + 0.2}] [expr {$pads_y + 0.15}] [expr {$x2 - 0.2}] [expr {$pads_y + 1.05}]
    rect metal3 [expr {$x - 25.9}] [expr {$ccg_y2 - 0.5}] [expr {$x + 25.9}] $strap_y1
}

# Feed the rail from vdd through the cascode gate resistor at its left end
set rcg_x [expr {$riser + 4.0}]
set rcg_y [expr {$ccg_y1 + 6.0}]
place pa_core_rcg $rcg_x $rcg_y
rect metal1 [expr {$rcg_x - 0.655}] [expr {$rcg_y - 3.15}] [expr {$rcg_x + 0.655}] [expr {$rcg_y - 2.1}]
rect metal2 [expr {$rcg_x - 0.655}] $rail_y1 [expr {$rcg_x + 0.655}] [expr {$rcg_y - 2.1}]
via via1 [expr {$rcg_x - 0.6}] [expr {$rcg_y - 3.1}] [expr {$rcg_x + 0.6}] [expr {$rcg_y - 2.15}]
rect metal2 [expr {$rcg_x - 0.655}] $rail_y1 $stack_x $rail_y2
rect metal1 [expr {$rcg_x - 0.655}] [expr {$rcg_y + 2.1}] [expr {$rcg_x + 0.655}] [expr {$rcg_y + 3.15}]
rect metal2 0 [expr {$rcg_y + 2.1}] [expr {$rcg_x + 0.655}] [expr {$rcg_y + 3.15}]
via via1 [expr {$rcg_x - 0.6}] [expr {$rcg_y + 2.15}] [expr {$rcg_x + 0.6}] [expr {$rcg_y + 3.1}]
pin vdd metal2 0.5 [expr {$rcg_y + 2.6}]

# C3 bank: equal units in a row with a dummy at each end, centred over the drain strap
puts "pa_core: C3 bank, $c3_units units and 2 dummies"
lassign $c3_bbox cx1 cy1 cx2 cy2
set c3_pitch [expr {$cx2 - $cx1}]
set c3_gap 1.2
set bank [expr {($c3_units + 2) * $c3_pitch + 2 * $c3_gap}]
set bank_x [expr {$centre_x - $bank / 2}]
set c3_y [expr {$c3_y1 - $cy1}]
set c3_half [expr {$c3_side / 2.0}]
set c3_via4 0
for {set i 0} {$i <= $c3_units + 1} {incr i} {
    set x [expr {$bank_x + $c3_pitch * ($i + 0.5) + $c3_gap * (($i > 0) + ($i > $c3_units))}]
    place pa_core_c3 $x $c3_y
    if {$i == 0 || $i == $c3_units + 1} {
        # Short the dummy's plates and tie them to the ground strap
        rect metal4 [expr {$x + $c3_half - 1.55}] [expr {$c3_y - 1.0}] [expr {$x + $c3_half + 0.85}] [expr {$c3_y + 1.0}]
        rect metal3 [expr {$x - $c3_half - 0.9}] [expr {$strap_y2 - 0.5}] [expr {$x + $c3_half + 0.9}] [expr {$c3_y1 + 0.5}]
    } else {
        incr c3_via4 [via via4 [expr {$x - $c3_half + 0.3}] [expr {$c3_y - 4.0}] [expr {$x + $c3_half - 2.7}] [expr {$c3_y + 4.0}]]
    }
}
set active_x1 [expr {$bank_x + $c3_pitch + $c3_gap}]
set active_x2 [expr {$active_x1 + $c3_units * $c3_pitch}]

# Join the top plates in metal5 and run a strap down through the decoupling row's gap to the drain bus
set strap_w 14.0
rect metal5 [expr {$active_x1 + 0.5}] [expr {$c3_y - 5.0}] [expr {$active_x2 - 0.5}] [expr {$c3_y + 5.0}]
rect metal5 [expr {$centre_x - $strap_w / 2}] $drain_y1 [expr {$centre_x + $strap_w / 2}] [expr {$c3_y + 5.0}]

# Lay a ground plane in metal5 over both halves of the decoupling row, down onto its strap
foreach {x1 x2} [list 0 [expr {$centre_x - $strap_w / 2 - 1.6}] [expr {$centre_x + $strap_w / 2 + 1.6}] $width] {
    rect metal5 $x1 $plane_y1 $x2 $strap_y2
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 2.5} {set x [expr {$x + 3.2}]} {
        via via4 $x [expr {$strap_y1 + 0.5}] [expr {$x + 2.0}] [expr {$strap_y2 - 0.5}]
    }
}

# M3 row: drain bands down to the n3 bus, source sheets up to the top strap, gate bars on a rail
puts "pa_core: M3 row"
set m3_column [expr {ceil([lindex $m3_bbox 2] - [lindex $m3_bbox 0]) + 1.0}]
set m3_x [expr {$centre_x - 3 * $m3_column}]
set m3_x2 [expr {$centre_x + 3 * $m3_column}]
for {set k 0} {$k < 6} {incr k} {
    set cx [expr {$m3_x + ($k + 0.5) * $m3_column}]
    place pa_core_m3 $cx $y_m3
    set u3 [unit sky130_fd_pr__nfet_g5v0d10v5 26 0.5 10 $cx $y_m3]
    set half3 [dict get $u3 half]
    set ring3 [dict get $u3 ring_x]
    lassign [dict get $u3 lower] n3a n3b
    lassign [dict get $u3 upper] va vb
    set m3_drain [band $u3 lower 1]
    set m3_source [band $u3 upper 0]
    set m3_gate [gate_bar $u3 top]
    rect metal3 [expr {$cx - $half3 - 0.13}] $n3_y1 [expr {$cx + $half3 + 0.13}] $n3b
    rect metal3 [expr {$cx - $ring3 - 0.4}] $va [expr {$cx + $ring3 + 0.4}] $height
    ring_tap $u3 $va $vb
    ring_corners $u3
}
set gate3_y1 [dict get $u3 bar_top]
set gate3_y2 [expr {$top_y1 - 0.5}]

# n3 bus under the M3 row, joined to the active units' bottom plates
rect metal3 $m3_x $n3_y1 $m3_x2 $n3_y2
rect metal3 $active_x1 [expr {$c3_y2 - 0.3}] $active_x2 $n3_y1
pin n3 metal3 [expr {$centre_x}] [expr {($n3_y1 + $n3_y2) / 2}]

# M3 gate rail, out past both ends of the row to the bypass
set cg3_w [expr {[lindex $cg3_bbox 2] - [lindex $cg3_bbox 0]}]
set cg3_half_h [lindex $cg3_bbox 3]
set cg3_y [expr {$top_y1 - 0.6 - $cg3_half_h}]
set left_x [expr {$riser + 1.0 + $cg3_w / 2}]
set right_x [expr {$width - $riser - 1.0 - $cg3_w / 2}]
set reach1 [expr {$left_x + $cg3_w / 2 + 1.5}]
set reach2 [expr {$right_x - $cg3_w / 2 - 1.5}]
rect metal2 $reach1 $gate3_y1 $reach2 $gate3_y2
pin gate3 metal2 $centre_x [expr {$gate3_y2 - 0.5}]

# Bypass M3's gate either side of the row: top plates across to via stacks at the rail's ends
place pa_core_cg3 $left_x $cg3_y h
place pa_core_cg3 $right_x $cg3_y
set stack_y1 [expr {$gate3_y1 + 0.4}]
set stack_y2 [expr {$gate3_y2 - 0.4}]
foreach {xa xb plate} [list $reach1 [expr {$m3_x - 1.5}] [expr {$left_x + $cg3_w / 2 - 6.0}] \
                           [expr {$m3_x2 + 1.5}] $reach2 [expr {$right_x - $cg3_w / 2 + 6.0}]] {
    rect metal3 $xa $stack_y1 $xb $stack_y2
    via via2 [expr {$xa + 0.2}] [expr {$stack_y1 + 0.2}] [expr {$xb - 0.2}] [expr {$stack_y2 - 0.2}]
    via via3 [expr {$xa + 0.2}] [expr {$stack_y1 + 0.2}] [expr {$xb - 0.2}] [expr {$stack_y2 - 0.2}]
    rect metal4 [expr {min($xa, $plate)}] $stack_y1 [expr {max($xb, $plate)}] $stack_y2
}
foreach x [list $left_x $right_x] {
    rect metal3 [expr {$x - $cg3_w / 2 + 0.05}] [expr {$cg3_y + $cg3_half_h - 0.5}] [expr {$x + $cg3_w / 2 - 0.05}] $top_y1
}

# C3-M3 bias resistor under the left bypass: vb3 out to the left edge, n3 up to the bus
puts "pa_core: bias and gate resistors"
set r3_y [expr {($strap_y2 + $cg3_y - $cg3_half_h) / 2}]
set r3_x [expr {$riser + 1.0 + 29.91}]
place pa_core_r3 $r3_x $r3_y 90
rect metal1 [expr {$r3_x - 29.05}] [expr {$r3_y - 0.4}] [expr {$r3_x - 27.0}] [expr {$r3_y + 0.4}]
rect metal2 0 [expr {$r3_y - 0.4}] [expr {$r3_x - 27.0}] [expr {$r3_y + 0.4}]
via via1 [expr {$r3_x - 28.95}] [expr {$r3_y - 0.3}] [expr {$r3_x - 27.1}] [expr {$r3_y + 0.3}]
pin vb3 metal2 0.5 $r3_y
rect metal1 [expr {$r3_x + 27.0}] [expr {$r3_y - 0.4}] [expr {$r3_x + 29.05}] [expr {$r3_y + 0.4}]
via via1 [expr {$r3_x + 27.1}] [expr {$r3_y - 0.3}] [expr {$r3_x + 28.95}] [expr {$r3_y + 0.3}]
set n3_x [expr {$m3_x - 3.0}]
rect metal2 [expr {$r3_x + 27.0}] [expr {$r3_y - 0.4}] [expr {$n3_x + 1.0}] [expr {$r3_y + 0.4}]
rect metal2 [expr {$n3_x - 1.0}] [expr {$r3_y - 0.4}] [expr {$n3_x + 1.0}] $n3_y2
rect metal2 [expr {$n3_x - 1.0}] $n3_y1 [expr {$m3_x + 2.0}] $n3_y2
rect metal3 $n3_x $n3_y1 $m3_x $n3_y2
via via2 [expr {$n3_x + 0.1}] [expr {$n3_y1 + 0.2}] [expr {$m3_x + 1.8}] [expr {$n3_y2 - 0.2}]

# M3 gate resistor under the right bypass: g3 out to the right edge, gate3 up to the rail's end
set rg3_x [expr {$width - $riser - 1.0 - 8.41}]
place pa_core_rg3 $rg3_x $r3_y 90
rect metal1 [expr {$rg3_x - 7.55}] [expr {$r3_y - 0.4}] [expr {$rg3_x - 5.6}] [expr {$r3_y + 0.4}]
via via1 [expr {$rg3_x - 7.45}] [expr {$r3_y - 0.3}] [expr {$rg3_x - 5.7}] [expr {$r3_y + 0.3}]
set g3_x [expr {$m3_x2 + 3.0}]
rect metal2 [expr {$g3_x - 1.0}] [expr {$r3_y - 0.4}] [expr {$rg3_x - 5.6}] [expr {$r3_y + 0.4}]
rect metal2 [expr {$g3_x - 1.0}] [expr {$r3_y - 0.4}] [expr {$g3_x + 1.0}] $gate3_y2
rect metal1 [expr {$rg3_x + 5.6}] [expr {$r3_y - 0.4}] [expr {$rg3_x + 7.55}] [expr {$r3_y + 0.4}]
rect metal2 [expr {$rg3_x + 5.6}] [expr {$r3_y - 0.4}] $width [expr {$r3_y + 0.4}]
via via1 [expr {$rg3_x + 5.7}] [expr {$r3_y - 0.3}] [expr {$rg3_x + 7.45}] [expr {$r3_y + 0.3}]
pin g3 metal2 [expr {$width - 0.5}] $r3_y

# Work out every strap's resistance and current density from the drawn geometry
# The extraction carries capacitance only, so these figures stand in for the wiring's resistance.
puts "pa_core: strap report"
set g1_strap [expr {$g1_y2 - $g1_y1}]
set rail_h [expr {$rail_y2 - $rail_y1}]
set bus_h [expr {$drain_y2 - $drain_y1}]
set sheet_w [expr {2 * $half1 + 0.26}]
set riser_w [expr {2 * $ring1 + 0.8}]
set source_w [expr {2 * $ring3 + 0.8}]
set wire(g1_feed) [strap "g1 feed, bottom edge to strap" {metal1 metal2} $g1_y1 $feed 0 $g1_peak]
set wire(g1_column) [strap "g1 strap, one column" {metal1 metal2} $column $g1_strap 0 [expr {$g1_peak / 2}]]
set wire(g1_gate) [strap "M1 gate feed, strap to bottom bar" metal2 [expr {$bar_bottom - $g1_y2}] [expr {2 * $leg2}] 0 [expr {$g1_peak / $columns}]]
set wire(cg_column) [strap "cascode-gate rail, one column" metal2 $column $rail_h 0 $cg_peak]
set wire(cg_decap) [strap "decoupling top plate to rail" metal4 [expr {$ccg_y1 + 1.5 - $pads_y}] 49.3 0 [expr {$cg_peak / 4}]]
set wire(drain_column) [strap "drain bus, one column" {metal4 metal5} $column $bus_h [expr {$stack_dc / 2}] [expr {$stack_peak / 2}]]
set wire(drain_edge) [strap "drain bus, edge to first column" {metal4 metal5} [expr {$stack_x + $column / 2}] $bus_h [expr {$stack_dc / 2}] [expr {$stack_peak / 2}]]
set wire(mid_column) [strap "mid sheet, M1 drain to M2 source" metal3 [expr {$low3 - $up2}] $sheet_w [expr {$stack_dc / $columns}] [expr {$stack_peak / $columns}]]
set wire(mid_tie) [strap "mid tie, one column" metal3 $column [expr {$mid_y2 - $mid_y1}] 0 [expr {$stack_peak / $columns}]]
set wire(vss_riser) [strap "M1 source riser to ground bus" metal3 [expr {$low1 - $vss_top}] $riser_w [expr {$stack_dc / $columns}] [expr {$stack_peak / $columns}]]
set wire(vss_column) [strap "ground bus, one column" {metal3 metal4} $column $vss_top [expr {$stack_dc / 2}] [expr {$stack_peak / 2}]]
set side_peak [expr {($cg_peak + $c3_peak) / 2}]
set wire(side_riser) [expr {[strap "side riser, ground bus to drain bus" {metal3 metal4} [expr {$drain_y1 - 0.5 - $vss_top}] $riser 0 $side_peak]
    + [strap "side riser, under the drain bus" metal3 [expr {$drain_y2 - $drain_y1 + 1.0}] $riser 0 $side_peak]
    + [strap "side riser, drain bus to decoupling strap" {metal3 metal4 metal5} [expr {$strap_y1 - $drain_y2 - 0.5}] $riser 0 $side_peak]}]
set wire(plane) [strap "decoupling ground plane, edge to centre" metal5 [expr {$centre_x - $strap_w / 2}] [expr {$strap_y2 - $plane_y1}] 0 [expr {$cg_peak / 2}]]
set wire(top_strap) [strap "top strap, edge to centre" {metal3 metal4 metal5} [expr {$width / 2}] [expr {$height - $top_y1}] 0 [expr {$c3_peak / 2}]]
set wire(c3_strap) [strap "C3 strap, drain bus to bank" metal5 [expr {$c3_y - $drain_y2}] $strap_w 0 $c3_peak]
set wire(n3_bus) [strap "n3 bus, centre to end" metal3 [expr {($m3_x2 - $m3_x) / 2}] [expr {$n3_y2 - $n3_y1}] 0 [expr {$c3_peak / 2}]]
set wire(m3_source) [strap "M3 source sheet to top strap" metal3 [expr {$top_y1 - $va}] $source_w 0 [expr {$c3_peak / 6}]]
set wire(top_riser) [strap "side riser, decoupling strap to top strap" {metal3 metal4 metal5} [expr {$top_y1 - $strap_y2}] $riser 0 [expr {$c3_peak / 2}]]
via_row "M1 source via1, one column" via1 [lindex $m1_source 0] [expr {$stack_dc / $columns}]
via_row "M1 source via2, one column" via2 [lindex $m1_source 1] [expr {$stack_dc / $columns}]
via_row "M1 drain via1, one column" via1 [lindex $m1_drain 0] [expr {$stack_dc / $columns}]
via_row "M1 drain via2, one column" via2 [lindex $m1_drain 1] [expr {$stack_dc / $columns}]
via_row "M2 source via1, one column" via1 [lindex $m2_source 0] [expr {$stack_dc / $columns}]
via_row "M2 source via2, one column" via2 [lindex $m2_source 1] [expr {$stack_dc / $columns}]
via_row "M2 drain via1, one column" via1 [lindex $m2_drain 0] [expr {$stack_dc / $columns}]
via_row "M2 drain via2, one column" via2 [lindex $m2_drain 1] [expr {$stack_dc / $columns}]
via_row "M2 drain via3, one column" via3 $m2_via3 [expr {$stack_dc / $columns}]
via_row "M2 drain via4, one column" via4 $m2_via4 [expr {$stack_dc / $columns}]
via_row "ground bus via3, whole bus" via3 $bus_via3 $stack_dc
via_row "M3 drain via1, one unit" via1 [lindex $m3_drain 0] [expr {$c3_peak / 6}]
via_row "M3 source via2, one unit" via2 [lindex $m3_source 1] [expr {$c3_peak / 6}]
via_row "C3 via4, whole bank" via4 $c3_via4 $c3_peak
via_row "decoupling via3, whole row" via3 $ccg_via $cg_peak
via_row "M1 gate bars via1, one column" via1 $m1_gate [expr {$g1_peak / $columns}]
via_row "M2 gate bar via1, one column" via1 $m2_gate [expr {$cg_peak / $columns}]

# Bound the local interconnect left under each strip's partial first metal
# A strip of width W carries its current into li1 along its length, and the uncovered end of
# length u adds 12.8 u^3 / (3 W^2 0.17) ohm, which the parallel strips divide.
proc strip_ohm {w strips} {
    global cover
    set uncovered [expr {(1.0 - $cover / 100.0) * $w}]
    return [expr {12.8 * pow($uncovered, 3) / (3.0 * $w * $w * 0.17) / $strips}]
}
set stack_strips [expr {4 * [strip_ohm 5.0 [expr {28 * $columns}]]}]
set m3_strips [expr {2 * [strip_ohm 10.0 [expr {13 * 6}]]}]

puts [format "  %-44s %-20s %8s %7s %8s %7s %7s %7s %7s  %s" strap layers "l (um)" "w (um)" "R (ohm)" "Idc" "limit" "Ipeak" "limit" state]
foreach row $straps {
    lassign $row name layers length across ohm idc limit_avg ipeak limit_rms state
    puts [format "  %-44s %-20s %8.1f %7.2f %8.4f %7.1f %7.1f %7.1f %7.1f  %s" $name $layers $length $across $ohm $idc $limit_avg $ipeak $limit_rms $state]
}
puts [format "  %-44s %-20s %8s %7s %8s %7s %7s" "via row" layer cuts "" "" "I (mA)" limit]
foreach row $via_rows {
    lassign $row name layer count current limit state
    puts [format "  %-44s %-20s %8d %7s %8s %7.1f %7.1f  %s" $name $layer $count "" "" $current $limit $state]
}
puts "  currents in mA: average against the kit's average limit, peak against its RMS limit, at 90 C"
puts [format "  strips under %d%% first metal: %.4f ohm in series with the M1-M2 stack, %.4f ohm with M3" $cover $stack_strips $m3_strips]

# Write the ladder's resistances for make wires
set handle [open pa_core_straps.txt w]
puts $handle "# pa_core strap resistances (ohm) and positions (um), written by layout/pa_core.tcl"
foreach name [lsort [array names wire]] {
    puts $handle [format "%s_ohm %.6g" $name $wire($name)]
}
puts $handle [format "stack_strips_ohm %.6g" $stack_strips]
puts $handle [format "m3_strips_ohm %.6g" $m3_strips]
puts $handle "columns $columns"
puts $handle "column_um $column"
puts $handle "decap_offsets_um [join [lmap x $ccg_x {format %.3f [expr {$x - $centre_x}]}] ,]"
puts $handle "rcg_offset_um [format %.3f [expr {$rcg_x - $centre_x}]]"
close $handle
if {$overloads > 0} {
    error "pa_core: $overloads straps or via rows over the kit's electromigration limits"
}

puts "pa_core: [format %.1f $width] x [format %.1f $height] um, area [expr {round($width * $height)}] um2"
save pa_core
gds write pa_core.gds
puts "pa_core: wrote [pwd]/pa_core.gds"
quit -noprompt
