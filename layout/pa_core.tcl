# pa_core layout

# C3 bank size, with one dummy unit at each end
set c3_units 9
set c3_side 11.7
set c3_half [expr {$c3_side / 2.0}]

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
puts "pa_core: drawing with $c3_units C3 units into $out_dir"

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

# Finger geometry of the kit's MOS generator: diffusion between gates,
# guard-ring tap offset past the outer strip, gate contact pad half width
set mos_style {
    sky130_fd_pr__nfet_01v8 {sd 0.33 tap 0.485 pad 0.145}
    sky130_fd_pr__nfet_g5v0d10v5 {sd 0.29 tap 0.585 pad 0.23}
}

# Strap one MOS unit placed at (cx, cy) and return its strip half span and tap offset
#   lower, upper: strip parity (0 even, 1 odd) that each metal2 band contacts
#   gates: rows of gate contacts to join (top, bottom)
#   tap: band that the left guard-ring tap joins, or "stack" for a via up to metal3
#   via2: bands that also get a metal3 sheet
proc strap_mos {kind nf l w cx cy lower upper gates tap via2} {
    global mos_style
    set style [dict get $mos_style $kind]
    set pitch [expr {$l + [dict get $style sd]}]
    set half [expr {$nf / 2.0 * $pitch}]
    set xt [expr {$half + [dict get $style tap]}]
    set pad [dict get $style pad]
    set hw [expr {$w / 2.0}]
    set band(lower) [list [expr {$cy - $hw + 0.15}] [expr {$cy - 0.6}]]
    set band(upper) [list [expr {$cy + 0.6}] [expr {$cy + $hw - 0.15}]]
    set parity(lower) $lower
    set parity(upper) $upper

    # Join the gate pads into a bar on each contacted side
    set gx1 [expr {$cx - $half + $pitch / 2 - $pad}]
    set gx2 [expr {$cx + $half - $pitch / 2 + $pad}]
    if {[lsearch $gates top] >= 0} {
        rect metal1 $gx1 [expr {$cy + $hw + 0.16}] $gx2 [expr {$cy + $hw + 0.56}]
    }
    if {[lsearch $gates bottom] >= 0} {
        rect metal1 $gx1 [expr {$cy - $hw - 0.56}] $gx2 [expr {$cy - $hw - 0.16}]
    }

    # Join the two bars with a run over the right guard ring
    if {[llength $gates] == 2} {
        set gx2 [expr {$cx + $xt + 0.31}]
        rect metal1 $gx1 [expr {$cy + $hw + 0.16}] $gx2 [expr {$cy + $hw + 0.56}]
        rect metal1 $gx1 [expr {$cy - $hw - 0.56}] $gx2 [expr {$cy - $hw - 0.16}]
        rect metal1 [expr {$cx + $xt - 0.09}] [expr {$cy - $hw - 0.56}] $gx2 [expr {$cy + $hw + 0.56}]
    }

    # Strap alternate strips into two metal2 bands
    foreach side {lower upper} {
        lassign $band($side) y1 y2
        rect metal2 [expr {$cx - $half - 0.13}] $y1 [expr {$cx + $half + 0.13}] $y2
        for {set i $parity($side)} {$i <= $nf} {incr i 2} {
            set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        if {[lsearch $via2 $side] >= 0} {
            rect metal3 [expr {$cx - $half - 0.13}] $y1 [expr {$cx + $half + 0.13}] $y2
            for {set i [expr {2 - $parity($side)}]} {$i < $nf} {incr i 2} {
                set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
                rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
            }
        }
    }

    # Tap the left side of the guard ring
    if {$tap eq "stack"} {
        set ty1 [expr {$cy - 1.0}]
        set ty2 [expr {$cy + 1.0}]
    } else {
        lassign $band($tap) ty1 ty2
    }
    rect viali [expr {$cx - $xt - 0.17}] [expr {$ty1 + 0.1}] [expr {$cx - $xt}] [expr {$ty2 - 0.1}]
    rect metal1 [expr {$cx - $xt - 0.6}] [expr {$ty1 + 0.04}] [expr {$cx - $xt + 0.09}] [expr {$ty2 - 0.04}]
    if {$tap eq "stack"} {
        rect metal2 [expr {$cx - $xt - 0.6}] $ty1 [expr {$cx - $xt - 0.05}] $ty2
        rect via1 [expr {$cx - $xt - 0.57}] [expr {$ty1 + 0.1}] [expr {$cx - $xt - 0.08}] [expr {$ty2 - 0.1}]
        rect via2 [expr {$cx - $xt - 0.57}] [expr {$ty1 + 0.1}] [expr {$cx - $xt - 0.08}] [expr {$ty2 - 0.1}]
    } else {
        lassign $band($tap) y1 y2
        rect metal2 [expr {$cx - $xt - 0.25}] $y1 [expr {$cx - $half}] $y2
        rect via1 [expr {$cx - $xt - 0.22}] $y1 [expr {$cx - $xt + 0.06}] $y2
    }
    return [list $half $xt]
}

# Generate the unit devices
puts "pa_core: generating unit devices"
# Keep each strip's first metal on the half under its own band: full-length
# strips of opposite nets would couple about 25 fF per unit into the drain.
set m1_bbox [device pa_core_m1 sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 56 viadrn +40 viasrc -40}]
set m2_bbox [device pa_core_m2 sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 56 viadrn +40 viasrc -40}]
set m3_bbox [device pa_core_m3 sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 52 viadrn -40 viasrc +40}]
set c3_bbox [device pa_core_c3 sky130_fd_pr__cap_mim_m3_1 [list w $c3_side l $c3_side]]
set ccg_bbox [device pa_core_ccg sky130_fd_pr__cap_mim_m3_1 {w 50 l 50}]
set cg3_bbox [device pa_core_cg3 sky130_fd_pr__cap_mim_m3_1 {w 32 l 32}]
set rcg_bbox [device pa_core_rcg sky130_fd_pr__res_high_po_1p41 {w 1.41 l 2.2}]
set rg3_bbox [device pa_core_rg3 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 11}]
set r3_bbox [device pa_core_r3 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 54}]

