# sizes
set unit_w 10
set unit_l 0.15
set rf_units 14        ;# per RF device, drawn as fingers in drain-sharing pairs
set quad_units 4       ;# per switch device; an even count gives an exact common centroid

set pitch 0.48         ;# the generator's finger pitch at L = 0.15 with shared contacts

# tracks and buses, as offsets from a row's centre line; they must stay inside +-unit_w/2
set track_w 0.5
set out_track 4.2
set riser_outer 2.6
set riser_inner 1.0
set rf_bus_vss {-4.0 -1.0}
set rf_bus_low {0.6 1.6}
set rf_bus_high {2.6 3.6}
set margin 0.5

# generator geometry at W = unit_w, from the row centre
set half [expr {$unit_w / 2.0}]
set pad_y [expr {$half + 0.275}]
set ring_y [expr {$half + 0.785}]
set ring_gap 0.57      ;# end region centre to tap ring centre, as in the kit's guard ring
set break_gap 0.8      ;# quad end region to dummy finger across a diffusion break

units internal
load gilbert -silent

# drawing helpers; coordinates are local to the current frame
set frame {0 0 0}

proc set_frame {x y transpose} {
    global frame
    set frame [list $x $y $transpose]
}

proc to_cell {x y} {
    global frame
    lassign $frame fx fy transpose
    if {$transpose} {return [list [expr {$fx + $y}] [expr {$fy + $x}]]}
    return [list [expr {$fx + $x}] [expr {$fy + $y}]]
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [to_cell $x1 $y1] ax ay
    lassign [to_cell $x2 $y2] bx by
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

proc grown {layer x1 y1 x2 y2 axis amount} {
    if {$axis eq "x"} {
        rect $layer [expr {$x1 - $amount}] $y1 [expr {$x2 + $amount}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $amount}] $x2 [expr {$y2 + $amount}]
    }
}

