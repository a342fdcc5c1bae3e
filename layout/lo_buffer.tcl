# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_buffer.tcl

set out [file join [pwd] build layout]
file mkdir $out
cd $out

drc off
cellname create lo_buffer
load lo_buffer
cellname delete (UNNAMED)
units microns

# coordinates to the 5 nm grid, so that sums of sizes keep their widths
proc grid {args} {
    lmap value $args {expr {round($value * 200) / 200.0}}
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[grid $x1 $y1 $x2 $y2]
    paint $layer
}

# contact centred at x y, by the kit's routine, which measures the box in
# internal units
proc via {type x y w h} {
    lassign [grid $x $y] x y
    box values {*}[grid [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
    units internal
    sky130::${type}_draw
    units microns
}

# via1, via2 and via3 arrays over one area, metal1 to metal4
proc stack {x1 y1 x2 y2} {
    foreach level {1 2 3} {
        rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect metal[expr {$level + 1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

# an instance's bounding box put at x y
proc place {name x y} {
    select cell $name
    move to {*}[grid $x $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# device from the kit's generator, placed at x y
proc device {name gencell x y params {turns {}}} {
    global devices
    lappend devices $name
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    foreach turn $turns {{*}$turn}
    return [place $name $x $y]
}

# 0.35 um bias resistor centred on x, its upper end on metal3 out to a
# bottom plate's edge at plate; returns its lower end's centre (the kit's
# contact heads are 2.16 um long)
proc feed {name x y l plate} {
    global res cut
    lassign [device $name sky130_fd_pr__res_high_po_0p35 [expr {$x - 0.175}] $y [concat $res w 0.35 l $l]] x1 y1 x2 y2
    set end [expr {$y2 - 1.08}]
    via via1 $x $end $cut 1.2
    via via2 $x $end 0.28 1.2
    rect metal3 [expr {min($x, $plate) - 0.19}] [expr {$end - 0.65}] [expr {max($x, $plate) + 0.19}] [expr {$end + 0.65}]
    set end [expr {$y1 + 1.08}]
    via via1 $x $end $cut 1.2
    return $end
}

# substrate ring (or a well with its ring), the contact lines on the box edges
proc ring {x1 y1 x2 y2 {kind subconn_guard}} {
    global contact
    lassign [grid $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    units internal
    sky130::${kind}_draw
    units microns
    foreach y [list $y1 $y2] {via mcon [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1 + $contact}] $contact}
    foreach x [list $x1 $x2] {via mcon $x [expr {($y1 + $y2) / 2.0}] $contact [expr {$y2 - $y1 + $contact}]}
}

proc pin {name index layer x1 y1 x2 y2} {
    box values {*}[grid $x1 $y1 $x2 $y2]
    label $name c $layer
    port make $index
}

proc net {name layer x1 y1 x2 y2} {
    box values {*}[grid $x1 $y1 $x2 $y2]
    label $name c $layer
}

# generator options; the straps rely on the contact row of every region and
# on each finger's own gate contact
set pair {w 10 l 0.15 m 1 guard 0 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100
    viagb 0 viagt 0 viagl 0 viagr 0 topc 1 botc 1 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 0}
set tail {w 15 l 0.5 m 1 guard 0 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100
    viagb 0 viagt 0 viagl 0 viagr 0 topc 1 botc 1 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set switch {w 4 l 0.15 m 1 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100
    viagb 0 viagt 0 viagl 0 viagr 0 topc 0 botc 1 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set gate {l 0.15 m 1 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100
    viagb 0 viagt 0 viagl 0 viagr 0 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set res {m 1 nx 1 guard 0 endcov 100 snake 0 full_metal 1 vias 1}
set mim {nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100}

set contact [dict get $sky130::ruleset contact_size]
set pad [expr {$contact / 2 + [dict get $sky130::ruleset poly_surround]}]
set diff_edge [expr {[dict get $sky130::ruleset gate_to_polycont] + $pad}]
set region_edge [expr {$contact / 2 + [dict get $sky130::ruleset diff_surround]}]
set ring_gap [expr {[dict get $sky130::ruleset diff_spacing] + [dict get $sky130::ruleset diff_surround] + $contact / 2}]

# widths in um
set width 70.0
set cx [expr {$width / 2}]
set rail 3.0
set bus 1.6
set strap 0.3
set cut 0.26

# finger pitch of the generator, from the widths of a two- and a three-finger
# copy
proc finger_pitch {params} {
    set widths {}
    foreach nf {2 3} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 pitch$nf {*}$params nf $nf
        select cell pitch$nf
        lassign [box values] x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1}]
        delete
    }
    return [expr {[lindex $widths 1] - [lindex $widths 0]}]
}
set pair_pitch [finger_pitch $pair]
set tail_pitch [finger_pitch $tail]

# input pairs, slots of two fingers sharing a drain, left to right; each
# strip has a dummy at each end
set mi_order {A B B A A B}
set ma_order {A B B A}

# pair strip, flattened into the cell: a metal2 strap on every region, a
# metal3 bus for each net at the given height, each slot's gates bridged in
# poly at the top, A gates on a comb at the contact row and B gates on a comb
# above it
proc strip {name order x0 y0 nets heights} {
    global pair pad diff_edge region_edge strap cut bus
    set n [llength $order]
    set nf [expr {2 * $n + 2}]
    set w [dict get $pair w]
    set l [dict get $pair l]
    lassign [device $name sky130_fd_pr__nfet_01v8 $x0 $y0 [concat $pair nf $nf]] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 2 * $region_edge) / $nf}]
    set bottom [expr {$y0 + $diff_edge}]
    set top [expr {$bottom + $w}]
    set pad_y [expr {$y2 - $pad}]
    set comb_a $pad_y
    set comb_b [expr {$pad_y + 0.55}]

    # regions and their straps
    set regions {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + $region_edge + $j * $pitch}]
        if {$j % 2 == 0 && $j > 0 && $j < $nf} {
            set net [dict get $nets [lindex $order [expr {$j / 2 - 1}]]]
        } else {
            set net [dict get $nets S]
        }
        lappend regions $x $net
        rect metal1 [expr {$x - $cut / 2}] $bottom [expr {$x + $cut / 2}] $top
        rect via1 [expr {$x - $cut / 2}] [expr {$bottom + 0.16}] [expr {$x + $cut / 2}] [expr {$top - 0.16}]
        rect metal2 [expr {$x - $strap / 2}] [expr {$bottom + 0.13}] [expr {$x + $strap / 2}] [expr {$top - 0.13}]
        via via2 $x [dict get $heights $net] 0.28 [expr {$bus - 0.12}]
    }

    # buses over their own regions
    foreach net [dict keys $heights] {
        set xs {}
        foreach {x region} $regions {if {$region eq $net} {lappend xs $x}}
        set y [dict get $heights $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $bus / 2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $bus / 2}]
    }

    # gates and combs
    set pads {A {} B {}}
    for {set s 0} {$s < $n} {incr s} {
        set first [expr {$x0 + $region_edge + (2 * $s + 1.5) * $pitch}]
        set second [expr {$first + $pitch}]
        rect poly $first [expr {$pad_y - $pad}] [expr {$second + $l / 2}] [expr {$pad_y + $pad}]
        via mcon $first $pad_y 0.17 0.17
        set device [lindex $order $s]
        dict lappend pads $device $first
        if {$device eq "A"} {
            via via1 $first $comb_a $cut $cut
        } else {
            rect metal1 [expr {$first - 0.115}] $pad_y [expr {$first + 0.115}] [expr {$comb_b + 0.13}]
            via via1 $first $comb_b $cut $cut
        }
    }
    foreach device {A B} y [list $comb_a $comb_b] {
        set xs [dict get $pads $device]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.15}]
    }

    # dummies tied to the tail
    set left [expr {$x0 + $region_edge}]
    set right [expr {$x0 + $region_edge + $nf * $pitch}]
    rect locali [expr {$left - 0.085}] [expr {$y1 + $pad - 0.085}] [expr {$left + 0.16}] [expr {$bottom + 0.02}]
    rect locali [expr {$right - 0.16}] [expr {$top - 0.02}] [expr {$right + 0.085}] [expr {$pad_y + 0.085}]

    return [dict create regions $regions pitch $pitch bottom $bottom top $top \
        comb_a $comb_a comb_b $comb_b pads $pads x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

# half of a tail device: sources on the even regions counted from its outer
# end, each region's via1 on its own side of the split between the plates,
# and a metal1 bar over the gate contacts
proc tail_half {name nf x0 y0 outer sources split bar} {
    global tail region_edge diff_edge pad cut
    lassign [device $name sky130_fd_pr__nfet_01v8 $x0 $y0 [concat $tail nf $nf]] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 2 * $region_edge) / $nf}]
    set bottom [expr {$y1 + $diff_edge}]
    set top [expr {$bottom + [dict get $tail w]}]
    set regions {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x1 + $region_edge + $j * $pitch}]
        set count [expr {$outer eq "left" ? $j : $nf - $j}]
        set net [expr {$count % 2 == 0 ? "VSS" : "D"}]
        lappend regions $x $net
        rect metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
        if {($net eq "VSS") == ($sources eq "below")} {
            rect via1 [expr {$x - $cut / 2}] [expr {$bottom + 0.3}] [expr {$x + $cut / 2}] [expr {$split - 0.35}]
        } else {
            rect via1 [expr {$x - $cut / 2}] [expr {$split + 0.35}] [expr {$x + $cut / 2}] [expr {$top - 0.3}]
        }
    }
    set bar_y [expr {$bar eq "bottom" ? $y1 + $pad : $y2 - $pad}]
    set first [expr {$x1 + $region_edge + 0.5 * $pitch}]
    set last [expr {$x2 - $region_edge - 0.5 * $pitch}]
    rect metal1 [expr {$first - 0.23}] [expr {$bar_y - 0.115}] [expr {$last + 0.23}] [expr {$bar_y + 0.115}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 bottom $bottom top $top \
        pitch $pitch bar_y $bar_y first $first last $last regions $regions]
}

