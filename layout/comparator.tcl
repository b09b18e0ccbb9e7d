drc off
load comparator -silent

# coordinates in um, snapped to the 5 nm grid
proc ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc hwire {layer width x1 x2 y} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via1 and via2 with the one-direction overlaps the rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a metal3 riser between two metal2 landings
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire metal3 0.33 $x $y1 $y2
}

proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff $x1 [expr {$y - 0.225}] $x2 [expr {$y + 0.225}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect $contact [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.325}] [expr {$x2 + 0.1}] [expr {$y + 0.325}]
}

proc pin {name layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    port make
}

# select one layer of a cell drawn alone at the parking spot and return its
# bounding box in um, relative to the cell's lower-left corner
proc measure {name layer} {
    select cell $name
    set bounds [box values]
    set corner {}
    foreach value $bounds {
        lappend corner [expr {$value / 200.0}]
    }
    select clear
    box {*}[lmap value $corner {format %.3fum $value}]
    select area $layer
    set found [select bbox]
    select clear
    return [list \
        [expr {[lindex $found 0] / 200.0 - [lindex $corner 0]}] \
        [expr {[lindex $found 1] / 200.0 - [lindex $corner 1]}] \
        [expr {[lindex $found 2] / 200.0 - [lindex $corner 0]}] \
        [expr {[lindex $found 3] / 200.0 - [lindex $corner 1]}]]
}

# Place a kit transistor with its diffusion centred on (cx, cy) and its gate
# contact on one side. The generator does not centre the diffusion in its
# cell, so the contacts are measured where the cell is first drawn, well away
# from the rest of the layout.
proc mos {name device w l gate cx cy} {
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    if {$gate eq "top"} {
        dict set params botc 0
    } else {
        dict set params topc 0
    }
    box -500um -500um -500um -500um
    magic::gencell sky130::$device $name {*}$params
    lassign [measure $name [expr {[string match *pfet* $device] ? "pdiffc" : "ndiffc"}]] c0 c1 c2 c3
    lassign [measure $name polycont] p0 p1 p2 p3

    set llx [expr {$cx - ($c0 + $c2) / 2.0}]
    set lly [expr {$cy - ($c1 + $c3) / 2.0}]
    select cell $name
    move to [ongrid $llx]um [ongrid $lly]um
    select clear

    set half [expr {($c2 - $c0) / 2.0 - 0.085}]
    return [dict create \
        s [expr {$cx - $half}] d [expr {$cx + $half}] \
        bottom [expr {$cy - $w / 2.0}] top [expr {$cy + $w / 2.0}] \
        gate [expr {$lly + ($p1 + $p3) / 2.0}] \
        gatehalf [expr {($p2 - $p0) / 2.0 + 0.06}]]
}