# the extra 0.05 of each metal goes along the wire it lands on
proc via1 {x y width height m1_axis m2_axis} {
    set dx [expr {max($width, 0.26) / 2}]
    set dy [expr {max($height, 0.26) / 2}]
    set box [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
    rect via1 {*}$box
    grown metal1 {*}$box $m1_axis 0.05
    grown metal2 {*}$box $m2_axis 0.05
}

proc via2 {x y} {
    set box [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    rect via2 {*}$box
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc nfet {name nf x y {flip 0}} {
    global unit_w unit_l frame
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $unit_w l $unit_l nf $nf guard 0
    select cell $name
    if {$flip} {sideways}
    if {[lindex $frame 2]} {
        clockwise 90
        upsidedown
    }
    select clear
    select cell $name
    lassign [to_cell $x $y] cx cy
    set bounds [box values]
    set dx [expr {$cx - [magic::i2u [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]}]
    set dy [expr {$cy - [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]}]
    if {abs($dx) > 0.001} {move e [um $dx]}
    if {abs($dy) > 0.001} {move n [um $dy]}
    flatten -doinplace
    select clear
}

# substrate tap ring on contact centre lines, with metal1 over it
proc tap_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        set along [expr {$ax == $bx ? "y" : "x"}]
        set box [list [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]]
        rect psubdiff {*}$box
        rect locali {*}$box
        grown metal1 {*}$box [expr {$along eq "x" ? "y" : "x"}] 0.03
        grown metal1 {*}$box $along 0.03
        grown psubdiffcont {*}$box $along -0.48
        grown mcon {*}$box $along -0.54
    }
    rect pwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    set_frame 0 0 0
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# rf pair order: mirror-swapped halves whose centroids meet, with dummy slots at the centre when needed
proc centroid_order {pairs} {
    for {set centre 0} {$centre < 4} {incr centre} {
        set best {}
        set best_runs 1000
        for {set mask 0} {$mask < (1 << $pairs)} {incr mask} {
            set left {}
            set balance 0.0
            for {set s 0} {$s < $pairs} {incr s} {
                set distance [expr {(2 * $pairs + $centre - 1) / 2.0 - $s}]
                if {($mask >> $s) & 1} {
                    lappend left A
                    set balance [expr {$balance + $distance}]
                } else {
                    lappend left B
                    set balance [expr {$balance - $distance}]
                }
            }
            if {abs($balance) > 1e-6} continue
            set right {}
            foreach device [lreverse $left] {lappend right [expr {$device eq "A" ? "B" : "A"}]}
            set order [concat $left [lrepeat $centre D] $right]
            set runs 0
            for {set i 1} {$i < [llength $order]} {incr i} {
                if {[lindex $order $i] eq [lindex $order $i-1] && [lindex $order $i] ne "D"} {incr runs}
            }
            if {$runs < $best_runs} {
                set best $order
                set best_runs $runs
            }
        }
        if {$best ne {}} {return $best}
    }
    error "no common-centroid order for $pairs pairs"
}

if {$rf_units % 2} {error "rf_units must be even: the RF fingers are drawn in drain-sharing pairs"}
set rf_order [centroid_order [expr {$rf_units / 2}]]
set rf_slots [llength $rf_order]
set rf_fingers [expr {2 * $rf_slots + 2}]
set rf_ring_x [expr {$rf_fingers / 2 * $pitch + $ring_gap}]

set quad_fingers [expr {4 * $quad_units}]
set quad_ring_x [expr {2 * $quad_units * $pitch + $break_gap + $pitch / 2 + $ring_gap}]

# floorplan; the rf row sits on the cell's horizontal centre line, over a VSS plane
set centre_x [expr {$rf_ring_x + 0.265 + $margin}]
set cell_w [expr {2 * $centre_x}]
set rf_y [expr {$ring_y + 2 * $quad_ring_x + 0.265}]
set quad_y [expr {$rf_y + $ring_y + $quad_ring_x}]
set cell_h [expr {2 * $rf_y}]
set feed_y [expr {$ring_y + 0.215}]

# rf row
set_frame $centre_x $rf_y 0
nfet rf_row $rf_fingers 0 0
tap_ring -$rf_ring_x -$ring_y $rf_ring_x $ring_y

proc rf_finger {i} {
    global rf_fingers pitch
    return [expr {($i - ($rf_fingers - 1) / 2.0) * $pitch}]
}
proc rf_region {j} {
    global rf_fingers pitch
    return [expr {($j - $rf_fingers / 2.0) * $pitch}]
}

# end dummies: gate pads tied to the source strips beside them
set x [rf_finger 0]
rect metal1 [expr {$x - 0.355}] -[expr {$pad_y + 0.115}] [expr {$x + 0.355}] -[expr {$half - 0.1}]
set x [rf_finger [expr {$rf_fingers - 1}]]
rect metal1 [expr {$x - 0.355}] [expr {$half - 0.1}] [expr {$x + 0.355}] [expr {$pad_y + 0.115}]

# slots: RFP finger pairs bridged and contacted at the bottom, RFN at the top; idle pads widened to the metal1 minimum area
set comb_end 0
set drains {}
for {set s 0} {$s < $rf_slots} {incr s} {
    set xa [rf_finger [expr {1 + 2 * $s}]]
    set xb [rf_finger [expr {2 + 2 * $s}]]
    set xd [rf_region [expr {2 + 2 * $s}]]
    switch [lindex $rf_order $s] {
        A {
            rect poly [expr {$xa - 0.075}] -[expr {$pad_y + 0.165}] $xb -[expr {$pad_y - 0.165}]
            via1 $xb -$pad_y 0.26 0.26 x x
            rect metal1 [expr {$xa - 0.18}] [expr {$pad_y - 0.13}] [expr {$xa + 0.18}] [expr {$pad_y + 0.13}]
            set comb_end [expr {max($comb_end, $xb)}]
            lappend drains $xd xp
        }
        B {
            rect poly $xa [expr {$pad_y - 0.165}] [expr {$xb + 0.075}] [expr {$pad_y + 0.165}]
            via1 $xa $pad_y 0.26 0.26 x x
            rect metal1 [expr {$xb - 0.18}] -[expr {$pad_y + 0.13}] [expr {$xb + 0.18}] -[expr {$pad_y - 0.13}]
            set comb_end [expr {max($comb_end, $xa)}]
            lappend drains $xd xn
        }
        D {
            rect metal1 [expr {$xd - 0.595}] [expr {$half - 0.1}] [expr {$xd + 0.115}] [expr {$pad_y + 0.115}]
            rect metal1 [expr {$xd - 0.115}] -[expr {$pad_y + 0.115}] [expr {$xd + 0.595}] -[expr {$half - 0.1}]
        }
    }
}
set comb_end [expr {$comb_end + 0.18}]
rect metal2 -$centre_x -[expr {$pad_y + 0.18}] $comb_end -[expr {$pad_y - 0.18}]
rect metal2 -$centre_x [expr {$pad_y - 0.18}] $comb_end [expr {$pad_y + 0.18}]

# sources and the source bus, tied to the ring at both ends
lassign $rf_bus_vss y1 y2
rect metal2 -$rf_ring_x $y1 $rf_ring_x $y2
for {set j 1} {$j < $rf_fingers} {incr j 2} {
    via1 [rf_region $j] [expr {($y1 + $y2) / 2}] 0.26 [expr {$y2 - $y1}] y x
}
foreach x [list [rf_region 0] [rf_region $rf_fingers] -$rf_ring_x $rf_ring_x] {
    via1 $x [expr {($y1 + $y2) / 2}] 0.26 [expr {$y2 - $y1}] y x
}

# drain buses: left half xp low and xn high, right half the mirror image
set left_end [expr {[rf_region 2] - 0.13}]
set inner_end [expr {[rf_region $rf_units] + 0.13}]
foreach bus [list $rf_bus_low $rf_bus_high] {
    rect metal2 $left_end [lindex $bus 0] $inner_end [lindex $bus 1]
    rect metal2 [expr {-$inner_end}] [lindex $bus 0] [expr {-$left_end}] [lindex $bus 1]
}
foreach {x net} $drains {
    set bus [expr {($x < 0) == ($net eq "xp") ? $rf_bus_low : $rf_bus_high}]
    via1 $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}] 0.26 [expr {[lindex $bus 1] - [lindex $bus 0]}] y x
}

# risers to the quad: xp at -outer and +inner, xn at +outer and -inner
foreach {x bus} [list -$riser_outer $rf_bus_low $riser_outer $rf_bus_low -$riser_inner $rf_bus_high $riser_inner $rf_bus_high] {
    set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}]
    via2 $x $y
    via2 $x $feed_y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $feed_y
}