file delete -force pa_core.mag
load pa_core -silent
box values 0 0 0 0

# Set the floorplan (um) from the capacitor row, the widest part
set ccg_pitch [expr {[lindex $ccg_bbox 2] - [lindex $ccg_bbox 0]}]
set cg3_pitch [expr {[lindex $cg3_bbox 2] - [lindex $cg3_bbox 0]}]
set caps_x 6.0
set cg3_x [expr {$caps_x + 4 * $ccg_pitch + 2.0}]
set rg3_x [expr {$cg3_x + 3 * $cg3_pitch + 2.0}]
set gate3_x [expr {$rg3_x + 2.0}]
set width [g [expr {$gate3_x + 1.5 + 1.0 + 2.5}]]
set column 47.5
set stack_x [g [expr {($width - 6 * $column) / 2}]]
set y_m1 8.0
set y_m2 16.4
set y_drain [expr {$y_m2 + 0.6}]
set y_c3 [expr {$y_drain + 10.7}]
set n3_y1 [expr {$y_c3 + 7.5}]
set n3_y2 [expr {$n3_y1 + 3.0}]
set y_m3 [expr {$n3_y2 + 4.15}]
set vss_y1 [expr {$y_m3 + 4.2}]
set vss_y2 [expr {$y_m3 + 7.2}]

# Ground bus under the stack and ground risers at both edges
rect metal2 0 0 $width 3.0
rect metal3 0 0 $width 3.0
for {set x 0.5} {$x < $width - 3.5} {set x [expr {$x + 4.0}]} {
    rect via2 $x 0.4 [expr {$x + 3.0}] 2.6
}
rect metal3 0 0 2.5 $vss_y2
rect metal3 [expr {$width - 2.5}] 0 $width $vss_y2

# Stack M2 directly above its M1, six columns
puts "pa_core: M1/M2 stack"
for {set k 0} {$k < 6} {incr k} {
    set cx [expr {$stack_x + ($k + 0.5) * $column}]
    place pa_core_m1 $cx $y_m1
    place pa_core_m2 $cx $y_m2
    lassign [strap_mos sky130_fd_pr__nfet_01v8 56 0.15 5 $cx $y_m1 0 1 {top bottom} lower {}] half1 xt1
    lassign [strap_mos sky130_fd_pr__nfet_g5v0d10v5 56 0.5 5 $cx $y_m2 0 1 bottom stack upper] half2 xt2

    # Drop the M1 source band to the ground bus
    rect metal2 [expr {$cx - $xt1 - 0.25}] 1.0 [expr {$cx + $half1 + 0.13}] [expr {$y_m1 - 0.2}]

    # Join the M1 drain band to the M2 source band (mid)
    rect metal2 [expr {$cx - $half1 - 0.13}] [expr {$y_m1 + 0.2}] [expr {$cx + $half1 + 0.13}] [expr {$y_m2 - 0.2}]
    rect metal2 [expr {$cx - $half2 - 0.13}] [expr {$y_m1 + 3.9}] [expr {$cx + $half2 + 0.13}] [expr {$y_m2 - 0.2}]
    if {$k == 0} {
        pin mid metal2 $cx [expr {$y_m1 + 4.5}]
    }

    # Drop the M2 guard-ring tap to the ground bus
    rect metal3 [expr {$cx - $xt2 - 0.6}] 1.0 [expr {$cx - $xt2 - 0.05}] [expr {$y_m2 + 1.0}]

    # Contact the drain bus right over the M2 drain band
    for {set x [expr {$cx - $half2}]} {$x < $cx + $half2 - 3.0} {set x [expr {$x + 4.0}]} {
        rect via3 $x [expr {$y_m2 + 0.7}] [expr {$x + 3.0}] [expr {$y_m2 + 2.25}]
    }
}
set x_last [expr {$stack_x + 5.5 * $column}]