# floorplan, bottom to top: the quad coupling row, the VDD rail, a channel for
# the bias lines, the CML stage, the VSS rail, the limiting pre-stage, the
# upper VDD rail and the input row
set cq_y 2.6
set cq_gap 4.0
set loq_x 5.25

# quad coupling, CQP turned so that both bottom plate taps face outwards
set cqp [device xcqp sky130_fd_pr__cap_mim_m3_1 0 0 [concat $mim w 22 l 22] sideways]
set cq_w [expr {[lindex $cqp 2] - [lindex $cqp 0]}]
set cq_h [expr {[lindex $cqp 3] - [lindex $cqp 1]}]
place xcqp [expr {$cx - $cq_gap / 2 - $cq_w}] $cq_y
device xcqn sky130_fd_pr__cap_mim_m3_1 [expr {$cx + $cq_gap / 2}] $cq_y [concat $mim w 22 l 22]
set cq_top [expr {$cq_y + $cq_h}]

# loqp and loqn straight down from the bottom plates
foreach side {-1 1} {
    set x [expr {$cx + $side * $loq_x}]
    rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$cq_y + 0.5}]
}

# rqp and rqn in the gap, vb_quad along the bottom edge
rect metal2 0 0.6 [expr {$cx + 1.3}] 1.0
foreach name {xrqp xrqn} side {-1 1} {
    set x [expr {$cx + $side * 1.0}]
    set y [feed $name $x [expr {$cq_y + 1.0}] 1.35 [expr {$cx + $side * ($cq_gap / 2 + 0.5)}]]
    rect metal2 [expr {$x - 0.15}] 0.6 [expr {$x + 0.15}] [expr {$y + 0.52}]
}