# quad, drawn with fingers across the cell: local x runs up the cell, local y to the right
set_frame $centre_x $quad_y 1

proc quad_finger {m} {
    global quad_fingers pitch
    return [expr {($m - ($quad_fingers - 1) / 2.0) * $pitch}]
}
proc quad_region {j} {
    global quad_fingers pitch
    return [expr {($j - $quad_fingers / 2.0) * $pitch}]
}

# the walk xp-M3-OUTP-M6-xn-M5-OUTN-M4 alternates LOQP and LOQN, so every LOQP pad is on one side
set cycle_net {xp OUTP xn OUTN}
set cycle_gate {LOQP LOQN LOQP LOQN}
if {$quad_units % 2 == 0} {
    # two mirrored halves meeting at an xp region, so each device is symmetric about the centre
    nfet quad_left [expr {2 * $quad_units}] -[expr {$quad_units * $pitch}] 0
    nfet quad_right [expr {2 * $quad_units}] [expr {$quad_units * $pitch}] 0 1
    set xa [quad_finger [expr {2 * $quad_units - 1}]]
    set xb [quad_finger [expr {2 * $quad_units}]]
    rect poly $xa [expr {$pad_y - 0.165}] $xb [expr {$pad_y + 0.165}]
    rect locali $xa [expr {$pad_y - 0.085}] $xb [expr {$pad_y + 0.085}]
    rect metal1 $xa [expr {$pad_y - 0.13}] $xb [expr {$pad_y + 0.13}]
} else {
    nfet quad_core $quad_fingers 0 0
}
set region_net {}
for {set j 0} {$j <= $quad_fingers} {incr j} {
    set k [expr {$quad_units % 2 == 0 && $j > 2 * $quad_units ? $quad_fingers - $j : $j}]
    lappend region_net [lindex $cycle_net [expr {$k % 4}]]
}
set dummy_x [expr {2 * $quad_units * $pitch + $break_gap}]
nfet quad_dummy_low 1 -$dummy_x 0
nfet quad_dummy_high 1 $dummy_x 0
tap_ring -$quad_ring_x -$ring_y $quad_ring_x $ring_y

# dummies: strips and both gate pads on the ring
foreach x [list -$dummy_x $dummy_x] side {-1 1} {
    rect metal1 [expr {$x - 0.355}] [expr {$half - 0.1}] [expr {$x + 0.355}] [expr {$pad_y + 0.115}]
    rect metal1 [expr {$x - 0.355}] -[expr {$pad_y + 0.115}] [expr {$x + 0.355}] -[expr {$half - 0.1}]
    rect metal1 [expr {$x + $side * 0.24}] -1.0 [expr {$side * $quad_ring_x}] 1.0
}

