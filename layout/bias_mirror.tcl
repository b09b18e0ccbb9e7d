# a .mag left in the build folder would be loaded in place of a new cell
file delete -force bias_mirror.mag
load bias_mirror -silent
box 0 0 0 0

proc at {value} { format %.3fum $value }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [at $x0] [at $y0] [at $x1] [at $y1]
    paint $layer
}

# vias, metals first and the cut last
proc via1 {x y {pad v}} {
    if {$pad eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stub {x y0 y1} {
    rect metal2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

# channels: one metal3 track per net, crossed by metal2 stubs and lanes
array set track {}
array set reached {}

proc channel {name first step nets} {
    global track
    set y $first
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $step}]
    }
}

proc reach {name net x} {
    global reached
    lappend reached($name,$net) $x
}

proc drop {name net x y {pad v}} {
    global track
    set yt $track($name,$net)
    via1 $x $y $pad
    stub $x $y $yt
    via2 $x $yt
    reach $name $net $x
}

proc stack {name net x} {
    global track
    via1 $x $track($name,$net)
    via2 $x $track($name,$net)
    reach $name $net $x
}

proc lane {net x places} {
    global track
    set ys {}
    foreach name $places {
        lappend ys $track($name,$net)
        via2 $x $track($name,$net)
        reach $name $net $x
    }
    set ys [lsort -real $ys]
    stub $x [lindex $ys 0] [lindex $ys end]
}

proc tracks {} {
    global track reached
    foreach key [array names reached] {
        set xs [lsort -real $reached($key)]
        set y $track($key)
        set x0 [expr {[lindex $xs 0] - 0.17}]
        set x1 [expr {max([lindex $xs end] + 0.17, $x0 + 0.8)}]
        rect metal3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    }
}

# device kinds: type, w, l, gate contact side, ring side with metal1
set kinds {
    mirror   {sky130_fd_pr__pfet_01v8_lvt 4 2 top top}
    cascode  {sky130_fd_pr__pfet_01v8_lvt 4 2 bottom bottom}
    island   {sky130_fd_pr__pfet_01v8_lvt 4 2 bottom top}
    sink     {sky130_fd_pr__nfet_01v8 2 4 top bottom}
    stacked  {sky130_fd_pr__nfet_01v8_lvt 8 1 bottom bottom}
    n042     {sky130_fd_pr__nfet_01v8 0.42 0.15 top bottom}
    n084     {sky130_fd_pr__nfet_01v8 0.84 0.15 top bottom}
    n1       {sky130_fd_pr__nfet_01v8 1 0.15 top bottom}
    n2       {sky130_fd_pr__nfet_01v8 2 0.15 top bottom}
    p084     {sky130_fd_pr__pfet_01v8 0.84 0.15 bottom top}
    p1       {sky130_fd_pr__pfet_01v8 1 0.15 bottom top}
    p2       {sky130_fd_pr__pfet_01v8 2 0.15 bottom top}
    p4       {sky130_fd_pr__pfet_01v8 4 0.15 bottom top}
    cascode1 {sky130_fd_pr__pfet_01v8_lvt 1 0.5 bottom top}
    pullup   {sky130_fd_pr__pfet_01v8 2 0.5 bottom top}
    charge   {sky130_fd_pr__pfet_01v8_lvt 1 2 bottom top}
    bypass   {sky130_fd_pr__pfet_01v8_lvt 20 5 bottom top}
}

proc parameters {kind} {
    global kinds
    lassign [dict get $kinds $kind] type w l gate ring
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bottom"}]
    dict set p viagt [expr {$ring eq "top" ? 100 : 0}]
    dict set p viagb [expr {$ring eq "bottom" ? 100 : 0}]
    return [list $type $p]
}