# Tie the six mid nodes together between the rows
rect metal2 [expr {$stack_x + 1.0}] [expr {$y_m1 + 3.9}] [expr {$x_last + $column / 2 - 1.0}] [expr {$y_m2 - 1.5}]

# Run g1 and cg along the row
rect metal1 0 3.0 [expr {$x_last + $xt1 + 0.31}] [expr {$y_m1 - 2.66}]
rect metal1 3.0 [expr {$y_m2 - 3.06}] [expr {$x_last + $half2}] [expr {$y_m2 - 2.66}]
pin g1 metal1 0.5 4.0
pin cg metal1 [expr {$stack_x + 2.0}] [expr {$y_m2 - 2.86}]

# Drain bus over the M2 row, in metal4 only to keep its capacitance low
set drain_x1 [expr {$stack_x + $column / 2 - $half2 - 0.13}]
set drain_x2 [expr {$x_last + $half2 + 0.13}]
rect metal4 $drain_x1 $y_drain $drain_x2 [expr {$y_drain + 4.0}]
pin drain metal4 [expr {$drain_x1 + 1.0}] [expr {$y_drain + 2.0}]

# C3 bank: the equal units abut, so their bottom plates form one n3 plate
puts "pa_core: C3 bank, $c3_units units and 2 dummies"
lassign $c3_bbox cx1 cy1 cx2 cy2
set c3_pitch [expr {$cx2 - $cx1}]
set c3_gap 1.2
set bank [expr {($c3_units + 2) * $c3_pitch + 2 * $c3_gap}]
set bank_x [expr {$width / 2 - $bank / 2}]
for {set i 0} {$i <= $c3_units + 1} {incr i} {
    set x [expr {$bank_x + $c3_pitch * ($i + 0.5) + $c3_gap * (($i > 0) + ($i > $c3_units))}]
    place pa_core_c3 $x $y_c3
    if {$i == 0 || $i == $c3_units + 1} {
        # Short the dummy's plates and tie them to ground
        rect metal4 [expr {$x + $c3_half - 1.55}] [expr {$y_c3 - 1.0}] [expr {$x + $c3_half + 0.85}] [expr {$y_c3 + 1.0}]
        if {$i == 0} {
            rect metal3 1.0 [expr {$y_c3 - $c3_half + 1.05}] [expr {$x - $c3_half + 0.05}] [expr {$y_c3 - 2.0}]
        } else {
            rect metal3 [expr {$x + $c3_half - 0.05}] [expr {$y_c3 - $c3_half + 1.05}] [expr {$width - 1.0}] [expr {$y_c3 - 2.0}]
        }
    } else {
        # Top plate down to the drain bus, bottom plate up to the n3 bus
        rect metal4 [expr {$x - $c3_half - 0.45}] [expr {$y_drain + 3.4}] [expr {$x + $c3_half - 1.05}] [expr {$y_c3 - $c3_half + 1.05}]
        rect metal3 [expr {$x - $c3_half - 0.93}] [expr {$y_c3 + $c3_half - 1.05}] [expr {$x + $c3_half + 0.93}] [expr {$n3_y1 + 0.5}]
    }
}
set bank_x2 [expr {$bank_x + $bank}]

