# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

set out [file join [pwd] build layout]
file mkdir $out
cd $out

drc off
cellname create bias
load bias
cellname delete (UNNAMED)
units internal

# coordinates in um, rounded to the 5 nm grid
proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc microns {values} {
    lmap value $values {magic::i2u $value}
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cut drawn by the kit's helper, which adds the metal enclosures
proc via {type x y {w 0} {h 0}} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28} $type]
    set w [expr {max($w, $least)}]
    set h [expr {max($h, $least)}]
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
    sky130::${type}_draw
}

# device from the kit's generator, returning its size
# It waits off the drawing until it is placed, because an unplaced cell inside
# a placed device's box would spoil the read-back below.
proc device {name gencell params {turn ""}} {
    global sizes
    if {[info exists sizes($name)]} {return $sizes($name)}
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    if {$turn ne ""} {clockwise $turn}
    move to -200um -200um
    select cell $name
    lassign [microns [box values]] x1 y1 x2 y2
    set sizes($name) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
    return $sizes($name)
}

# device's box put at x y and flattened, with a transistor's regions, gates,
# diffusion and gate contact rows read back from what the generator drew
proc place {name x y {gate ""}} {
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set bbox [microns [box values]]
    flatten -doinplace $name
    select clear
    set result [dict create bbox $bbox]
    if {$gate eq ""} {return $result}
    set contact [dict get {nfet ndiffc pfet pdiffc} $gate]
    foreach {key layer} [list contacts $contact diffusion $gate pads polycont] {
        box values {*}[lmap value $bbox {um $value}]
        select area $layer
        dict set result $key [microns [select bbox]]
        select clear
    }
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    lassign [dict get $result contacts] x1 y1 x2 y2
    set nf [dict get $::fets $name nf]
    set pitch [expr {($x2 - $x1 - 2 * $half) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x1 + $half + $k * $pitch}]}
    dict set result strips $strips
    dict set result gates [lmap x [lrange $strips 0 end-1] {expr {$x + $pitch / 2.0}}]
    lassign [dict get $result diffusion] x1 bottom x2 top
    dict set result bottom $bottom
    dict set result top $top
    lassign [dict get $result pads] x1 y1 x2 y2
    dict set result low [expr {$y1 + $half}]
    dict set result high [expr {$y2 - $half}]
    return $result
}

# transistor placed by the bottom of its diffusion
proc put {name x bottom} {
    global fets
    lassign [fet $name] w h
    set params [dict get $fets $name]
    set gate_ext [dict get $sky130::ruleset gate_extension]
    set type [expr {$name in {mirror xmip xsp} ? "pfet" : "nfet"}]
    if {[dict get $params topc] && [dict get $params botc]} {
        set below [expr {($h - [dict get $params w]) / 2.0}]
    } elseif {[dict get $params topc]} {
        set below $gate_ext
    } else {
        set below [expr {$h - [dict get $params w] - $gate_ext}]
        if {$type eq "pfet"} {set below [expr {$below - [dict get $sky130::ruleset sub_surround]}]}
    }
    place $name $x [expr {$bottom - $below}] $type
}

proc strip {x y1 y2} {
    global strip_half
    rect metal1 [expr {$x - $strip_half}] [expr {min($y1, $y2)}] [expr {$x + $strip_half}] [expr {max($y1, $y2)}]
}

proc lirect {x1 y1 x2 y2} {
    rect locali $x1 $y1 $x2 $y2
}