# half width and height of a kind's ring centre line
array set extents {}
proc extent {kind} {
    global extents
    if {![info exists extents($kind)]} {
        lassign [parameters $kind] type p
        set def [magic::gencell_makecell sky130::$type {*}$p]
        lassign [cellname list property $def FIXED_BBOX] x0 y0 x1 y1
        set extents($kind) [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    }
    return $extents($kind)
}

# move the selected instance so that its bounding box is centred on (x, y)
proc centre {x y} {
    set placed [box values]
    set dx [expr {($x * 200 - ([lindex $placed 0] + [lindex $placed 2]) / 2.0) * 0.005}]
    set dy [expr {($y * 200 - ([lindex $placed 1] + [lindex $placed 3]) / 2.0) * 0.005}]
    if {$dx > 0} { move e [at $dx] } elseif {$dx < 0} { move w [at [expr {-$dx}]] }
    if {$dy > 0} { move n [at $dy] } elseif {$dy < 0} { move s [at [expr {-$dy}]] }
}

# place a device centred on (cx, cy) and note where its terminals are
array set pin {}

proc mos {name kind cx cy} {
    global kinds pin
    lassign [dict get $kinds $kind] type w l gate ring
    lassign [parameters $kind] type p
    lassign [extent $kind] hx hy
    box values [at [expr {$cx - $hx}]] [at [expr {$cy - $hy}]] [at [expr {$cx - $hx}]] [at [expr {$cy - $hy}]]
    magic::gencell sky130::$type $name {*}$p

    # the generator shifts the diffusion away from the gate contact
    if {[string match *nfet* $type]} {
        set shift 0.155
        set reach 0.275
    } else {
        set shift 0.18
        set reach 0.32
    }
    if {$gate eq "top"} {
        set centre [expr {$cy - $shift}]
        set gy [expr {$centre + $w / 2.0 + $reach}]
    } else {
        set centre [expr {$cy + $shift}]
        set gy [expr {$centre - $w / 2.0 - $reach}]
    }
    set sx [expr {$l / 2.0 + 0.145}]
    set pin($name,s) [expr {$cx - $sx}]
    set pin($name,d) [expr {$cx + $sx}]
    set pin($name,lo) [expr {$centre - $w / 2.0}]
    set pin($name,hi) [expr {$centre + $w / 2.0}]
    set pin($name,g) $cx
    set pin($name,gy) $gy
    set pin($name,ring) [expr {$ring eq "top" ? $cy + $hy : $cy - $hy}]
}

# via positions near either end of a source or drain stripe
proc upper {name} { global pin; expr {$pin($name,hi) - 0.2} }
proc lower {name} { global pin; expr {$pin($name,lo) + 0.2} }

# join a stripe to the ring's metal1 line
proc tie {name side} {
    global pin
    set x $pin($name,$side)
    set y $pin($name,ring)
    if {$y > $pin($name,hi)} {
        rect metal1 [expr {$x - 0.115}] [expr {$pin($name,hi) - 0.1}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$pin($name,lo) + 0.1}]
    }
}

proc rail {y x0 x1} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# channels
channel top 3.5 0.7 {vdd xs1 xs1c xs2 istack ring_enb ring_en}
channel row 1.3 -0.7 {xx xr xa xb}
channel upper -8.9 -0.7 {ia ib pbias pcasc pstack enb enp ring_enb ring_en}
channel middle -24.3 -0.7 {en enb ring_en enp}
# pcasc keeps away from ring_enb here and among the lanes, where 3 fF between
# them kicked pcasc at every ring_en edge
channel lower -34.1 -0.7 {pcasc nk enb enp ring_enb}
channel stacked -36.0 -0.7 {nd}
set track(stacked,ns) -37.5
set track(stacked,nk) $track(lower,nk)
set ysink -43.35
set track(sinks,nd) [expr {$ysink - 0.85}]
set track(sinks,ns) [expr {$ysink - 0.15}]