# M3 row, drain band down to the n3 bus and source band up to ground
puts "pa_core: M3 row"
set m3_pitch [expr {ceil([lindex $m3_bbox 2] - [lindex $m3_bbox 0]) + 1.0}]
set m3_x [expr {$width / 2 - 3 * $m3_pitch}]
for {set k 0} {$k < 6} {incr k} {
    set cx [expr {$m3_x + ($k + 0.5) * $m3_pitch}]
    place pa_core_m3 $cx $y_m3
    lassign [strap_mos sky130_fd_pr__nfet_g5v0d10v5 52 0.5 5 $cx $y_m3 1 0 top upper lower] half3 xt3
    for {set x [expr {$cx - $half3 - 0.13}]} {$x < $cx + $half3} {set x [expr {$x + ($half3 + 0.13) / 2}]} {
        rect metal3 $x $n3_y1 [expr {$x + 2.0}] [expr {$y_m3 - 0.6}]
    }
    rect metal3 [expr {$cx + $half3 - 1.87}] $n3_y1 [expr {$cx + $half3 + 0.13}] [expr {$y_m3 - 0.6}]
    rect metal2 [expr {$cx - $xt3 - 0.25}] [expr {$y_m3 + 0.2}] [expr {$cx + $half3 + 0.13}] $vss_y2
    for {set x [expr {$cx - $half3}]} {$x < $cx + $half3 - 2.0} {set x [expr {$x + 3.0}]} {
        rect via2 $x [expr {$vss_y1 + 0.3}] [expr {$x + 2.0}] [expr {$vss_y2 - 0.7}]
    }
}
set m3_first [expr {$m3_x + 0.5 * $m3_pitch}]
set m3_last [expr {$m3_x + 5.5 * $m3_pitch}]
rect metal3 [expr {$m3_first - $half3 - 0.13}] $n3_y1 [expr {$m3_last + $half3 + 0.13}] $n3_y2
rect metal3 0 $vss_y1 $width $vss_y2
pin n3 metal3 [expr {$m3_first}] [expr {($n3_y1 + $n3_y2) / 2}]
pin vss metal3 1.25 8.0

# Run gate3 along the row to its riser on the right
rect metal1 [expr {$m3_first - $half3}] [expr {$y_m3 + 2.66}] [expr {$gate3_x + 1.5}] [expr {$y_m3 + 3.06}]
pin gate3 metal1 [expr {$m3_first}] [expr {$y_m3 + 2.86}]

# Cascode gate decoupling and M3 gate bypass, bottom plates on the ground bus
puts "pa_core: decoupling and bypass capacitors"
set caps_y [expr {$vss_y2 - 0.5}]
set ccg_y [expr {$caps_y - [lindex $ccg_bbox 1]}]
set cg3_y [expr {$caps_y - [lindex $cg3_bbox 1]}]
set ccg_top [expr {$ccg_y + 25.7}]
set cg3_top [expr {$cg3_y + 16.7}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$caps_x + $ccg_pitch * ($i + 0.5)}]
    place pa_core_ccg $x $ccg_y
    rect metal4 [expr {$x - 24.5}] [expr {$ccg_y + 24.0}] [expr {$x + 23.5}] [expr {$ccg_top + 2.0}]
}
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$cg3_x + $cg3_pitch * ($i + 0.5)}]
    place pa_core_cg3 $x $cg3_y
    rect metal4 [expr {$x - 15.5}] [expr {$cg3_y + 14.0}] [expr {$x + 14.5}] [expr {$cg3_top + 2.0}]
}

# Join the decoupling top plates and take them down the left edge to cg
rect metal4 3.0 $ccg_top [expr {$caps_x + 4 * $ccg_pitch - 1.5}] [expr {$ccg_top + 2.0}]
rect metal2 3.0 [expr {$y_m2 - 3.06}] 4.5 [expr {$ccg_top + 2.0}]
rect metal3 3.0 $ccg_top 4.5 [expr {$ccg_top + 2.0}]
rect via1 3.05 [expr {$y_m2 - 3.06}] 4.45 [expr {$y_m2 - 2.66}]
rect via2 3.1 [expr {$ccg_top + 0.1}] 4.4 [expr {$ccg_top + 1.9}]
rect via3 3.1 [expr {$ccg_top + 0.1}] 4.4 [expr {$ccg_top + 1.9}]

# Join the bypass top plates and take them down the right edge to gate3
rect metal4 [expr {$cg3_x + 0.5}] $cg3_top [expr {$gate3_x + 1.5}] [expr {$cg3_top + 2.0}]
rect metal2 $gate3_x [expr {$y_m3 + 2.66}] [expr {$gate3_x + 1.5}] [expr {$cg3_top + 2.0}]
rect metal3 $gate3_x $cg3_top [expr {$gate3_x + 1.5}] [expr {$cg3_top + 2.0}]
rect via1 [expr {$gate3_x + 0.05}] [expr {$y_m3 + 2.66}] [expr {$gate3_x + 1.45}] [expr {$y_m3 + 3.06}]
rect via2 [expr {$gate3_x + 0.1}] [expr {$cg3_top + 0.1}] [expr {$gate3_x + 1.4}] [expr {$cg3_top + 1.9}]
rect via3 [expr {$gate3_x + 0.1}] [expr {$cg3_top + 0.1}] [expr {$gate3_x + 1.4}] [expr {$cg3_top + 1.9}]

