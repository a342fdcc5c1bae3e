# sizes (um)
set res_w 2.85
set res_l 4.66  ;# the generator takes its end allowance itself, so this extracts as l=4.66
set res_count 6
set cap_side 15.5
set cap_units 4

set rail_w 2.0
set track_w 1.5
set track_gap 1.5
set cap_gap 1.3  ;# keeps capm 1.5 um from the track (capm.11 asks 1.34)
set bar_w 1.5
set spine_x 1.0
set spine_w 2.0
set bank_x 4.0
set bracket_x 78.5
set bracket_w 2.0
set res_x 83.0
set strap_w 2.0
set cell_w 97.0

# generator geometry of the resistor row, rotated 90 degrees (cell-relative)
set res_cell_h 21.16
set row_pitch [expr {$res_w + 0.48}]
set row_metal_y 0.85
set row_metal_h [expr {$res_w - 0.04}]
set end_left_x 2.935
set end_right_x 7.545
set end_li {0.83 2.99 7.49 9.65}
set ring_y {0.18 0.35 20.81 20.98}
set dummy_y {0.83 20.33}

# generator geometry of one mim unit
set cap_pitch [expr {$cap_side + 3.06}]
set cap_plate_h [expr {$cap_side + 0.4}]
set cap_top_inset 0.395
set cap_plate_w [expr {$cap_side + 1.86}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# floorplan, mirrored about the centre line except the rails
set half_h [expr {$track_gap / 2 + $track_w + $cap_gap + $cap_plate_h + $bar_w + 0.5 + $rail_w}]
set cell_h [expr {2 * $half_h}]
set yc $half_h
set outp_y [expr {$yc + $track_gap / 2}]
set outn_y [expr {$yc - $track_gap / 2 - $track_w}]
set cp_y [expr {$outp_y + $track_w + $cap_gap}]
set cn_y [expr {$outn_y - $cap_gap - $cap_plate_h}]
set res_y [expr {$yc - $res_cell_h / 2}]

load loads_draw
box values 0 0 0 0

set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w $res_w l $res_l nx $res_count]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_side l $cap_side nx $cap_units ny 1]
load loads_draw

# resistor row, turned so the row runs up the cell
box values 0 0 0 0
set res_inst [getcell $res_cell 90]
select cell $res_inst
move to [format %.3fum $res_x] [format %.3fum $res_y]

# capacitor banks, CN flipped onto CP
box values 0 0 0 0
set cp_inst [getcell $cap_cell]
select cell $cp_inst
move to [format %.3fum $bank_x] [format %.3fum $cp_y]
box values 0 0 0 0
set cn_inst [getcell $cap_cell v]
select cell $cn_inst
move to [format %.3fum $bank_x] [format %.3fum $cn_y]
select clear

# rails, met1 and met2 stitched
rect m1 0 0 $cell_w $rail_w
rect m2 0 0 $cell_w $rail_w
rect via1 0.3 0.3 [expr {$cell_w - 0.3}] [expr {$rail_w - 0.3}]
rect m1 0 [expr {$cell_h - $rail_w}] $cell_w $cell_h
rect m2 0 [expr {$cell_h - $rail_w}] $cell_w $cell_h
rect via1 0.3 [expr {$cell_h - $rail_w + 0.3}] [expr {$cell_w - 0.3}] [expr {$cell_h - 0.3}]

# row positions (0 at the bottom): RD2 RP2 RN2 RN1 RP1 RD1
proc row_y {i} {
    global res_y row_metal_y row_pitch row_metal_h
    set y1 [expr {$res_y + $row_metal_y + $i * $row_pitch}]
    return [list $y1 [expr {$y1 + $row_metal_h}]]
}
lassign [row_y 1] rp2_y1 rp2_y2
lassign [row_y 2] rn2_y1 rn2_y2
lassign [row_y 3] rn1_y1 rn1_y2
lassign [row_y 4] rp1_y1 rp1_y2
set left_x2 [expr {$res_x + $end_left_x}]
set right_x1 [expr {$res_x + $end_right_x}]

# dummies tied to the guard ring in li
lassign $end_li li_a1 li_a2 li_b1 li_b2
foreach {y1 y2} [list [lindex $ring_y 0] [lindex $dummy_y 0] [lindex $dummy_y 1] [lindex $ring_y 3]] {
    set y1 [expr {$res_y + $y1}]
    set y2 [expr {$res_y + $y2}]
    rect li [expr {$res_x + $li_a1}] $y1 [expr {$res_x + $li_a2}] $y2
    rect li [expr {$res_x + $li_b1}] $y1 [expr {$res_x + $li_b2}] $y2
}

# guard ring down to VSS
set ring_bottom [expr {$res_y + [lindex $ring_y 1]}]
rect li [expr {$res_x + 1.0}] [expr {$ring_bottom - 0.95}] [expr {$res_x + 9.5}] $ring_bottom
rect mcon [expr {$res_x + 1.2}] [expr {$ring_bottom - 0.85}] [expr {$res_x + 9.3}] [expr {$ring_bottom - 0.3}]
rect m1 [expr {$res_x + 1.0}] 0 [expr {$res_x + 9.5}] [expr {$ring_bottom - 0.2}]