proc track {net x1 x2} {
    global tracks track_w
    set y [dict get $tracks $net]
    set h [expr {[dict get $track_w $net] / 2.0}]
    rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# via1 from a region strip onto its net's track, cuts stacked along the strip
proc tap {x net {cuts 1}} {
    global tracks
    via via1 $x [dict get $tracks $net] 0.26 [expr {0.26 + ($cuts - 1) * 0.32}]
}

# gate contact row joined in li, out to x1 and x2
proc gate_bar {device row {x1 ""} {x2 ""}} {
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set grow [dict get $sky130::ruleset poly_surround]
    set y [dict get $device $row]
    lassign [dict get $device pads] left y1 right y2
    set left [expr {$left - $grow}]
    set right [expr {$right + $grow}]
    if {$x1 ne ""} {set left [expr {min($left, $x1)}]}
    if {$x2 ne ""} {set right [expr {max($right, $x2)}]}
    lirect $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# drain strips joined in li to the gate rows
proc diode {device drains rows} {
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set first [expr {[lindex [dict get $device strips] [lindex $drains 0]] - $half}]
    set last [expr {[lindex [dict get $device strips] [lindex $drains end]] + $half}]
    foreach row $rows {
        gate_bar $device $row $first $last
        set edge [dict get $device [dict get {high top low bottom} $row]]
        foreach index $drains {
            set x [lindex [dict get $device strips] $index]
            lirect [expr {$x - $half}] $edge [expr {$x + $half}] [dict get $device $row]
        }
    }
}

# gate row out to the left in li, then on metal1 to y
proc gate_out {device row x y} {
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set pad [dict get $device $row]
    gate_bar $device $row
    lirect [expr {$x - $half}] [expr {$pad - $half}] [lindex [dict get $device gates] 0] [expr {$pad + $half}]
    via mcon $x $pad
    strip $x $pad $y
    via via1 $x $y
}

set contact [dict get $sky130::ruleset contact_size]
# half width of the generator's metal1 over a diffusion contact
set strip_half [expr {$contact / 2.0 + 0.03}]
set ring_gap [expr {[dict get $sky130::ruleset diff_spacing] + [dict get $sky130::ruleset diff_surround] + $contact / 2.0}]
set rail 2.0
set gap 0.6

# pmos mirror fingers, left to right
# One row shares gate and source. The reference sits at both ends and in the
# centre, inside a dummy at each end, and every output is mirrored about the centre.
set pmos_order {D R CG CG Q Q LI LI RF RF LI LI Q Q CS CS Q Q RF RF LI LI LO LO Q Q RR RR R R
    SF SF RR RR Q Q LO LO LI LI RF RF Q Q CS CS Q Q LI LI RF RF LI LI Q Q CG CG R D}
set pmos_nets {D pref R pref CG VB_CG CS VB_CS RF VB_RF LO VB_LO SF VB_SF LI VB_LOIN Q VB_QUAD RR vb_rr}

# nmos reference and its copy, ABBA between dummies
set nmos_order {D REF N1 N1 REF D}
set nmos_nets {D IREF REF IREF N1 pref}

# tracks over the pmos row, top to bottom
set track_order {enb VB_CG VB_CS VB_RF VB_LOIN VB_LO VB_QUAD VB_SF vb_rr pref IREF}
set pitch 0.9
set track_w [dict create]
foreach net $track_order {dict set track_w $net 0.5}
dict set track_w VB_QUAD 0.7
dict set track_w EN_BIAS 0.5

# net of each diffusion region, left to right
# Even regions are the supply, odd ones the drain of the fingers either side,
# and the outer two take the dummies' net, so that LVS drops the dummies.
proc regions {order nets supply} {
    set count [llength $order]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == 0 || $k == $count} {
            lappend result [dict get $nets [lindex $order [expr {min($k, $count - 1)}]]]
        } elseif {$k % 2} {
            set left [dict get $nets [lindex $order $k-1]]
            set right [dict get $nets [lindex $order $k]]
            if {$left ne $right} {error "region $k joins $left and $right"}
            lappend result $right
        } else {
            lappend result $supply
        }
    }
    return $result
}

# generator options, gate contacts in li unless noted
set mos {m 1 guard 0 glc 0 grc 0 gtc 0 gbc 0 tbcov 100 rlcov 100 viagb 0 viagt 0 viagl 0 viagr 0
    poverlap 0 doverlap 1 diffcov 100 polycov 100 full_metal 1 viasrc 100 viadrn 100 viagate 0}
set res {m 1 nx 1 dummy 0 snake 0 guard 0 endcov 100 full_metal 1 vias 1 n_guard 0 hv_guard 0}
set fets [dict create \
    mirror  [list w 10 l 0.5 nf [llength $pmos_order] topc 0 botc 1 viagate 100] \
    array   [list w 10 l 0.5 nf [llength $nmos_order] topc 1 botc 0] \
    xmip    {w 1 l 0.15 nf 1 topc 0 botc 1} \
    xsp     {w 2 l 0.15 nf 1 topc 0 botc 1} \
    xmin    {w 0.5 l 0.15 nf 1 topc 0 botc 1} \
    xmdli   {w 4.5 l 0.15 nf 2 topc 1 botc 1} \
    xmdcg   {w 13.85 l 0.15 nf 1 topc 1 botc 0} \
    xmdcs   {w 13.85 l 0.15 nf 1 topc 1 botc 0} \
    xmdrf   {w 4 l 0.15 nf 4 topc 1 botc 1} \
    xmdlo   {w 6.75 l 0.5 nf 1 topc 1 botc 0} \
    xmdsf   {w 4 l 0.3 nf 1 topc 1 botc 0} \
    xmdrr   {w 4 l 0.15 nf 2 topc 1 botc 1} \
    xmrr    {w 6 l 0.15 nf 16 topc 1 botc 1} \
    xmqr    {w 8 l 0.15 nf 4 topc 1 botc 1}]