# pmos mirror array, a dummy at each end and the same order in both rows
set pitch 3.43
set order {dummy x x r a b a b a b a b a b x x dummy}
set source {x vdd r vdd a vdd b vdd}
set inner {x xx r xr a xa b xb}
set output {x pbias r pbias a ia b ib}
set mirror {x xmx r xmr a xma b xmb}
set cascode {x xcx r xcr a xca b xcb}
array set count {x 0 r 0 a 0 b 0}
set ycascode -5.31
for {set c 0} {$c < [llength $order]} {incr c} {
    set unit [lindex $order $c]
    set x [expr {$c * $pitch}]
    if {$unit eq "dummy"} {
        mos xdm$c mirror $x 0
        mos xdc$c cascode $x $ycascode
        rect metal1 [expr {$x - 1.26}] 1.78 [expr {$x + 1.26}] 2.6
        rect metal1 [expr {$x - 1.26}] [expr {$ycascode - 2.6}] [expr {$x + 1.26}] [expr {$ycascode - 1.78}]
        drop top vdd $pin(xdm$c,s) [upper xdm$c]
        continue
    }
    incr count($unit)
    set m [dict get $mirror $unit]$count($unit)
    set k [dict get $cascode $unit]$count($unit)
    if {$unit eq "r"} {
        set m xmr
        set k xcr
    }
    mos $m mirror $x 0
    mos $k cascode $x $ycascode
    drop top [dict get $source $unit] $pin($m,s) [upper $m]
    stack row [dict get $inner $unit] $pin($m,d)
    rect metal1 [expr {$pin($m,d) - 0.115}] [expr {$pin($k,hi) - 0.1}] [expr {$pin($m,d) + 0.115}] [expr {$pin($m,lo) + 0.1}]
    drop upper [dict get $output $unit] $pin($k,s) [lower $k]
}
set last [expr {([llength $order] - 1) * $pitch}]
rail 2.655 -1.69 [expr {$last + 1.69}]
rail [expr {$ycascode - 2.655}] -1.69 [expr {$last + 1.69}]

# gate bars, each taken down at a gap between units
rect metal1 [expr {$pitch - 0.98}] 2.025 [expr {$last - $pitch + 0.98}] 2.255
rect metal1 [expr {$pitch - 0.98}] [expr {$ycascode - 2.255}] [expr {$last - $pitch + 0.98}] [expr {$ycascode - 2.025}]
drop upper pbias [expr {1.5 * $pitch}] 2.14 h
drop upper pcasc [expr {2.5 * $pitch}] [expr {$ycascode - 2.14}] h

# istack on its own well, tied to vdds
# different kinds keep apart, as their tap rings would not line up
set x 62.0
foreach {name kind} {xms island xcs cascode1 xse p2 xsr p2 xrei2 p084 xpull pullup xdummy charge} {
    lassign [extent $kind] hx hy
    if {$name ne "xms"} {
        set x [expr {$x + ($kind eq $previous ? $hx : $hx + 0.6)}]
    }
    mos $name $kind $x [expr {2.655 - $hy}]
    set x [expr {$x + $hx}]
    set previous $kind
}
set island_end $x
rect nwell 60.02 -2.92 [expr {$island_end + 0.265}] 2.92
rail 2.655 60.3 [expr {$island_end - 0.25}]
tie xms s
tie xrei2 s
tie xpull s
drop top xs1 $pin(xms,d) [upper xms]
drop top xs1 $pin(xcs,s) [upper xcs]
drop top xs1 $pin(xpull,d) [upper xpull]
drop top xs1c $pin(xcs,d) [upper xcs]
drop top xs1c $pin(xse,s) [upper xse]
drop top xs2 $pin(xse,d) [upper xse]
drop top xs2 $pin(xsr,s) [upper xsr]
drop top istack $pin(xsr,d) [upper xsr]
reach top istack [expr {$pin(xsr,d) + 1.2}]
drop top ring_enb $pin(xrei2,d) [upper xrei2]
foreach {name net} {xms pbias xcs pstack xse enb xsr ring_enb xrei2 ring_en xpull ring_en xdummy pbias} {
    drop upper $net $pin($name,g) $pin($name,gy) h
}

# the dummy's source and drain reach ring_en from above, away from its pbias gate
drop top ring_en $pin(xdummy,s) [upper xdummy]
drop top ring_en $pin(xdummy,d) [upper xdummy]
lane ring_en [expr {$island_end + 0.75}] {top upper}