# strip of a placed device (s or d) drawn on to a given height
proc strip {device side y} {
    set x [dict get $device $side]
    set middle [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
    if {$y > $middle} {
        vwire metal1 0.23 $x $middle $y
    } else {
        vwire metal1 0.23 $x $y $middle
    }
}

# metal1 stub from the gate contact to a via1 at height y
proc gatevia {device x y} {
    set gate [dict get $device gate]
    if {$y > $gate} {
        vwire metal1 0.26 $x [expr {$gate - 0.115}] [expr {$y + 0.17}]
    } else {
        vwire metal1 0.26 $x [expr {$y - 0.17}] [expr {$gate + 0.115}]
    }
    via1 $x $y
}

set pfet sky130_fd_pr__pfet_01v8
set pfetlvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt

set left 0.1
set right 36.2

# rows
set yA 16.9
set yBbottom 11.3
set yCtop 7.3
set yVss 3.925
set yMid 13.925
set yTop 19.525

# well, taps and rails
rect nwell 0.0 10.3 36.4 20.1
tap n 0.3 36.0 $yTop
tap n 0.3 36.0 $yMid
tap p 0.3 36.0 $yVss
rect metal1 $left [expr {$yMid - 0.325}] 0.5 [expr {$yTop + 0.325}]
rect metal1 35.8 [expr {$yMid - 0.325}] $right [expr {$yTop + 0.325}]
pin vdd metal1 1.0 $yTop
pin vss metal1 1.0 $yVss

# tail and second-stage mirror, one row, every unit the same way round
set units {xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmp1 xmp2 xmp3 xmp4}
set ycs [expr {$yA + 0.8}]
set yy [expr {$yA - 0.8}]
set index 0
foreach name $units {
    set unit [mos $name $pfetlvt 4 2 bottom [expr {2.0 + 3.2 * $index}] $yA]
    strip $unit s [expr {$yTop - 0.2}]
    if {$index < 7} {
        via1 [dict get $unit d] $ycs
    } else {
        via1 [dict get $unit d] $yy
    }
    set mirror($index) $unit
    incr index
}
set first $mirror(0)
set last $mirror(10)
hwire metal1 0.23 [expr {2.0 - [dict get $first gatehalf]}] [expr {34.0 + [dict get $last gatehalf]}] [dict get $first gate]
pin pbias metal1 2.0 [dict get $first gate]
hwire metal2 0.26 [expr {[dict get $mirror(0) d] - 0.16}] [expr {[dict get $mirror(6) d] + 0.16}] $ycs
hwire metal2 0.26 15.92 [expr {[dict get $mirror(10) d] + 0.16}] $yy

# input pair in common centroid, dummies at the ends
set yB [expr {$yBbottom + 1.0}]
set pair {xdum1 xinn1 xinp1 xinp2 xinn2 xdum2}
set index 0
foreach name $pair {
    set pairdev($name) [mos $name $pfetlvt 2 0.75 bottom [expr {2.0 + 2.0 * $index}] $yB]
    incr index
}
foreach name {xdum1 xdum2} {
    set dummy $pairdev($name)
    strip $dummy s [expr {$yMid - 0.2}]
    strip $dummy d [expr {$yMid - 0.2}]
    strip $dummy s [dict get $dummy gate]
    set x [dict get $dummy s]
    set centre [expr {([dict get $dummy s] + [dict get $dummy d]) / 2.0}]
    hwire metal1 0.23 [expr {$x - 0.115}] [expr {$centre + [dict get $dummy gatehalf]}] [dict get $dummy gate]
}

set ycsB [expr {$yBbottom + 1.6}]
set yd1 [expr {$yBbottom + 1.0}]
set yd2 [expr {$yBbottom + 0.4}]
foreach name {xinn1 xinp1 xinp2 xinn2} {
    via1 [dict get $pairdev($name) s] $ycsB
}
via1 [dict get $pairdev(xinn1) d] $yd1
via1 [dict get $pairdev(xinn2) d] $yd1
via1 [dict get $pairdev(xinp1) d] $yd2
via1 [dict get $pairdev(xinp2) d] $yd2
hwire metal2 0.26 3.3 10.65 $ycsB
hwire metal2 0.26 2.4 [expr {[dict get $pairdev(xinn2) d] + 0.16}] $yd1
hwire metal2 0.26 3.2 [expr {[dict get $pairdev(xinp2) d] + 0.16}] $yd2

# pair gates to the channel
set yInp 10.0
set yInn 10.5
gatevia $pairdev(xinn1) 4.0 $yInn
gatevia $pairdev(xinn2) 10.0 $yInn
gatevia $pairdev(xinp1) 6.0 $yInp
gatevia $pairdev(xinp2) 8.0 $yInp
hwire metal2 0.26 0.4 10.16 $yInn
hwire metal2 0.26 0.4 8.16 $yInp
pin inn metal2 0.6 $yInn
pin inp metal2 0.6 $yInp

# tail current from the mirror row
riser 7.0 $ycsB $ycs

# load mirror and second stage
set yC1 [expr {$yCtop - 1.0}]
set xml1 [mos xml1 $nfetlvt 2 0.35 top 5.0 $yC1]
set xml2 [mos xml2 $nfetlvt 2 0.35 top 7.0 $yC1]
set xms [mos xms $nfetlvt 2.6 0.35 top 9.5 [expr {$yCtop - 1.3}]]
set xmsc [mos xmsc $nfetlvt 0.42 0.15 top 11.0 [expr {$yCtop - 0.21}]]
set yVssTop [expr {$yVss + 0.2}]
foreach device [list $xml1 $xml2 $xms] {
    strip $device s $yVssTop
}
set yGateC [dict get $xml1 gate]

# d1: diode, mirror gates, resistor end and the inn drains
hwire metal1 0.23 4.05 [expr {7.0 + [dict get $xml2 gatehalf]}] $yGateC
rect metal1 [expr {[dict get $xml1 d] - 0.115}] [expr {$yCtop - 0.1}] [expr {[dict get $xml1 d] + 0.115}] $yGateC
via1 4.2 $yGateC
hwire metal2 0.26 2.6 4.2 $yGateC

# d2: mirror output, second-stage gate, resistor end and the inp drains
set yD2C [expr {$yC1 + 0.0}]
via1 [dict get $xml2 d] $yD2C
hwire metal2 0.26 3.215 9.63 $yD2C
vwire metal2 0.26 9.5 [expr {$yD2C - 0.13}] 7.98
gatevia $xms 9.5 7.85

# xc between the second stage and its cascode
set yXc 6.315
strip $xmsc s [expr {$yXc - 0.115}]
hwire metal1 0.23 [expr {[dict get $xms d] - 0.115}] [expr {[dict get $xmsc s] + 0.115}] $yXc

# cascode gate on cs, brought down from the pair's source track
hwire metal1 0.23 10.3 [expr {11.0 + [dict get $xmsc gatehalf]}] [dict get $xmsc gate]
gatevia $xmsc 10.43 7.85
vwire metal2 0.32 10.43 7.72 8.35
riser 10.43 8.35 $ycsB

# output buffer and enable, each p over its n
set yT1 8.0
set yT2 8.5
set yT3 9.0
set cols {14.5 16.5 18.5 20.5}
set xeni2 [mos xeni2 $pfet 0.42 0.15 bottom 14.5 [expr {$yBbottom + 0.21}]]
set xmc [mos xmc $pfetlvt 1 0.5 bottom 16.5 [expr {$yBbottom + 0.5}]]
set xop1 [mos xop1 $pfet 0.84 0.15 bottom 18.5 [expr {$yBbottom + 0.42}]]
set xop2 [mos xop2 $pfet 1.4 0.15 bottom 20.5 [expr {$yBbottom + 0.7}]]
set xeni1 [mos xeni1 $nfet 0.42 0.15 top 14.5 [expr {$yCtop - 0.21}]]
set xoff [mos xoff $nfet 0.42 0.15 top [expr {16.5 + [dict get $xmc d] - 16.5 - 0.22}] [expr {$yCtop - 0.21}]]
set xon1 [mos xon1 $nfet 0.42 0.15 top 18.5 [expr {$yCtop - 0.21}]]
set xon2 [mos xon2 $nfet 0.7 0.15 top 20.5 [expr {$yCtop - 0.35}]]
foreach device [list $xeni2 $xop1 $xop2] {
    strip $device s [expr {$yMid - 0.2}]
}
foreach device [list $xeni1 $xoff $xon1 $xon2] {
    strip $device s $yVssTop
}

# shared gates of the p and n in a column
foreach {p n} [list $xeni2 $xeni1 $xop1 $xon1 $xop2 $xon2] {
    set x [expr {([dict get $p s] + [dict get $p d]) / 2.0}]
    vwire metal1 0.29 $x [expr {[dict get $n gate] - 0.115}] [expr {[dict get $p gate] + 0.115}]
}
pin en metal1 14.5 9.5

# drains of each column on metal3
proc drains {p n} {
    set x [dict get $p d]
    set yn [expr {([dict get $n bottom] + [dict get $n top]) / 2.0}]
    set yp [expr {([dict get $p bottom] + [dict get $p top]) / 2.0}]
    via1 $x $yn
    vwire metal2 0.26 $x [expr {$yn - 0.62}] $yn
    via1 $x $yp
    vwire metal2 0.26 $x $yp [expr {$yp + 0.45}]
    riser $x [expr {$yn - 0.49}] [expr {$yp + 0.45}]
    return $x
}
set enb [drains $xeni2 $xeni1]
set x [drains $xmc $xoff]
set xb [drains $xop1 $xon1]
set out [drains $xop2 $xon2]
pin out metal3 $out 10.0

# enb to the off switch
via2 $enb $yT1
gatevia $xoff [expr {([dict get $xoff s] + [dict get $xoff d]) / 2.0}] $yT1
hwire metal2 0.26 [expr {$enb - 0.185}] [expr {([dict get $xoff s] + [dict get $xoff d]) / 2.0 + 0.16}] $yT1

# x from the cascode to the first inverter
via1 [dict get $xmsc d] [expr {$yCtop - 0.21}]
vwire metal2 0.32 [dict get $xmsc d] [expr {$yCtop - 0.34}] [expr {$yT2 + 0.13}]
via2 $x $yT2
via1 18.5 $yT2
hwire metal2 0.26 [expr {[dict get $xmsc d] - 0.16}] 18.66 $yT2

# xb to the second inverter
via2 $xb $yT3
via1 20.5 $yT3
hwire metal2 0.26 [expr {$xb - 0.185}] 20.66 $yT3

# y from the mirror row to the cascode source
set ys [expr {([dict get $xmc bottom] + [dict get $xmc top]) / 2.0}]
via1 [dict get $xmc s] $ys
vwire metal2 0.26 [dict get $xmc s] $ys [expr {$ys + 0.45}]
riser [dict get $xmc s] [expr {$ys + 0.45}] $yy

# cascode gate
vwire metal1 0.26 16.5 10.3 [dict get $xmc gate]
pin pcasc metal1 16.5 10.4

# load resistor, four segments folded at the bottom
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params l 29.27
dict set params nx 4
dict set params guard 0
box -500um -500um -500um -500um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrk {*}$params
select cell xrk
rotate 90
lassign [measure xrk xpolycontact] h0 h1 h2 h3
select cell xrk
move to [ongrid [expr {0.5 - $h0}]]um [ongrid [expr {0.3 - $h1}]]um
select clear
set rightEnd [expr {0.5 + $h2 - $h0}]
for {set k 0} {$k < 4} {incr k} {
    set segment($k) [expr {0.3 + 0.175 + 0.83 * $k}]
}
rect metal1 [expr {$rightEnd - 1.8}] [expr {$segment(0) - 0.125}] [expr {$rightEnd - 0.4}] [expr {$segment(1) + 0.125}]
rect metal1 [expr {$rightEnd - 1.8}] [expr {$segment(2) - 0.125}] [expr {$rightEnd - 0.4}] [expr {$segment(3) + 0.125}]
rect metal1 0.9 [expr {$segment(1) - 0.125}] 2.3 [expr {$segment(2) + 0.125}]
via1 1.2 $segment(0)
hwire metal2 0.26 1.04 2.785 $segment(0)
riser 2.6 $segment(0) $yd1
via2 2.6 $yGateC
via1 1.2 $segment(3)
hwire metal2 0.26 1.04 3.585 $segment(3)
riser 3.4 $segment(3) $yd2
via2 3.4 $yD2C

select top cell
gds write comparator
quit -noprompt