# power-down switches, gates on metal1 pads
set switch_order {xsref IREF xscg VB_CG xscs VB_CS xsrf VB_RF xsli VB_LOIN xslo VB_LO xsq VB_QUAD xssf VB_SF xsrr vb_rr}
foreach {name net} $switch_order {
    dict set fets $name [list w [expr {$net eq "IREF" ? 2 : 1}] l 0.15 nf 1 topc 1 botc 0 viagate 100]
}

proc fet {name} {
    global fets mos
    set type [expr {$name in {mirror xmip xsp} ? "pfet" : "nfet"}]
    device $name sky130_fd_pr__${type}_01v8 [dict merge $mos [dict get $fets $name]]
}

# vertical stack: vss rail, li_s resistor, ring, pmos row, ring, vdd rail
set gate_ext [dict get $sky130::ruleset gate_extension]
set sub_surround [dict get $sky130::ruleset sub_surround]
lassign [device xrli sky130_fd_pr__res_high_po_1p41 [concat $res w 1.41 l 3.55] 90] rli_w rli_h
set rli_y [expr {$rail + 0.4}]
set ring_bottom [expr {$rli_y + $rli_h + 1.0}]
lassign [fet mirror] mirror_w mirror_h
set mirror_y [expr {$ring_bottom + $ring_gap}]
set ring_top [expr {$mirror_y + $mirror_h + $ring_gap}]
set vdd_y [expr {$ring_top - 0.2}]
set height [expr {$vdd_y + $rail}]
set finger [dict get $fets mirror w]
set diff_bottom [expr {$mirror_y + $mirror_h - $gate_ext - $sub_surround - $finger}]
set tracks [dict create]
set y [expr {$diff_bottom + $finger - 0.5}]
foreach net $track_order {
    dict set tracks $net $y
    set y [expr {$y - $pitch}]
}
dict set tracks EN_BIAS $y
set low_nmos [expr {$rail + 0.2}]
set high_nmos [expr {$vdd_y - 0.14}]

# inverter pull-down and LO input diode
set min [put xmin 1.0 [expr {[dict get $tracks enb] - 0.25}]]
set mdli [put xmdli [expr {[lindex [dict get $min bbox] 2] + 1.8}] [expr {[dict get $tracks VB_LOIN] - 1.5}]]
set ring_left [expr {[lindex [dict get $mdli bbox] 2] + 0.9}]

# well: inverter pull-up, gate pull-up, mirror
set mip [put xmip [expr {$ring_left + 1.0}] [expr {[dict get $tracks enb] - 0.5}]]
set sp [put xsp [expr {[lindex [dict get $mip bbox] 2] + 1.0}] [expr {[dict get $tracks pref] - 1.0}]]
set mirror_x [expr {[lindex [dict get $sp bbox] 2] + 0.6}]
set mirror [put mirror $mirror_x $diff_bottom]
set ring_right [expr {$mirror_x + $mirror_w + $ring_gap}]

# nmos reference pair and switch bank
set x [expr {$ring_right + 1.2}]
set array [put array $x $diff_bottom]
set x [expr {[lindex [dict get $array bbox] 2] + $gap}]
foreach {name net} $switch_order {
    set switch($name) [put $name $x [expr {[dict get $tracks $net] - [dict get $fets $name w] / 2.0}]]
    set x [expr {[lindex [dict get $switch($name) bbox] 2] + 0.4}]
}

# diodes, centred on their tracks within the rails
foreach {name net} {xmdcg VB_CG xmdcs VB_CS xmdrf VB_RF xmdlo VB_LO xmdsf VB_SF xmdrr vb_rr} {
    set w [dict get $fets $name w]
    set bottom [expr {max($low_nmos, min([dict get $tracks $net] - $w / 2.0, $high_nmos - $w))}]
    set diode($name) [put $name [expr {$x + $gap - 0.4}] $bottom]
    set x [expr {[lindex [dict get $diode($name) bbox] 2] + 0.4}]
}

# quad replica, with q_r over the top and q_s underneath
lassign [device xrqs sky130_fd_pr__res_high_po_5p73 [concat $res w 5.73 l 7.5]] rqs_w rqs_h
set mqr_bottom [expr {[dict get $tracks VB_QUAD] - [dict get $fets xmqr w] / 2.0}]
set qs_y [expr {$mqr_bottom - 0.65}]
set rqs_y [expr {$qs_y - 0.85}]
set qr_y [expr {$rqs_y + $rqs_h - 1.1}]
set mrr [put xmrr [expr {$x + 0.9}] [expr {$qr_y - 0.65 - [dict get $fets xmrr w]}]]
set x [expr {[lindex [dict get $mrr bbox] 2] + $gap}]
set rqs [place xrqs $x $rqs_y]
set x [expr {[lindex [dict get $rqs bbox] 2] + $gap}]
set mqr [put xmqr $x $mqr_bottom]
set width [expr {[lindex [dict get $mqr bbox] 2] + 1.0}]