# logic, pmos row hung from one vdd rail and nmos row on one vss rail
set yp -18.2
set yn -33.2
set logic_p {
    xeni2 p084 en enb xeni4 p084 enb enp xpu p1 enp pbias
}
set x 23.0
foreach {name kind gate drain} $logic_p {
    mos $name $kind $x [expr {$yp - [lindex [extent $kind] 1]}]
    tie $name s
    drop upper $drain $pin($name,d) [upper $name]
    drop middle $gate $pin($name,g) $pin($name,gy) h
    set x [expr {$x + 2.18}]
}
rect nwell [expr {23.0 - 1.055}] [expr {$yp - 5.575}] [expr {$x - 2.18 + 1.055}] [expr {$yp + 0.265}]
rail $yp 22.0 57.75

set logic_n {
    xeni1 n042 en enb vss xeni3 n042 enb enp vss xrei1 n042 ring_en ring_enb vss
    xnsw n2 enp pcasc nk
}
set x 31.09
foreach {name kind gate drain source} $logic_n {
    mos $name $kind $x [expr {$yn + [lindex [extent $kind] 1]}]
    drop middle $gate $pin($name,g) $pin($name,gy) h
    if {$drain ne "-"} { drop lower $drain $pin($name,d) [lower $name] }
    if {$source eq "vss"} {
        tie $name s
    } elseif {$source ne "-"} {
        drop lower $source $pin($name,s) [lower $name]
    }
    set x [expr {$x + 2.18}]
}
rail $yn 29.3 44.6

# lanes between the channels
set x 45.5
foreach {net places} {
    pcasc {upper lower} enb {upper middle lower} enp {upper middle lower}
    ring_en {upper middle} ring_enb {upper lower}
} {
    lane $net $x $places
    set x [expr {$x + 0.6}]
}
lane ring_enb 58.8 {top upper}
via2 57.6 $track(top,vdd)
reach top vdd 57.6
stub 57.6 $yp $track(top,vdd)
via1 57.6 $yp

# pbias bypass under the vdd rail, its ring joining the rail
lassign [extent bypass] hx hy
mos xpbias_cap bypass 52.6 [expr {$yp - $hy}]
tie xpbias_cap s
tie xpbias_cap d
drop upper pbias $pin(xpbias_cap,g) $pin(xpbias_cap,gy) h

# nmos input row: sinks below, their cascodes above
set sinks {dummy y y n n s n n n y y dummy}
set drains {y ns n nd s ns}
array set count {y 0 n 0 s 0}
for {set i 0} {$i < [llength $sinks]} {incr i} {
    set unit [lindex $sinks $i]
    set x [expr {1.0 + $i * 5.43}]
    if {$unit eq "dummy"} {
        set name xds$i
        mos $name sink $x $ysink
        tie $name s
        tie $name d
        rect metal1 [expr {$pin($name,s) - 0.115}] [expr {$pin($name,hi) - 0.1}] [expr {$x - 1.9}] [expr {$pin($name,gy) + 0.03}]
        continue
    }
    incr count($unit)
    set name [dict get {y xnx n xnd s xns} $unit]
    if {$unit ne "s"} { append name $count($unit) }
    mos $name sink $x $ysink
    tie $name s
    stack sinks [dict get $drains $unit] $pin($name,d)
}
set sinkbar [expr {$ysink + 1.12}]
rect metal1 [expr {6.43 - 1.98}] [expr {$sinkbar - 0.115}] [expr {55.3 + 1.98}] [expr {$sinkbar + 0.115}]
set vssrail [expr {$ysink - 1.63}]
rail $vssrail -1.69 76.3

