# run from the project root, after the three leaf scripts:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rfcore.tcl

cd [file join [pwd] build layout]

drc off
cellname create rfcore
load rfcore
cellname delete (UNNAMED)
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# one via2 with 0.6 um landings on metal2 and metal3; magic draws the contact
# with its enclosure, 0.4 um for one cut
proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {cell name x y turns} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    foreach turn $turns {eval $turn}
    move to $x $y
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make $index
}

proc net {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
}

# placement
# The gilbert cell is turned upside down so that RFP stays above RFN as in the
# balun, and the loads are turned so that their two tracks come down the
# gilbert's own centre line and the output pair stays a mirror image.
set gx 135.0
set gy 30.05
set gw 18.03
set gh 33.9
set centre [expr {$gx + 9.015}]
set lx [expr {$centre - 23.45}]
set ly -72.95
set lw 46.9
set lh 97.0
set bottom -78.0
set top 94.0

place balun xbalun 0 0 {}
place gilbert xgilbert $gx $gy {upsidedown}
place loads xloads $lx $ly {{clockwise 90} sideways}

# rfp and rfn, balun to RF pair gates, mirror images about y = 47
foreach {name port_low port_high gate} {rfp 50.5 53.5 52.275 rfn 40.5 43.5 41.725} {
    rect metal3 116.5 $port_low 131.0 $port_high
    via2 130.7 $gate
    rect metal2 130.4 [expr {$gate - 0.18}] [expr {$gx + 0.5}] [expr {$gate + 0.18}]
}

# outp and outn, quad drains down to the load tracks, mirror images about the centre line
foreach {side quad load} [list -1 [expr {$gx + 4.815}] [expr {$centre - 1.5}] 1 [expr {$gx + 13.215}] [expr {$centre + 1.5}]] {
    rect metal2 [expr {$quad - 0.25}] 27.05 [expr {$quad + 0.25}] [expr {$gy + 0.5}]
    rect metal2 [expr {min($quad, $load) - 0.25}] 27.05 [expr {max($quad, $load) + 0.25}] 27.55
    rect metal2 [expr {$load - 0.25}] 23.55 [expr {$load + 0.25}] 27.55
    via2 $load 23.55
}

# lo entry, straight up from the quad gates to the top edge
foreach lo [list [expr {$gx + 3.74}] [expr {$gx + 14.29}]] {
    rect metal3 [expr {$lo - 0.5}] [expr {$gy + $gh - 0.5}] [expr {$lo + 0.5}] $top
}

# vdd, loads to the balun rail, crossing rfp and rfn alike
rect metal1 $lx 24.0 [expr {$lx + 2.0}] $top
rect metal1 117.0 [expr {$top - 2.5}] [expr {$lx + 2.0}] $top

# vss, the gilbert rail and the balun rail down to the loads rail
set lvss [expr {$lx + $lw - 2.0}]
rect metal1 [expr {$gx + $gw - 0.5}] [expr {$gy + $gh - 2.0}] [expr {$lx + $lw}] [expr {$gy + $gh}]
rect metal1 $lvss 24.0 [expr {$lx + $lw}] [expr {$gy + $gh}]
rect metal1 100.0 [expr {$bottom}] 110.0 2.5
rect metal1 100.0 $bottom [expr {$lx + $lw}] [expr {$bottom + 3.0}]
rect metal1 $lvss [expr {$bottom + 2.0}] [expr {$lx + $lw}] [expr {$ly + 1.0}]

# bias lines down to the bottom edge
foreach {x1 x2} {48.9 49.3 67.13 67.53 70.5 71.1} {
    rect metal2 $x1 $bottom $x2 0.5
}

# ports, in the order of the schematic
pin VDD 1 metal1 117.0 [expr {$top - 2.5}] [expr {$lx + 2.0}] $top
pin VSS 2 metal1 100.0 $bottom 110.0 [expr {$bottom + 3.0}]
pin RF 3 metal3 0 49.6 1.0 53.3
pin LOQP 4 metal3 [expr {$gx + 3.24}] [expr {$top - 1.0}] [expr {$gx + 4.24}] $top
pin LOQN 5 metal3 [expr {$gx + 13.79}] [expr {$top - 1.0}] [expr {$gx + 14.79}] $top
pin OUTP 6 metal2 [expr {$centre - 1.75}] 25.0 [expr {$centre - 1.25}] 26.0
pin OUTN 7 metal2 [expr {$centre + 1.25}] 25.0 [expr {$centre + 1.75}] 26.0
pin VB_CG 8 metal2 48.9 $bottom 49.3 [expr {$bottom + 0.5}]
pin VB_CS 9 metal2 67.13 $bottom 67.53 [expr {$bottom + 0.5}]
pin VB_RF 10 metal2 70.5 $bottom 71.1 [expr {$bottom + 0.5}]

# probed nets, labelled here so the extraction keeps their names
net d_cg metal4 70.0 65.0 71.0 66.4
net d_cs metal4 68.5 40.0 69.5 41.0
net g_cg metal4 44.5 47.0 45.5 48.0
net rfp metal3 120.0 50.5 121.0 53.5
net rfn metal3 120.0 40.5 121.0 43.5
set xbus [expr {$gx + 2.165}]
net xp metal2 $xbus [expr {$gy + $gh - 18.55}] [expr {$xbus + 0.5}] [expr {$gy + $gh - 17.55}]
net xn metal2 $xbus [expr {$gy + $gh - 20.55}] [expr {$xbus + 0.5}] [expr {$gy + $gh - 19.55}]

select top cell
writeall force rfcore
gds write rfcore.gds
quit -noprompt