# VDD ends of RP and RN, strapped up to the rail
set strap_x1 [expr {$cell_w - 1.0 - $strap_w}]
set strap_x2 [expr {$cell_w - 1.0}]
rect m1 $right_x1 $rp2_y1 $strap_x2 $rp1_y2
rect m1 $strap_x1 $rp1_y2 $strap_x2 $cell_h

# OUTN ends: RN1 and RN2 joined, out over the ring
set outn_x1 [expr {$bracket_x + $bracket_w + 0.5}]
rect m1 $outn_x1 $rn2_y1 $left_x2 $rn1_y2

# OUTP ends: RP1 and RP2 joined by a bracket outside OUTN
set bracket_x2 [expr {$bracket_x + $bracket_w}]
rect m1 $bracket_x $rp1_y1 $left_x2 $rp1_y2
rect m1 $bracket_x $rp2_y1 $left_x2 $rp2_y2
rect m1 $bracket_x $rp2_y1 $bracket_x2 $rp1_y2

# output tracks, mirror images of equal length from the port to the bracket
rect m3 0 $outp_y $bracket_x2 [expr {$outp_y + $track_w}]
rect m3 0 $outn_y $bracket_x2 [expr {$outn_y + $track_w}]

rect m2 $bracket_x $outp_y $bracket_x2 [expr {$outp_y + $track_w}]
rect via1 [expr {$bracket_x + 0.2}] [expr {$outp_y + 0.2}] [expr {$bracket_x2 - 0.2}] [expr {$outp_y + $track_w - 0.2}]
rect via2 [expr {$bracket_x + 0.2}] [expr {$outp_y + 0.2}] [expr {$bracket_x2 - 0.2}] [expr {$outp_y + $track_w - 0.2}]

# OUTN crosses the OUTP bracket on met2
rect m2 $bracket_x $outn_y [expr {$outn_x1 + 1.5}] [expr {$outn_y + $track_w}]
rect via2 [expr {$bracket_x + 0.2}] [expr {$outn_y + 0.2}] [expr {$bracket_x2 - 0.2}] [expr {$outn_y + $track_w - 0.2}]
rect via1 [expr {$outn_x1 + 0.2}] [expr {$outn_y + 0.2}] [expr {$outn_x1 + 1.3}] [expr {$outn_y + $track_w - 0.2}]

# top plates down to the tracks
set finger_x1 4.0
set finger_x2 12.0
for {set unit 0} {$unit < $cap_units} {incr unit} {
    set x1 [expr {$bank_x + $unit * $cap_pitch + $finger_x1}]
    set x2 [expr {$bank_x + $unit * $cap_pitch + $finger_x2}]
    rect m4 $x1 $outp_y $x2 [expr {$cp_y + $cap_top_inset + 1.0}]
    rect via3 [expr {$x1 + 0.2}] [expr {$outp_y + 0.15}] [expr {$x2 - 0.2}] [expr {$outp_y + $track_w - 0.15}]
    rect m4 $x1 [expr {$cn_y + $cap_plate_h - $cap_top_inset - 1.0}] $x2 [expr {$outn_y + $track_w}]
    rect via3 [expr {$x1 + 0.2}] [expr {$outn_y + 0.15}] [expr {$x2 - 0.2}] [expr {$outn_y + $track_w - 0.15}]
}

# bottom plates to VSS through a spine on the left edge
set bank_x2 [expr {$bank_x + ($cap_units - 1) * $cap_pitch + $cap_plate_w}]
set spine_x2 [expr {$spine_x + $spine_w}]
set cp_bar_y [expr {$cp_y + $cap_plate_h}]
set cn_bar_y [expr {$cn_y - $bar_w}]
rect m3 $spine_x $cp_bar_y $bank_x2 [expr {$cp_bar_y + $bar_w}]
rect m3 $spine_x $cn_bar_y $bank_x2 $cn_y
rect m2 $spine_x 0 $spine_x2 [expr {$cp_bar_y + $bar_w}]
rect via2 [expr {$spine_x + 0.2}] [expr {$cp_bar_y + 0.2}] [expr {$spine_x2 - 0.2}] [expr {$cp_bar_y + $bar_w - 0.2}]
rect via2 [expr {$spine_x + 0.2}] [expr {$cn_bar_y + 0.2}] [expr {$spine_x2 - 0.2}] [expr {$cn_y - 0.2}]

# flatten so the cell needs no generator cells on disk
flatten loads
load loads
cellname delete loads_draw

# ports, in the order of the subcircuit
set ports [list \
    VDD  m1 0 [expr {$cell_h - $rail_w}] $cell_w $cell_h \
    VSS  m1 0 0 $cell_w $rail_w \
    OUTP m3 0 $outp_y 1.0 [expr {$outp_y + $track_w}] \
    OUTN m3 0 $outn_y 1.0 [expr {$outn_y + $track_w}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
    incr index
}

gds write build/layout/loads.gds
save build/layout/loads.mag
quit -noprompt