# lower VDD rail, metal1 and metal2 stitched
set r1 [expr {$cq_top + 0.6}]
foreach layer {metal1 metal2} {rect $layer 0 $r1 $width [expr {$r1 + $rail}]}
rect via1 0.3 [expr {$r1 + 0.3}] [expr {$width - 0.3}] [expr {$r1 + $rail - 0.3}]

# bias channel
set vb_loin_y [expr {$r1 + $rail + 0.4}]
set vb_lo_y [expr {$vb_loin_y + 0.65}]
rect metal2 0 [expr {$vb_loin_y - 0.15}] [expr {$width - 0.6}] [expr {$vb_loin_y + 0.15}]
rect metal2 0 [expr {$vb_lo_y - 0.15}] [expr {$width - 1.4}] [expr {$vb_lo_y + 0.15}]
set row [expr {$vb_lo_y + 0.9}]

# CML loads, rlp left and rln right, mirror images
set rl_y [expr {$row + 0.6}]
foreach name {xrlp xrln} side {-1 1} {
    set x [expr {$cx + $side * 1.5}]
    lassign [device $name sky130_fd_pr__res_high_po_2p85 [expr {$side < 0 ? $x - 2.85 : $x}] $rl_y [concat $res w 2.85 l 0.51]] x1 y1 x2 y2
    set rl($name) [list $x1 $y1 $x2 $y2]
    rect metal1 [expr {$x1 + 0.02}] $r1 [expr {$x2 - 0.02}] [expr {$y1 + 1.0}]
    stack [expr {$x1 + 0.2}] [expr {$y2 - 1.85}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set rl_top [expr {$rl_y + [lindex $rl(xrlp) 3] - [lindex $rl(xrlp) 1]}]

# CML input pair
set mi_y [expr {$rl_top + 0.9 + 0.85}]
set mi_w [expr {(2 * [llength $mi_order] + 2) * $pair_pitch + 2 * $region_edge}]
set mi_x [expr {$cx - $mi_w / 2}]
set h [expr {double([dict get $pair w])}]
set mi_bottom [expr {$mi_y + $diff_edge}]
set mi_heights [dict create tail [expr {$mi_bottom + $h / 6}] c_p [expr {$mi_bottom + $h / 2}] c_n [expr {$mi_bottom + 5 * $h / 6}]]
set mi [strip xmi $mi_order $mi_x $mi_y {A c_n B c_p S tail} $mi_heights]

# dummy pair beside the strip, each drain on its outer region, gates on a
# lo_slow line under the strip
set md_gap 0.6
set regions [dict get $mi regions]
lassign [device xmd1 sky130_fd_pr__nfet_01v8 0 0 $switch] x1 y1 x2 y2
set md_w [expr {$x2 - $x1}]
foreach name {xmd1 xmd2} side {-1 1} drain {c_p c_n} {
    set x [expr {$side < 0 ? $mi_x - $md_gap - $md_w : [dict get $mi x2] + $md_gap}]
    set md($name) [expr {$side < 0 ? [place $name $x $mi_y] : [device $name sky130_fd_pr__nfet_01v8 $x $mi_y $switch]}]
    lassign $md($name) x1 y1 x2 y2
    set outer [expr {$side < 0 ? $x1 + $region_edge : $x2 - $region_edge}]
    set inner [expr {$side < 0 ? $x2 - $region_edge : $x1 + $region_edge}]
    set md_bottom [expr {$y1 + $diff_edge}]
    set md_top [expr {$md_bottom + [dict get $switch w]}]
    foreach x [list $outer $inner] net [list $drain tail] {
        set y [dict get $mi_heights $net]
        rect metal1 [expr {$x - $cut / 2}] $md_bottom [expr {$x + $cut / 2}] $md_top
        rect via1 [expr {$x - $cut / 2}] [expr {$md_bottom + 0.16}] [expr {$x + $cut / 2}] [expr {$md_top - 0.16}]
        rect metal2 [expr {$x - $strap / 2}] [expr {$md_bottom + 0.13}] [expr {$x + $strap / 2}] [expr {max($md_top - 0.13, $y + $bus / 2)}]
        via via2 $x $y 0.28 [expr {$bus - 0.12}]
    }
    set gate_x [expr {($x1 + $x2) / 2}]
    rect metal1 [expr {$gate_x - 0.145}] [expr {$mi_y - 0.48}] [expr {$gate_x + 0.145}] [expr {$mi_y + 0.28}]
}
set lo_slow_y [expr {$mi_y - 0.34}]
set lo_slow_x [expr {[lindex $md(xmd1) 0] - 0.1}]
rect metal1 [expr {$lo_slow_x - 0.18}] [expr {$lo_slow_y - 0.14}] [expr {([lindex $md(xmd2) 0] + [lindex $md(xmd2) 2]) / 2 + 0.145}] [expr {$lo_slow_y + 0.14}]
via via1 $lo_slow_x $lo_slow_y $cut $cut
via via2 $lo_slow_x $lo_slow_y 0.28 0.28
via via3 $lo_slow_x $lo_slow_y 0.32 0.32
rect metal3 [expr {$lo_slow_x - 0.3}] [expr {$lo_slow_y - 0.25}] [expr {$lo_slow_x + 0.3}] [expr {$lo_slow_y + 0.25}]

# buses out to the dummy pair
foreach net {c_p c_n tail} {
    set y [dict get $mi_heights $net]
    set x1 [expr {$net eq "c_n" ? [lindex $regions 4] - 0.2 : [lindex $md(xmd1) 0] + $region_edge - 0.2}]
    set x2 [expr {$net eq "c_p" ? [lindex $regions 24] + 0.2 : [lindex $md(xmd2) 2] - $region_edge + 0.2}]
    rect metal3 $x1 [expr {$y - $bus / 2}] $x2 [expr {$y + $bus / 2}]
}

# CML tail in two halves beside the pair, each in a substrate ring; the tail
# bus is the strip's lowest so that it meets their drain plates
set mi_ring_x [expr {[lindex $md(xmd1) 0] - $md_gap}]
set r2 [expr {[dict get $mi comb_b] + 0.6}]
set r2_line [expr {$r2 + 0.5}]
set mt_w [expr {10 * $tail_pitch + 2 * $region_edge}]
set mt_y [expr {$row + 0.7}]
set tail_y [dict get $mi_heights tail]
set mt_split [expr {$tail_y + $bus / 2 + 0.35}]
foreach name {xmtl xmtr} side {-1 1} {
    set x0 [expr {$side < 0 ? $mi_ring_x - $ring_gap - $mt_w : 2 * $cx - $mi_ring_x + $ring_gap}]
    set mt($name) [tail_half $name 10 $x0 $mt_y left above $mt_split bottom]
    dict with mt($name) {
        rect metal2 $x1 [expr {$bottom + 0.2}] $x2 [expr {$mt_split - 0.25}]
        rect metal2 $x1 [expr {$mt_split + 0.25}] $x2 $r2
        set x [expr {$side < 0 ? $first : $last}]
        via via1 $x $bar_y $cut $cut
        rect metal2 [expr {$x - 0.15}] [expr {$vb_lo_y - 0.15}] [expr {$x + 0.15}] $bar_y
        set inner [expr {$side < 0 ? $x2 : $x1}]
        set far [expr {$inner + $side * 3.2}]
        rect via2 [expr {min($inner, $far) + 0.2}] [expr {$tail_y - 0.7}] [expr {max($inner, $far) - 0.2}] [expr {$tail_y + 0.7}]
        rect metal3 [expr {min($inner, $far)}] [expr {$tail_y - $bus / 2}] [expr {max($inner, $far)}] [expr {$tail_y + $bus / 2}]
        ring [expr {$x1 - $ring_gap}] $row [expr {$x2 + $ring_gap}] $r2_line
    }
}
rect metal3 [expr {[dict get $mt(xmtl) x2] - 3.2}] [expr {$tail_y - $bus / 2}] [expr {[dict get $mt(xmtr) x1] + 3.2}] [expr {$tail_y + $bus / 2}]

# VSS rail
foreach layer {metal1 metal2} {rect $layer 0 $r2 $width [expr {$r2 + $rail}]}
rect via1 0.3 [expr {$r2 + 0.3}] [expr {$width - 0.3}] [expr {$r2 + $rail - 0.3}]

# c_p and c_n down to their loads and the quad coupling on metal4
foreach name {xrlp xrln} side {-1 1} net {c_p c_n} {
    lassign $rl($name) x1 y1 x2 y2
    set near [expr {$cx + $side * 1.5}]
    set far [expr {$cx + $side * 3.5}]
    set y [dict get $mi_heights $net]
    rect via3 [expr {min($near, $far) + 0.05}] [expr {$y - 0.75}] [expr {max($near, $far) - 0.05}] [expr {$y + 0.75}]
    rect metal4 [expr {min($near, $far)}] [expr {$y2 - 1.95}] [expr {max($near, $far)}] [expr {$y + 0.8}]
    rect metal4 [expr {$x1 + 0.1}] [expr {$y2 - 1.95}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set plate [expr {$cx + $side * 2.5}]
    rect metal4 [expr {min($near, $plate)}] [expr {$cq_top - 1.5}] [expr {max($near, $plate)}] [expr {$y2 - 1.9}]
}

# csl beside the tail, lo_slow to it on metal4
set csl [device xcsl sky130_fd_pr__cap_mim_m3_1 0 0 [concat $mim w 14 l 14] sideways]
set csl_w [expr {[lindex $csl 2] - [lindex $csl 0]}]
set csl_x [expr {[dict get $mt(xmtl) x1] - $ring_gap - 1.2 - $csl_w}]
set csl [place xcsl $csl_x [expr {$row + 0.6}]]
rect metal4 [expr {$csl_x + $csl_w - 1.5}] [expr {$lo_slow_y - 0.2}] $lo_slow_x [expr {$lo_slow_y + 0.2}]

# rsl up the left side to the inverter; its lower end reaches the csl top
# plate from below, clear of the bottom plate's tap
set rsl [device xrsl sky130_fd_pr__res_high_po_0p35 2.3 [expr {$row - 1.3}] [concat $res w 0.35 l 29]]
lassign $rsl x1 y1 x2 y2
set rsl_x [expr {($x1 + $x2) / 2}]
set y [expr {$row - 0.2}]
via via1 $rsl_x $y $cut 0.5
via via2 $rsl_x $y 0.28 0.5
via via3 $rsl_x $y 0.32 0.5
rect metal3 [expr {$rsl_x - 0.25}] [expr {$y - 0.35}] [expr {$rsl_x + 0.25}] [expr {$y + 0.35}]
rect metal4 [expr {$rsl_x - 0.2}] [expr {$y - 0.2}] [expr {$csl_x + 3.0}] [expr {$y + 0.2}]
rect metal4 [expr {$csl_x + 2.0}] [expr {$y - 0.2}] [expr {$csl_x + 3.0}] [expr {[lindex $csl 1] + 1.0}]
set rsl_top [expr {$y2 - 1.08}]

# csl bottom plate up to the VSS rail
set x [expr {$csl_x + $csl_w / 2}]
rect metal3 [expr {$x - 1.0}] [expr {[lindex $csl 3] - 0.5}] [expr {$x + 1.0}] [expr {$r2 + 1.0}]
rect via2 [expr {$x - 0.9}] [expr {$r2 + 0.1}] [expr {$x + 0.9}] [expr {$r2 + 0.9}]

# limiting pre-stage
set ma_y [expr {$r2 + $rail + 0.5}]
set ma_w [expr {(2 * [llength $ma_order] + 2) * $pair_pitch + 2 * $region_edge}]
set ma_x [expr {$cx - $ma_w / 2}]
set ma_bottom [expr {$ma_y + $diff_edge}]
set ma_heights [dict create a_p [expr {$ma_bottom + $h / 6}] a_n [expr {$ma_bottom + $h / 2}] tail_a [expr {$ma_bottom + 5 * $h / 6}]]
set ma [strip xma $ma_order $ma_x $ma_y {A a_n B a_p S tail_a} $ma_heights]
set ma_half 5.0

set mta_w [expr {5 * $tail_pitch + 2 * $region_edge}]
set tail_a_y [dict get $ma_heights tail_a]
set mta_split [expr {$tail_a_y - $bus / 2 - 0.35}]
foreach name {xmtal xmtar} side {-1 1} outer {left right} {
    set x0 [expr {$side < 0 ? $cx - $ma_half - $ring_gap - $mta_w : $cx + $ma_half + $ring_gap}]
    set mt($name) [tail_half $name 5 $x0 $ma_y $outer below $mta_split top]
    dict with mt($name) {
        rect metal2 $x1 [expr {$r2 + $rail}] $x2 [expr {$mta_split - 0.25}]
        rect metal2 $x1 [expr {$mta_split + 0.25}] $x2 [expr {$top - 0.2}]
        set x [expr {$side < 0 ? $first : $last}]
        via via1 $x $bar_y $cut $cut
        set inner [expr {$side < 0 ? $x2 : $x1}]
        set far [expr {$inner + $side * 2.4}]
        rect via2 [expr {min($inner, $far) + 0.2}] [expr {$tail_a_y - 0.7}] [expr {max($inner, $far) - 0.2}] [expr {$tail_a_y + 0.7}]
        ring [expr {$x1 - $ring_gap}] [expr {$r2 + $rail - 0.5}] [expr {$x2 + $ring_gap}] [expr {$y2 + 0.5}]
    }
}
rect metal3 [expr {[dict get $mt(xmtal) x2] - 2.4}] [expr {$tail_a_y - $bus / 2}] [expr {[dict get $mt(xmtar) x1] + 2.4}] [expr {$tail_a_y + $bus / 2}]

# a_p and a_n onto metal4 beside the strip
foreach net {a_p a_n} side {-1 1} {
    set y [dict get $ma_heights $net]
    set near [expr {$cx + $side * 2.95}]
    set far [expr {$cx + $side * 4.55}]
    rect metal3 [expr {min($far, $cx) - 0.05}] [expr {$y - $bus / 2}] [expr {max($far, $cx) + 0.05}] [expr {$y + $bus / 2}]
    rect via3 [expr {min($near, $far)}] [expr {$y - 0.75}] [expr {max($near, $far)}] [expr {$y + 0.75}]
    rect metal4 [expr {min($near, $far) - 0.05}] [expr {$y - 0.8}] [expr {max($near, $far) + 0.05}] [expr {$y + 0.8}]
}

# pre-stage loads, rap left and ran right, mirror images
set ra_y [expr {[dict get $ma comb_b] + 0.75}]
foreach name {xrap xran} side {-1 1} net {a_p a_n} {
    set x [expr {$cx + $side * 1.3}]
    lassign [device $name sky130_fd_pr__res_high_po_2p85 [expr {$side < 0 ? $x - 2.85 : $x}] $ra_y [concat $res w 2.85 l 1.8]] x1 y1 x2 y2
    stack [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y1 + 1.9}]
    set near [expr {$cx + $side * 2.9}]
    set far [expr {$cx + $side * 4.6}]
    rect metal4 [expr {min($near, $far)}] [dict get $ma_heights $net] [expr {max($near, $far)}] [expr {$y1 + 2.0}]
    set ra_top $y2
}
set r3 [expr {$ra_top + 0.4}]
foreach name {xrap xran} side {-1 1} {
    set x [expr {$cx + $side * 2.725}]
    rect metal1 [expr {$x - 1.405}] [expr {$ra_top - 1.0}] [expr {$x + 1.405}] [expr {$r3 + 0.5}]
}

# upper VDD rail
foreach layer {metal1 metal2} {rect $layer 0 $r3 $width [expr {$r3 + 2.0}]}
rect via1 0.3 [expr {$r3 + 0.3}] [expr {$width - 0.3}] [expr {$r3 + 1.7}]

# coupling into the CML gates
set chp [device xchp sky130_fd_pr__cap_mim_m3_1 0 0 [concat $mim w 15.5 l 15.5] sideways]
set ch_w [expr {[lindex $chp 2] - [lindex $chp 0]}]
set ch_y [expr {$r2 + $rail + 0.1}]
set ch_x [expr {[dict get $mt(xmtal) x1] - $ring_gap - 0.95 - $ch_w}]
place xchp $ch_x $ch_y
device xchn sky130_fd_pr__cap_mim_m3_1 [expr {2 * $cx - $ch_x - $ch_w}] $ch_y [concat $mim w 15.5 l 15.5]

# a_p and a_n onto the top plates
foreach net {a_p a_n} side {-1 1} {
    set y [dict get $ma_heights $net]
    set plate [expr {$cx + $side * ($cx - $ch_x - $ch_w + 1.5)}]
    set far [expr {$cx + $side * 4.6}]
    rect metal4 [expr {min($plate, $far)}] [expr {$y - 0.3}] [expr {max($plate, $far)}] [expr {$y + 0.3}]
}

# h_p and h_n from the CML combs onto the bottom plates
foreach comb {comb_a comb_b} side {-1 1} {
    set y [dict get $mi $comb]
    set xs [dict get $mi pads [expr {$side < 0 ? "A" : "B"}]]
    set end [expr {$side < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set x [expr {$cx + $side * ($cx - $mi_ring_x - 0.35)}]
    rect metal2 [expr {min($x, $end) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $end) + 0.15}] [expr {$y + 0.15}]
    via via2 $x $y 0.28 0.28
    set plate [expr {$cx + $side * ($cx - $ch_x - $ch_w + 1.3)}]
    rect metal3 [expr {min($x, $plate) - 0.2}] [expr {$y - 0.4}] [expr {max($x, $plate) + 0.2}] [expr {$y + 0.4}]
    rect metal3 [expr {$plate - 0.5}] [expr {$y - 0.4}] [expr {$plate + 0.5}] [expr {$ch_y + 1.0}]
}

# rhp and rhn
foreach name {xrhp xrhn} side {-1 1} {
    set feed_x($name) [expr {$cx + $side * ($cx - $ch_x + 1.2)}]
    set feed_y($name) [feed $name $feed_x($name) [expr {$ch_y + 0.4}] 3.85 [expr {$cx + $side * ($cx - $ch_x - 0.5)}]]
}

# g_p and g_n up between the pre-stage loads
set y [dict get $ma comb_b]
rect metal2 [expr {[tcl::mathfunc::max {*}[dict get $ma pads B]] - 0.15}] [expr {$y - 0.15}] [expr {$cx + 0.85}] [expr {$y + 0.15}]
via via2 [expr {$cx - 0.7}] [dict get $ma comb_a] 0.28 0.28
via via2 [expr {$cx + 0.7}] $y 0.28 0.28
set b3 [expr {$r3 + 2.6}]
rect metal3 [expr {$cx - 1.0}] [dict get $ma comb_a] [expr {$cx - 0.4}] [expr {$b3 + 1.1}]
rect metal3 [expr {$cx + 0.4}] $y [expr {$cx + 1.0}] [expr {$b3 + 1.1}]
rect metal3 [expr {$cx - 3.5}] [expr {$b3 + 0.3}] [expr {$cx - 0.4}] [expr {$b3 + 1.1}]
rect metal3 [expr {$cx + 0.4}] [expr {$b3 + 0.3}] [expr {$cx + 3.5}] [expr {$b3 + 1.1}]

# input coupling and termination
set cip [device xcip sky130_fd_pr__cap_mim_m3_1 0 0 [concat $mim w 15.5 l 15.5] sideways]
place xcip [expr {$cx - 3.0 - $ch_w}] $b3
device xcin sky130_fd_pr__cap_mim_m3_1 [expr {$cx + 3.0}] $b3 [concat $mim w 15.5 l 15.5]
set height [expr {$b3 + [lindex $chp 3] - [lindex $chp 1] + 0.6}]
lassign [device xrt sky130_fd_pr__res_high_po_5p73 0 0 [concat $res w 5.73 l 0.51] {{clockwise 90}}] x1 y1 x2 y2
set rt_w [expr {$x2 - $x1}]
set rt_h [expr {$y2 - $y1}]
set rt_y [expr {$b3 + 2.2}]
place xrt [expr {$cx - $rt_w / 2}] $rt_y

# lo_p and lo_n from the top edge
foreach side {-1 1} {
    set x1 [expr {$cx + $side * 1.8}]
    set x2 [expr {$cx + $side * 0.9}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    rect metal3 $xa [expr {$rt_y + 0.8}] $xb $height
    rect metal2 [expr {$xa + 0.05}] [expr {$rt_y + 0.85}] [expr {$xb - 0.05}] [expr {$rt_y + $rt_h - 0.85}]
    rect via1 [expr {$xa + 0.1}] [expr {$rt_y + 1.0}] [expr {$xb - 0.1}] [expr {$rt_y + $rt_h - 1.0}]
    rect via2 [expr {$xa + 0.1}] [expr {$rt_y + 1.0}] [expr {$xb - 0.1}] [expr {$rt_y + $rt_h - 1.0}]
    set y [expr {$height - 3.0}]
    rect via3 [expr {$xa + 0.1}] [expr {$y - 0.4}] [expr {$xb - 0.1}] [expr {$y + 0.4}]
    set plate [expr {$cx + $side * 5.0}]
    rect metal4 [expr {min($plate, $xa)}] [expr {$y - 0.5}] [expr {max($plate, $xb)}] [expr {$y + 0.5}]
}

# rip and rin
foreach name {xrip xrin} side {-1 1} {
    set feed_x($name) [expr {$cx + $side * (3.0 + $ch_w + 1.2)}]
    set feed_y($name) [feed $name $feed_x($name) [expr {$b3 + 0.5}] 3.85 [expr {$cx + $side * (3.0 + $ch_w - 0.5)}]]
}

# enable inverter, its gate contacts facing
set inv_x 3.8
set offset [expr {[dict get $gate l] / 2 + [dict get $sky130::ruleset gate_to_diffcont]}]
set to_gate [dict get $sky130::ruleset gate_to_polycont]
set y [expr {$rsl_top + 0.9}]
foreach kind {minn minp} cell {nfet_01v8 pfet_01v8} w {0.5 1} contacts {{topc 1 botc 0} {topc 0 botc 1}} draw {subconn_guard nwell} {
    lassign [device x$kind sky130_fd_pr__$cell $inv_x $y [concat $gate w $w $contacts]] x1 y1 x2 y2
    set ring_box($kind) [list [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}]]
    ring {*}$ring_box($kind) $draw
    set gate_x [expr {($x1 + $x2) / 2}]
    set gate_y($kind) [expr {$kind eq "minn" ? $y2 - $pad : $y1 + $pad}]
    set mid($kind) [expr {$gate_y($kind) + ($kind eq "minn" ? -1 : 1) * ($to_gate + $w / 2.0)}]
    rect locali [expr {$x1 - $ring_gap}] [expr {$mid($kind) - 0.125}] [expr {$gate_x - $offset}] [expr {$mid($kind) + 0.125}]
    via via1 [expr {$gate_x + $offset}] $mid($kind) $cut $cut
    via via2 [expr {$gate_x + $offset}] $mid($kind) 0.28 0.28
    via via1 $gate_x $gate_y($kind) $cut $cut
    set y [expr {$y2 + 2 * $ring_gap + 1.0}]
}
set drain [expr {$gate_x + $offset}]
rect metal2 [expr {$gate_x - 0.13}] $gate_y(minn) [expr {$gate_x + 0.13}] $gate_y(minp)
set en_y [expr {($gate_y(minn) + $gate_y(minp)) / 2}]
rect metal2 0 [expr {$en_y - 0.15}] [expr {$gate_x + 0.13}] [expr {$en_y + 0.15}]
rect metal3 [expr {$drain - 0.19}] [expr {$rsl_top - 0.2}] [expr {$drain + 0.19}] [expr {$mid(minp) + 0.17}]
rect metal3 [expr {$rsl_x - 0.19}] [expr {$rsl_top - 0.2}] [expr {$drain + 0.19}] [expr {$rsl_top + 0.2}]
via via1 $rsl_x $rsl_top $cut 0.6
via via2 $rsl_x $rsl_top 0.28 0.6
rect metal1 [expr {$gate_x - 0.3}] [expr {$r2 + $rail - 0.5}] [expr {$gate_x + 0.3}] [lindex $ring_box(minn) 1]
rect metal1 [expr {$gate_x - 0.3}] [lindex $ring_box(minp) 3] [expr {$gate_x + 0.3}] [expr {$r3 + 0.5}]

# bias lanes up both sides, and the VDD spine; vb_lo passes above the
# coupling capacitors to keep off h_p and h_n
set mta_bar [dict get $mt(xmtal) bar_y]
foreach side {-1 1} feeds {{xrhp xrip} {xrhn xrin}} {
    set loin [expr {$side < 0 ? 0.6 : $width - 3.6}]
    set lo [expr {$side < 0 ? 1.4 : $width - 2.8}]
    rect metal3 [expr {$loin - 0.2}] [expr {$vb_loin_y - 0.2}] [expr {$loin + 0.2}] [expr {$feed_y([lindex $feeds 1]) + 0.2}]
    via via2 $loin $vb_loin_y 0.28 0.28
    set y [expr {$mta_bar + 0.9}]
    rect metal3 [expr {$lo - 0.2}] [expr {$vb_lo_y - 0.2}] [expr {$lo + 0.2}] [expr {$y + 0.2}]
    via via2 $lo $vb_lo_y 0.28 0.28
    via via2 $lo $y 0.28 0.28
    set bar [dict get $mt([expr {$side < 0 ? "xmtal" : "xmtar"}]) [expr {$side < 0 ? "first" : "last"}]]
    rect metal2 [expr {min($lo, $bar) - 0.15}] [expr {$y - 0.15}] [expr {max($lo, $bar) + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$bar - 0.15}] $mta_bar [expr {$bar + 0.15}] $y
    foreach name $feeds {
        set x $feed_x($name)
        set y $feed_y($name)
        via via2 $loin $y 0.28 0.28
        rect metal2 [expr {min($loin, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($loin, $x) + 0.15}] [expr {$y + 0.15}]
    }
}
rect metal3 [expr {$width - 2.2}] $r1 [expr {$width - 0.3}] [expr {$r3 + 2.0}]
rect via2 [expr {$width - 2.1}] [expr {$r1 + 0.2}] [expr {$width - 0.4}] [expr {$r1 + $rail - 0.2}]
rect via2 [expr {$width - 2.1}] [expr {$r3 + 0.2}] [expr {$width - 0.4}] [expr {$r3 + 1.8}]

# ports, in the order of the subcircuit
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDD metal1 0 $r1 $width [expr {$r1 + $rail}] \
    VSS metal1 0 $r2 $width [expr {$r2 + $rail}] \
    LO_P metal3 [expr {$cx - 1.8}] [expr {$height - 0.5}] [expr {$cx - 0.9}] $height \
    LO_N metal3 [expr {$cx + 0.9}] [expr {$height - 0.5}] [expr {$cx + 1.8}] $height \
    LOQP metal3 [expr {$cx - $loq_x - 0.5}] 0 [expr {$cx - $loq_x + 0.5}] 0.5 \
    LOQN metal3 [expr {$cx + $loq_x - 0.5}] 0 [expr {$cx + $loq_x + 0.5}] 0.5 \
    EN_LO metal2 0 [expr {$en_y - 0.15}] 0.5 [expr {$en_y + 0.15}] \
    VB_LOIN metal2 0 [expr {$vb_loin_y - 0.15}] 0.5 [expr {$vb_loin_y + 0.15}] \
    VB_LO metal2 0 [expr {$vb_lo_y - 0.15}] 0.5 [expr {$vb_lo_y + 0.15}] \
    VB_QUAD metal2 0 0.6 0.5 1.0] {
    pin $name $index $layer $x1 $y1 $x2 $y2
    incr index
}

# probed nets, labelled here so the extraction keeps their names
foreach name {c_p c_n} {
    set y [dict get $mi_heights $name]
    net $name metal3 [expr {$cx - 0.5}] [expr {$y - 0.5}] [expr {$cx + 0.5}] [expr {$y + 0.5}]
}

# cell outline
box values 0 0 $width [grid $height]
property FIXED_BBOX [box values]

# every device flattened into the cell, because the generator's cell names
# repeat from one magic run to the next and would overwrite other blocks' cells
foreach name $devices {flatten -doinplace $name}

select top cell
writeall force lo_buffer
gds write lo_buffer.gds
quit -noprompt