# li_s resistor under the well
set rli [place xrli [expr {[lindex [dict get $mdli strips] 0] - 0.3}] $rli_y]

# rails, substrate tap and well ring
rect metal1 0 0 $width $rail
rect metal1 0 $vdd_y $width $height
set tap_y [expr {$rail - 0.3}]
box values [um 0.5] [um [expr {$tap_y - $contact / 2.0}]] [um [expr {$width - 0.5}]] [um [expr {$tap_y + $contact / 2.0}]]
sky130::subconn_draw
via mcon [expr {$width / 2.0}] $tap_y [expr {$width - 1.0}] $contact
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
sky130::nwell_draw
via mcon [expr {($ring_left + $ring_right) / 2.0}] $ring_top [expr {$ring_right - $ring_left}] $contact

# pmos mirror, pref also down to the gate row
set low [dict get $mirror low]
set strips [dict get $mirror strips]
rect metal1 [expr {[lindex $strips 0] - $strip_half}] [expr {$low - 0.3}] [expr {[lindex $strips end] + $strip_half}] [expr {$low + $strip_half}]
foreach x [dict get $mirror strips] net [regions $pmos_order $pmos_nets VDD] {
    if {$net eq "VDD"} {
        strip $x [dict get $mirror top] [expr {$vdd_y + 0.5}]
        continue
    }
    if {$net eq "pref"} {strip $x [dict get $mirror bottom] $low}
    tap $x $net
}

# small pmos
foreach device [list $mip $sp] net {enb pref} {
    lassign [dict get $device strips] drain source
    tap $drain $net
    strip $source [dict get $device top] [expr {$vdd_y + 0.5}]
    gate_out $device low [expr {$drain - 0.5}] [dict get $tracks EN_BIAS]
}

# inverter pull-down
lassign [dict get $min strips] drain source
tap $drain enb
strip $source [dict get $min top] [expr {$rail - 0.5}]
gate_out $min low [expr {$drain - 0.5}] [dict get $tracks EN_BIAS]

# lo input diode, its drain in the middle, and rli under both sources
lassign [dict get $mdli strips] source drain other
diode $mdli 1 {low high}
tap $drain VB_LOIN 3
lassign [dict get $rli bbox] x1 y1 x2 y2
strip $source [dict get $mdli bottom] [expr {$y2 - 0.3}]
strip $other [dict get $mdli bottom] [expr {$y2 - 0.3}]
rect metal1 [expr {$x2 - 1.5}] [expr {$rail - 0.5}] $x2 [expr {$y2 - 0.1}]

# nmos reference pair
set irefs {}
foreach x [dict get $array strips] net [regions $nmos_order $nmos_nets VSS] {
    if {$net eq "VSS"} {
        strip $x [dict get $array bottom] [expr {$rail - 0.5}]
        continue
    }
    if {$net eq "IREF"} {lappend irefs [lsearch [dict get $array strips] $x]}
    tap $x $net 2
}
diode $array $irefs high

# switches
foreach {name net} $switch_order {
    set device $switch($name)
    lassign [dict get $device strips] drain source
    tap $drain $net
    strip $source [dict get $device bottom] [expr {$rail - 0.5}]
    set x [lindex [dict get $device gates] 0]
    strip $x [dict get $device high] [dict get $tracks enb]
    via via1 $x [dict get $tracks enb]
}

# diodes
foreach {name net} {xmdcg VB_CG xmdcs VB_CS xmdrf VB_RF xmdlo VB_LO xmdsf VB_SF xmdrr vb_rr} {
    set device $diode($name)
    set rows [expr {[dict get $fets $name botc] ? {low high} : {high}}]
    set strips [dict get $device strips]
    set drains {}
    for {set k 1} {$k < [llength $strips]} {incr k 2} {lappend drains $k}
    if {[llength $strips] == 2} {set drains 0}
    diode $device $drains $rows
    foreach index $drains {tap [lindex $strips $index] $net 2}
    for {set k 0} {$k < [llength $strips]} {incr k} {
        if {$k ni $drains} {strip [lindex $strips $k] [dict get $device bottom] [expr {$rail - 0.5}]}
    }
}