# M3 gate resistor: g3 at the top, gate3 at the bottom to the riser
puts "pa_core: bias and gate resistors"
set rg3_y [expr {$caps_y + 15.0}]
place pa_core_rg3 $rg3_x $rg3_y
rect metal1 [expr {$rg3_x - 0.125}] [expr {$rg3_y + 5.6}] [expr {$rg3_x + 0.125}] [expr {$rg3_y + 9.5}]
rect metal1 [expr {$rg3_x - 0.4}] [expr {$rg3_y + 8.9}] [expr {$rg3_x + 0.4}] [expr {$rg3_y + 9.7}]
pin g3 metal1 $rg3_x [expr {$rg3_y + 9.3}]
rect metal1 [expr {$rg3_x - 0.125}] [expr {$rg3_y - 9.5}] [expr {$rg3_x + 0.125}] [expr {$rg3_y - 5.6}]
rect metal1 [expr {$rg3_x - 0.4}] [expr {$rg3_y - 9.7}] [expr {$gate3_x + 1.5}] [expr {$rg3_y - 8.9}]
rect via1 [expr {$gate3_x + 0.05}] [expr {$rg3_y - 9.7}] [expr {$gate3_x + 1.45}] [expr {$rg3_y - 8.9}]

# Cascode gate resistor: vdd at the bottom to the left edge, cg at the top to the riser
set rcg_x [expr {$stack_x - 2.0}]
place pa_core_rcg $rcg_x $y_c3
rect metal1 [expr {$rcg_x - 0.655}] [expr {$y_c3 + 1.1}] [expr {$rcg_x + 0.655}] [expr {$y_c3 + 5.0}]
rect metal1 3.0 [expr {$y_c3 + 4.2}] [expr {$rcg_x + 0.655}] [expr {$y_c3 + 5.0}]
rect via1 3.05 [expr {$y_c3 + 4.2}] 4.45 [expr {$y_c3 + 5.0}]
rect metal1 [expr {$rcg_x - 0.655}] [expr {$y_c3 - 5.0}] [expr {$rcg_x + 0.655}] [expr {$y_c3 - 1.1}]
rect metal1 0 [expr {$y_c3 - 5.0}] [expr {$rcg_x + 0.655}] [expr {$y_c3 - 4.2}]
pin vdd metal1 0.5 [expr {$y_c3 - 4.6}]

# C3-M3 bias resistor, laid flat beside the bank: n3 at the bank end, vb3 at the right edge
set r3_x [expr {$bank_x2 + 3.0 + 29.91}]
set r3_y [expr {$y_c3 + 3.5}]
if {$r3_x + 30.0 > $width - 3.0} {
    error "pa_core: $c3_units C3 units leave no room for the bias resistor beside the bank"
}
place pa_core_r3 $r3_x $r3_y 90
set tx1 [expr {$r3_x - 29.05}]
set tx2 [expr {$r3_x - 27.0}]
rect metal1 $tx1 [expr {$r3_y - 0.4}] $tx2 [expr {$r3_y + 0.4}]
rect metal2 $tx1 [expr {$r3_y - 0.4}] $tx2 [expr {$r3_y + 0.4}]
rect via1 [expr {$tx1 + 0.1}] [expr {$r3_y - 0.3}] [expr {$tx2 - 0.1}] [expr {$r3_y + 0.3}]
rect metal3 $tx1 [expr {$r3_y - 0.4}] $tx2 [expr {$n3_y1 + 0.5}]
rect via2 [expr {$tx1 + 0.1}] [expr {$r3_y - 0.3}] [expr {$tx2 - 0.1}] [expr {$r3_y + 0.3}]
set tx1 [expr {$r3_x + 27.0}]
rect metal1 $tx1 [expr {$r3_y - 0.4}] $width [expr {$r3_y + 0.4}]
pin vb3 metal1 [expr {$width - 0.5}] $r3_y

puts "pa_core: [expr {round($width)}] um wide, area [expr {round($width * ($ccg_top + 2.0))}] um2"
save pa_core
gds write pa_core.gds
puts "pa_core: wrote [pwd]/pa_core.gds"
quit -noprompt
