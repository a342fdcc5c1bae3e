# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/follower.tcl

set out [file join [pwd] build layout]
file mkdir $out
cd $out

drc off
cellname create follower
load follower
cellname delete (UNNAMED)
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a rectangle given in heights above the centre line, and its mirror image below
proc twin {layer x1 d1 x2 d2} {
    global yc
    rect $layer $x1 [expr {$yc + $d1}] $x2 [expr {$yc + $d2}]
    rect $layer $x1 [expr {$yc - $d2}] $x2 [expr {$yc - $d1}]
}

# device from the kit's generator at the origin; returns its width and height
proc device {name gencell params} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {double($x2 - $x1)}] [expr {double($y2 - $y1)}]]
}

# the device's bounding box put at x y, then flattened so that the generator's
# cell names, which repeat from one magic run to the next, stay out of build/layout
proc place {name x y {turn ""}} {
    select cell $name
    if {$turn eq "flip"} {upsidedown}
    move to $x $y
    select clear
    flatten -doinplace $name
}

# pitch of the generator's fingers, from the widths of a two- and a three-finger copy
# (one finger alone is drawn narrower)
proc finger_pitch {gencell params} {
    set widths {}
    foreach nf {2 3} {
        lappend widths [lindex [device pitch$nf $gencell [concat $params nf $nf guard 0]] 0]
        select cell pitch$nf
        delete
    }
    return [expr {[lindex $widths 1] - [lindex $widths 0]}]
}