# mrr, gate rows joined at the left
set strips [dict get $mrr strips]
set column [expr {[lindex $strips 0] - 0.5}]
foreach row {low high} {
    set pad [dict get $mrr $row]
    gate_bar $mrr $row
    lirect [expr {$column - $contact / 2.0}] [expr {$pad - $contact / 2.0}] [lindex [dict get $mrr gates] 0] [expr {$pad + $contact / 2.0}]
    via mcon $column $pad
}
strip $column [expr {min([dict get $mrr low], [dict get $tracks vb_rr])}] [dict get $mrr high]
via via1 $column [dict get $tracks vb_rr]
for {set k 0} {$k < [llength $strips]} {incr k} {
    if {$k % 2} {
        strip [lindex $strips $k] [dict get $mrr top] [expr {$qr_y + 0.35}]
    } else {
        strip [lindex $strips $k] [dict get $mrr bottom] [expr {$rail - 0.5}]
    }
}
lassign [dict get $rqs bbox] x1 y1 x2 y2
rect metal1 [lindex $strips 1] [expr {$qr_y - 0.35}] [expr {$x2 - 0.3}] [expr {$qr_y + 0.35}]

# mqr
set strips [dict get $mqr strips]
diode $mqr {1 3} {low high}
foreach k {1 3} {tap [lindex $strips $k] VB_QUAD 2}
foreach k {0 2 4} {strip [lindex $strips $k] [dict get $mqr bottom] [expr {$qs_y - 0.35}]}
rect metal1 [expr {$x1 + 0.3}] [expr {$qs_y - 0.35}] [lindex $strips 4] [expr {$qs_y + 0.35}]

# tracks
set overhang 0.2
track enb [expr {[lindex [dict get $min strips] 0] - $overhang}] [expr {[lindex [dict get $switch(xsrr) gates] 0] + $overhang}]
track IREF 0 [expr {[lindex [dict get $switch(xsref) strips] 0] + $overhang}]
track EN_BIAS 0 [expr {[lindex [dict get $sp strips] 0] - 0.5 + $overhang}]
track pref [expr {[lindex [dict get $sp strips] 0] - $overhang}] [expr {[lindex [dict get $array strips] 3] + $overhang}]
set first [lindex [dict get $mirror strips] 1]
track VB_CG $first [expr {[lindex [dict get $diode(xmdcg) strips] 0] + $overhang}]
track VB_CS $first [expr {[lindex [dict get $diode(xmdcs) strips] 0] + $overhang}]
track VB_RF $first [expr {[lindex [dict get $diode(xmdrf) strips] 3] + $overhang}]
track vb_rr $first [expr {$column + $overhang}]
track VB_LOIN [expr {[lindex [dict get $mdli strips] 0] - $overhang}] $width
foreach net {VB_LO VB_QUAD VB_SF} {track $net $first $width}

# rfcore bias inputs, up on metal3 to pins at rfcore's own x
set pin_y [expr {$height - 0.6}]
foreach {net x w} {VB_CG 49.1 0.4 VB_CS 67.33 0.4 VB_RF 70.8 0.6} {
    via via2 $x [dict get $tracks $net]
    via via2 $x $pin_y
    rect metal3 [expr {$x - 0.2}] [dict get $tracks $net] [expr {$x + 0.2}] $pin_y
    rect metal2 [expr {$x - $w / 2.0}] [expr {$pin_y - 0.2}] [expr {$x + $w / 2.0}] $height
    set pin($net) [list [expr {$x - $w / 2.0}] [expr {$height - 0.5}] [expr {$x + $w / 2.0}] $height]
}

# ports, in the order of the schematic
foreach net {IREF EN_BIAS VB_LOIN VB_LO VB_QUAD VB_SF} {
    set y [dict get $tracks $net]
    set h [expr {[dict get $track_w $net] / 2.0}]
    set x [expr {$net in {IREF EN_BIAS} ? 0 : $width - 0.5}]
    set pin($net) [list $x [expr {$y - $h}] [expr {$x + 0.5}] [expr {$y + $h}]]
}
set pin(VDD) [list 0 $vdd_y $width $height]
set pin(VSS) [list 0 0 $width $rail]
set index 1
foreach net {VDD VSS IREF EN_BIAS VB_CG VB_CS VB_RF VB_LOIN VB_LO VB_QUAD VB_SF} {
    box values {*}[lmap value $pin($net) {um $value}]
    label $net c [expr {$net in {VDD VSS} ? "metal1" : "metal2"}]
    port make $index
    incr index
}

puts "bias: [um $width] x [um $height]"
select top cell
save bias
gds write bias.gds
quit -noprompt