# LO combs: LOQP along the left edge of the fingers, LOQN along the right
set feed_x [expr {$feed_y - $ring_y - $quad_ring_x}]
set last [expr {[quad_finger [expr {$quad_fingers - 1}]] + 0.18}]
for {set m 0} {$m < $quad_fingers} {incr m} {
    set k [expr {$quad_units % 2 == 0 && $m >= 2 * $quad_units ? $quad_fingers - 1 - $m : $m}]
    set side [expr {[lindex $cycle_gate [expr {$k % 4}]] eq "LOQP" ? -1 : 1}]
    via1 [quad_finger $m] [expr {$side * $pad_y}] 0.26 0.26 x x
}
foreach side {-1 1} {
    set y [expr {$side * $pad_y}]
    rect metal2 [expr {$feed_x - 0.2}] [expr {$y - 0.18}] $last [expr {$y + 0.18}]
    via2 $feed_x $y
}

# tracks across the quad: outputs up to the top edge, xp and xn down to the rf risers
set top_x [expr {$cell_h - $quad_y}]
set first [expr {[quad_region 0] - 0.2}]
set end [expr {[quad_region $quad_fingers] + 0.2}]
foreach {y net} [list -$out_track OUTP $out_track OUTN -$riser_outer xp $riser_inner xp $riser_outer xn -$riser_inner xn] {
    set half_track [expr {$track_w / 2}]
    if {[string match OUT* $net]} {
        rect metal2 $first [expr {$y - $half_track}] $top_x [expr {$y + $half_track}]
    } else {
        rect metal2 [expr {$feed_x - 0.2}] [expr {$y - $half_track}] $end [expr {$y + $half_track}]
        via2 $feed_x $y
    }
    for {set j 0} {$j <= $quad_fingers} {incr j} {
        if {[lindex $region_net $j] eq $net} {via1 [quad_region $j] $y 0.26 $track_w y x}
    }
}

# VSS plane under the rf row, LO feeds up through it on metal3
# the plane stops short of the ring and joins it with narrow straps, to keep wide-metal spacing from the gate pads
set_frame 0 0 0
set plane_top [expr {$rf_y - $ring_y - 0.6}]
rect metal1 0 0 $cell_w $plane_top
foreach x [list [expr {1.0 - $rf_ring_x}] -2.0 2.0 [expr {$rf_ring_x - 1.0}]] {
    rect metal1 [expr {$centre_x + $x - 0.5}] $plane_top [expr {$centre_x + $x + 0.5}] [expr {$rf_y - $ring_y}]
}
rect metal2 0 0 $cell_w 2.0
rect via1 0.3 0.3 [expr {$cell_w - 0.3}] 1.7
foreach side {-1 1} {
    set x [expr {$centre_x + $side * $pad_y}]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$rf_y + $feed_y}]
}

# ports, in the order of the schematic's subcircuit
set lo_left [expr {$centre_x - $pad_y}]
set lo_right [expr {$centre_x + $pad_y}]
set out_left [expr {$centre_x - $out_track}]
set out_right [expr {$centre_x + $out_track}]
set rf_low [expr {$rf_y - $pad_y}]
set rf_high [expr {$rf_y + $pad_y}]
pin RFP metal2 0 [expr {$rf_low - 0.18}] 0.5 [expr {$rf_low + 0.18}] 1
pin RFN metal2 0 [expr {$rf_high - 0.18}] 0.5 [expr {$rf_high + 0.18}] 2
pin LOQP metal3 [expr {$lo_left - 0.2}] 0 [expr {$lo_left + 0.2}] 0.5 3
pin LOQN metal3 [expr {$lo_right - 0.2}] 0 [expr {$lo_right + 0.2}] 0.5 4
pin OUTP metal2 [expr {$out_left - 0.25}] [expr {$cell_h - 0.5}] [expr {$out_left + 0.25}] $cell_h 5
pin OUTN metal2 [expr {$out_right - 0.25}] [expr {$cell_h - 0.5}] [expr {$out_right + 0.25}] $cell_h 6
pin VSS metal1 0 0 $cell_w 2.0 7
set bus_x [expr {$centre_x + $left_end}]
pin xp metal2 $bus_x [expr {$rf_y + [lindex $rf_bus_low 0]}] [expr {$bus_x + 0.5}] [expr {$rf_y + [lindex $rf_bus_low 1]}] 8
pin xn metal2 $bus_x [expr {$rf_y + [lindex $rf_bus_high 0]}] [expr {$bus_x + 0.5}] [expr {$rf_y + [lindex $rf_bus_high 1]}] 9

save build/layout/gilbert
quit -noprompt