set ystacked [expr {$ysink + 7.43}]
set stacked {dummy k s k s k s k s k s dummy}
set count(k) 0
set count(s) 0
for {set i 0} {$i < [llength $stacked]} {incr i} {
    set unit [lindex $stacked $i]
    set x [expr {$i * 2.43}]
    if {$unit eq "dummy"} {
        mos xdk$i stacked $x $ystacked
        rect metal1 [expr {$x - 0.76}] [expr {$ystacked - 4.6}] [expr {$x + 0.76}] [expr {$ystacked - 3.8}]
        continue
    }
    if {$unit eq "s"} {
        set name xnk[incr count(s)]
        mos $name stacked $x $ystacked
        stack stacked ns $pin($name,s)
        stack stacked nk $pin($name,d)
        continue
    }
    incr count(k)
    set name xndk$count(k)
    mos $name stacked $x $ystacked
    stack stacked nd $pin($name,s)
    rect metal1 [expr {$x + 0.2}] [expr {$ystacked - 4.235}] [expr {$x + 0.76}] [expr {$ystacked - 3.7}]
}
set stackedbar [expr {$ystacked - 4.12}]
rect metal1 [expr {2.43 - 0.48}] [expr {$stackedbar - 0.115}] [expr {10 * 2.43 + 0.76}] [expr {$stackedbar + 0.115}]
rail [expr {$ystacked - 4.63}] -1.19 27.92

# ties across the input rows
via1 12.0 $stackedbar h
via1 12.0 $sinkbar h
stub 12.0 $sinkbar $stackedbar
via1 9.145 [expr {$ystacked - 4.63}]
via1 9.145 $vssrail
stub 9.145 $vssrail [expr {$ystacked - 4.63}]
via1 29.6 $yn
via1 29.6 $vssrail
stub 29.6 $vssrail $yn
foreach {net x} {nd 28.0 ns 28.6} {
    via2 $x $track(stacked,$net)
    via2 $x $track(sinks,$net)
    reach stacked $net $x
    reach sinks $net $x
    stub $x $track(sinks,$net) $track(stacked,$net)
}
reach lower nk $pin(xnk5,d)

# resistors in straight segments, joined end to end
set rcasc_length 11.4
proc segments {prefix x0 count length} {
    global pin
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $length
    dict set p guard 0
    set half [expr {$length / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * 1.27}]
        box values [at $x] [at -7.0] [at $x] [at -7.0]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $prefix$i {*}$p
        select cell $prefix$i
        centre $x -7.0
        set pin($prefix$i,top) [expr {-7.0 + $half + 1.0}]
        set pin($prefix$i,bottom) [expr {-7.0 - $half - 1.0}]
        set pin($prefix$i,x) $x
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "top" : "bottom"}]
        set x [expr {$x0 + $i * 1.27}]
        set y $pin($prefix$i,$end)
        rect metal1 [expr {$x - 0.125}] [expr {$y - 0.4}] [expr {$x + 1.27 + 0.125}] [expr {$y + 0.4}]
    }
}
segments xrcasc [expr {$island_end + 2.6}] 4 $rcasc_length
drop upper pbias $pin(xrcasc0,x) $pin(xrcasc0,bottom)
drop upper pcasc $pin(xrcasc3,x) $pin(xrcasc3,bottom)
drop upper pstack [expr {$pin(xrcasc2,x) + 0.635}] $pin(xrcasc2,top)

tracks

# ports
proc terminal {name layer x y} {
    box values [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
    port make
}
terminal vdd metal3 0.0 $track(top,vdd)
terminal vdds metal1 61.0 2.655
terminal vss metal1 0.0 $vssrail
terminal ibias metal1 30.0 $sinkbar
terminal en metal3 [expr {$pin(xeni2,g) + 0.4}] $track(middle,en)
terminal ring_en metal3 [expr {$pin(xrei2,g) - 1.0}] $track(upper,ring_en)
terminal ia metal3 [expr {4 * $pitch - 0.5}] $track(upper,ia)
terminal ib metal3 [expr {5 * $pitch - 0.5}] $track(upper,ib)
terminal pbias metal3 [expr {$pin(xrcasc0,x) - 1.0}] $track(upper,pbias)
terminal pcasc metal3 [expr {$pin(xrcasc3,x) - 1.0}] $track(upper,pcasc)
terminal istack metal3 [expr {$pin(xsr,d) + 0.8}] $track(top,istack)

select top cell
gds write bias_mirror.gds
quit -noprompt