# generator options; the wiring below relies on the guard rings with contacts on
# the VSS side only, on the follower's gate contacts in metal1 and on the tail's in li
set follower {w 10 l 0.15 nf 12 m 1 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100
    viagb 100 viagt 0 viagl 0 viagr 0 topc 1 botc 1 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set tail {w 10 l 0.3 nf 6 m 1 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100
    viagb 100 viagt 0 viagl 0 viagr 0 topc 1 botc 1 poverlap 0 doverlap 1
    diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 0}

# widths in um
set rail 2.0
set vss_rail 2.5
set strap 2.0
set spine 0.5
set bias 0.5
set track 1.0
set column 0.26
set source_strap 0.36
set split 0.15
set gap 0.3

set contact [dict get $sky130::ruleset contact_size]
set diff_surround [dict get $sky130::ruleset diff_surround]
set gate_row [dict get $sky130::ruleset gate_to_polycont]
set ring_inset [expr {$contact / 2 + [dict get $sky130::ruleset sub_surround]}]
set bar [expr {$contact + 0.06}]

# devices and their sizes
set follower_pitch [finger_pitch sky130_fd_pr__nfet_01v8_lvt $follower]
set tail_pitch [finger_pitch sky130_fd_pr__nfet_01v8 $tail]
lassign [device xmsp sky130_fd_pr__nfet_01v8_lvt $follower] follower_w follower_h
lassign [device xmtp sky130_fd_pr__nfet_01v8 $tail] tail_w tail_h

# floorplan: VSS rail on the centre line with the guard rings' VSS sides on its
# edges, the P side above and the N side its mirror image, VDD_BB rails outside
set device_d [expr {$vss_rail / 2 - $ring_inset}]
set rail_d [expr {$device_d + max($follower_h, $tail_h) + $gap}]
set height [expr {2 * ($rail_d + $rail)}]
set yc [expr {$height / 2}]
set spine_x [expr {$strap + 0.5}]
set follower_x [expr {$spine_x + $spine + $gap}]
set tail_x [expr {$follower_x + $follower_w + $gap}]
set bias_x [expr {$tail_x + $tail_w + $gap}]
set width [expr {$bias_x + $bias + $gap}]

place xmsp $follower_x [expr {$yc + $device_d}]
place xmtp $tail_x [expr {$yc + $device_d}]
device xmsn sky130_fd_pr__nfet_01v8_lvt $follower
place xmsn $follower_x [expr {$yc - $device_d - $follower_h}] flip
device xmtn sky130_fd_pr__nfet_01v8 $tail
place xmtn $tail_x [expr {$yc - $device_d - $tail_h}] flip

# device centres (d above the centre line), strip and gate positions
set follower_nf [dict get $follower nf]
set tail_nf [dict get $tail nf]
set follower_cx [expr {$follower_x + $follower_w / 2}]
set tail_cx [expr {$tail_x + $tail_w / 2}]
set follower_d [expr {$device_d + $follower_h / 2}]
set tail_d [expr {$device_d + $tail_h / 2}]
set follower_half [expr {[dict get $follower w] / 2.0 - $diff_surround}]
set tail_half [expr {[dict get $tail w] / 2.0 - $diff_surround}]
set follower_gate [expr {[dict get $follower w] / 2.0 + $gate_row}]
set tail_gate [expr {[dict get $tail w] / 2.0 + $gate_row}]
proc strip {cx pitch nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}
set follower_left [strip $follower_cx $follower_pitch $follower_nf 0]
set follower_right [strip $follower_cx $follower_pitch $follower_nf $follower_nf]
set tail_left [strip $tail_cx $tail_pitch $tail_nf 0]
set tail_right [strip $tail_cx $tail_pitch $tail_nf $tail_nf]

# rails: VSS on the centre line, VDD_BB stitched in metal2 and joined by the strap
rect metal1 0 [expr {$yc - $vss_rail / 2}] $width [expr {$yc + $vss_rail / 2}]
twin metal1 0 $rail_d $width [expr {$rail_d + $rail}]
twin metal2 0 $rail_d [expr {$bias_x - $gap}] [expr {$rail_d + $rail}]
twin via1 0.3 [expr {$rail_d + 0.3}] [expr {$bias_x - $gap - 0.3}] [expr {$rail_d + $rail - 0.3}]
rect metal2 0 0 $strap $height

# follower strips: drains (even) to the VDD_BB plate near the centre line,
# sources (odd) to the BB plate, which runs on over the tail
for {set k 0} {$k <= $follower_nf} {incr k} {
    set x [strip $follower_cx $follower_pitch $follower_nf $k]
    if {$k % 2} {
        set d1 [expr {$follower_d + $split + 0.05}]
        set d2 [expr {$follower_d + $follower_half - 0.05}]
    } else {
        set d1 [expr {$follower_d - $follower_half + 0.05}]
        set d2 [expr {$follower_d - $split - 0.05}]
    }
    twin via1 [expr {$x - $column / 2}] $d1 [expr {$x + $column / 2}] $d2
    twin metal1 [expr {$x - $column / 2}] [expr {$d1 - 0.05}] [expr {$x + $column / 2}] [expr {$d2 + 0.05}]
}
twin metal2 0 [expr {$follower_d - $follower_half}] [expr {$follower_right + 0.18}] [expr {$follower_d - $split}]
twin metal2 [expr {$follower_left + $follower_pitch - 0.18}] [expr {$follower_d + $split}] [expr {$tail_right + 0.3}] [expr {$follower_d + $follower_half}]

# follower gate rows, joined by a spine left of the guard ring
foreach side {-1 1} {
    set d [expr {$follower_d + $side * $follower_gate}]
    twin metal1 $spine_x [expr {$d - $bar / 2}] $follower_right [expr {$d + $bar / 2}]
}
twin metal1 $spine_x [expr {$follower_d - $follower_gate - $bar / 2}] [expr {$spine_x + $spine}] [expr {$follower_d + $follower_gate + $bar / 2}]

# tail drains (odd) to the BB plate along the whole finger
for {set k 1} {$k <= $tail_nf} {incr k 2} {
    set x [strip $tail_cx $tail_pitch $tail_nf $k]
    twin via1 [expr {$x - $column / 2}] [expr {$tail_d - $tail_half + 0.05}] [expr {$x + $column / 2}] [expr {$tail_d + $tail_half - 0.05}]
    twin metal1 [expr {$x - $column / 2}] [expr {$tail_d - $tail_half}] [expr {$x + $column / 2}] [expr {$tail_d + $tail_half}]
}
twin metal2 [expr {$tail_left - 0.3}] [expr {$tail_d - $tail_half}] [expr {$tail_right + 0.3}] [expr {max($tail_d + $tail_half, $follower_d + $follower_half)}]

# tail sources (even) down to the VSS rail in metal1, over the unused lower gate contacts,
# each on a strap wider than the generator's strip because it carries the whole finger's
# current to one end; the apron joins the rail into wide metal1, so it and the straps keep
# 0.28 um from the drains, whose metal1 runs 0.06 past the contacts
set apron [expr {$tail_d - $tail_half - 0.06 - 0.3}]
twin metal1 [expr {$tail_left - $source_strap / 2}] 0 [expr {$tail_right + $source_strap / 2}] $apron
for {set k 0} {$k <= $tail_nf} {incr k 2} {
    set x [strip $tail_cx $tail_pitch $tail_nf $k]
    twin metal1 [expr {$x - $source_strap / 2}] $apron [expr {$x + $source_strap / 2}] [expr {$tail_d + $tail_half}]
}

# tail gates: upper contacts joined in li, out to the VB_SF spine
set d [expr {$tail_d + $tail_gate}]
set x1 [expr {$tail_left + $tail_pitch / 2 - $contact / 2}]
set x2 [expr {$tail_right - $tail_pitch / 2 + $contact / 2}]
twin locali $x1 [expr {$d - $contact / 2}] $x2 [expr {$d + $contact / 2}]
twin mcon $x1 [expr {$d - $contact / 2}] $x2 [expr {$d + $contact / 2}]
twin metal1 [expr {$x1 - 0.06}] [expr {$d - $bar / 2}] [expr {$bias_x + $bias}] [expr {$d + $bar / 2}]
twin metal1 $bias_x [expr {$d - 0.18}] [expr {$bias_x + $bias}] [expr {$d + 0.18}]
twin via1 [expr {$bias_x + 0.12}] [expr {$d - 0.13}] [expr {$bias_x + $bias - 0.12}] [expr {$d + 0.13}]
rect metal2 $bias_x 0 [expr {$bias_x + $bias}] $height

# inputs from the left edge down to the gate spine, outputs from the BB plate to the right edge
set track_d [expr {$follower_d + $follower_half / 2}]
twin metal3 0 [expr {$track_d - $track / 2}] [expr {$spine_x + $spine}] [expr {$track_d + $track / 2}]
twin metal2 $spine_x [expr {$track_d - 0.3}] [expr {$spine_x + $spine}] [expr {$track_d + 0.3}]
foreach cut {via1 via2} {
    twin $cut [expr {$spine_x + 0.05}] [expr {$track_d - 0.2}] [expr {$spine_x + $spine - 0.05}] [expr {$track_d + 0.2}]
}
twin metal3 [expr {$tail_left - 0.1}] [expr {$track_d - $track / 2}] $width [expr {$track_d + $track / 2}]
twin via2 $tail_left [expr {$track_d - 0.4}] $tail_right [expr {$track_d + 0.4}]

# ports, in the order of the subcircuit
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDD_BB metal1 0 [expr {$height - $rail}] $width $height \
    VSS    metal1 0 [expr {$yc - $vss_rail / 2}] $width [expr {$yc + $vss_rail / 2}] \
    INP    metal3 0 [expr {$yc + $track_d - $track / 2}] 0.5 [expr {$yc + $track_d + $track / 2}] \
    INN    metal3 0 [expr {$yc - $track_d - $track / 2}] 0.5 [expr {$yc - $track_d + $track / 2}] \
    BB_P   metal3 [expr {$width - 0.5}] [expr {$yc + $track_d - $track / 2}] $width [expr {$yc + $track_d + $track / 2}] \
    BB_N   metal3 [expr {$width - 0.5}] [expr {$yc - $track_d - $track / 2}] $width [expr {$yc - $track_d + $track / 2}] \
    VB_SF  metal2 $bias_x 0 [expr {$bias_x + $bias}] 0.5] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
writeall force follower
gds write follower.gds
quit -noprompt
