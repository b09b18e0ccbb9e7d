drc off
snap internal
load rc_core -silent

set pitch 2.27
set columns 48
set rows 8

# capacitor sides
# every run of units starts at the channel and has its own switch finger there, so no wire
# joins a bit's switched plates and their metal and junctions follow the bit
set channel 8.6
set lines_top [expr {$channel - 5.2}]
set line_pitch 0.5
set side_centre 46.0
set lines {c7 c6 c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0}

# upper half, one entry a column
# the lower half holds the bit of upper column 47 - c, which makes every bit point-symmetric
set upper {c7 c6 fx c7 c5 c4 c7 c6 fx c7 f5 c7 c6 c7 fx c5 c7 c6 c7 f4 c2 f2 c0 f0
    f1 c1 f3 c3 fx c7 c6 c5 c7 fx c7 c6 c4 c7 f5 c7 fx c6 c7 c5 c7 fx c6 c7}
array set run_length {c7 8 c6 8 c5 8 c4 8 c3 8 f5 8 f4 8 fx 8 c2 4 f3 4 c1 2 f2 2 c0 1 f1 1 f0 1 dm 0}

# painting
set T {0 0 1 1}

proc um {value} {
    return "[expr {round($value * 200.0) / 200.0}]um"
}

# magic's internal unit is 5 nm
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign $::T ox oy sx sy
    set a [expr {$ox + $sx * $x1}]
    set b [expr {$ox + $sx * $x2}]
    set c [expr {$oy + $sy * $y1}]
    set d [expr {$oy + $sy * $y2}]
    box values [grid [expr {min($a, $b)}]] [grid [expr {min($c, $d)}]] [grid [expr {max($a, $b)}]] [grid [expr {max($c, $d)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# kit device with its box centred on (x, y) of the current frame
proc device {name type x y settings} {
    lassign $::T ox oy sx sy
    set parameters [sky130::${type}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    if {$sx < 0} {sideways}
    if {$sy < 0} {upsidedown}
    lassign [box values] llx lly urx ury
    set hw [expr {($urx - $llx) / 400.0}]
    set hh [expr {($ury - $lly) / 400.0}]
    move to [um [expr {$ox + $sx * $x - $hw}]] [um [expr {$oy + $sy * $y - $hh}]]
    select clear
}

# wires reach half a width past their end points, so corners need no patches
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# transistor whose diffusion starts at y, centred on x, with its gate contact at the top or bottom
# it returns the source strip (left), the drain strip (right) and the gate contact
proc fet {name type w x y gate {l 0.15}} {
    set pmos [string match *pfet* $type]
    if {$pmos} {
        set near 0.31
        set far 0.5
        set reach 0.32
    } else {
        set near 0.13
        set far 0.44
        set reach 0.275
    }
    if {$gate eq "top"} {
        set centre [expr {$y + $w / 2.0 + ($far - $near) / 2.0}]
        set settings [list w $w l $l topc 1 botc 0 guard 0]
        set pad [expr {$y + $w + $reach}]
    } else {
        set centre [expr {$y + $w / 2.0 - ($far - $near) / 2.0}]
        set settings [list w $w l $l topc 0 botc 1 guard 0]
        set pad [expr {$y - $reach}]
    }
    device $name sky130_fd_pr__$type $x $centre $settings
    set strip [expr {$l / 2.0 + 0.145}]
    return [dict create source [expr {$x - $strip}] drain [expr {$x + $strip}] \
        bottom $y top [expr {$y + $w}] middle [expr {$y + $w / 2.0}] pad $pad]
}

proc side_frame {side} {
    set sign [expr {$side == 1 ? 1 : -1}]
    set ::T [list 0 [expr {$sign * $::side_centre}] 1 $sign]
}

proc half_frame {side half column} {
    set sign [expr {$side == 1 ? 1 : -1}]
    set h [expr {$half eq "upper" ? 1 : -1}]
    set ::T [list [expr {$column * $::pitch}] [expr {$sign * ($::side_centre + $h * $::channel)}] $h [expr {$sign * $h}]]
}

# one 1.43 um unit in a row of the current half column
# a dummy ties its top plate to the side through the shield on its right
proc unit {row kind} {
    set v [expr {$row * $::pitch}]
    rect m4 -0.17 $v 0.17 [expr {$v + 1.43}]
    if {$kind eq "dummy"} {
        rect m4 0 [expr {$v + 0.565}] 1.0 [expr {$v + 0.865}]
    }
    rect mimcap -0.715 $v 0.715 [expr {$v + 1.43}]
    rect mimcc -0.16 [expr {$v + 0.555}] 0.16 [expr {$v + 0.875}]
}

# side shield in the gap right of the current column, tied to the sheet in every row gap
# it carries on between the landings in the channel, so neighbouring runs couple to the side
# and not to each other
proc shield {} {
    set x [expr {$::pitch / 2.0}]
    rect m4 [expr {$x - 0.17}] -2.1 [expr {$x + 0.17}] [expr {$::rows * $::pitch + 1.43}]
    rect m3 [expr {$x - 0.15}] -2.1 [expr {$x + 0.15}] 0
    for {set row 0} {$row < $::rows} {incr row} {
        set v [expr {$row * $::pitch + 1.855}]
        rect via3 [expr {$x - 0.16}] [expr {$v - 0.16}] [expr {$x + 0.16}] [expr {$v + 0.16}]
    }
}

# switch finger widths follow the run, 0.21 um a unit
proc finger_width {length} {
    return [expr {max(0.42, 0.21 * $length)}]
}

proc line_centre {bit} {
    set index [lsearch $::lines $bit]
    return [expr {$::lines_top - $index * $::line_pitch - 0.15}]
}

# half column with a run of one bit from the channel outward and dummies beyond it
proc half_column {side half column bit} {
    half_frame $side $half $column
    set length $::run_length($bit)
    for {set row 0} {$row < $::rows} {incr row} {
        unit $row [expr {$row < $length ? "run" : "dummy"}]
    }
    if {$length == 0} return
    rect m4 -0.17 0 0.17 [expr {($length - 1) * $::pitch + 1.43}]
    rect m4 -0.58 -2.02 0.17 0
    rect m3 -0.53 -2.07 -0.13 -1.45
    rect m2 -0.53 -1.96 -0.13 -1.56
    rect via3 -0.49 -1.92 -0.17 -1.6
    rect via2 -0.47 -1.9 -0.19 -1.62
    if {$bit eq "fx"} {
        rect m2 -0.53 -4.4 -0.13 -1.56
        return
    }
    rect via1 -0.46 -1.89 -0.2 -1.63

    set width [finger_width $length]
    set bottom [expr {-2.05 - $width}]
    device "s${side}${half}$column" sky130_fd_pr__nfet_01v8 -0.55 [expr {$bottom - 0.44 + ($width + 0.57) / 2.0}] \
        [list w $width l 0.15 topc 0 botc 1 guard 0]

    # drain straight up to the landing, source around the gate contact to the rail
    rect m1 -0.49 -2.1 -0.17 -1.56
    rect m1 -1.09 $bottom -0.655 [expr {$bottom + 0.23}]
    rect m1 -1.09 -4.71 -0.86 [expr {$bottom + 0.23}]
    rect m1 -1.135 -4.74 -0.815 -4.36
    rect via1 -1.105 -4.68 -0.845 -4.42

    # gate down to its line
    set pad [expr {$bottom - 0.275}]
    if {$half eq "upper"} {
        set v [expr {[line_centre $bit] - $::channel}]
    } else {
        set v [expr {-[line_centre $bit] - $::channel}]
    }
    rect m1 -0.65 $v -0.45 $pad
    rect m1 -0.71 [expr {$v - 0.16}] -0.39 [expr {$v + 0.16}]
    rect via1 -0.68 [expr {$v - 0.13}] -0.42 [expr {$v + 0.13}]
}

proc ring_column {side column} {
    foreach half {upper lower} {
        half_frame $side $half $column
        for {set row 0} {$row <= $::rows} {incr row} {
            unit $row dummy
        }
    }
}

proc capacitor_side {side} {
    set last [expr {$::columns - 1}]
    for {set column 0} {$column < $::columns} {incr column} {
        set bit [lindex $::upper $column]
        half_column $side upper $column $bit
        set mirror [lindex $::upper [expr {$last - $column}]]
        if {$mirror eq "f0"} {set mirror dm}
        half_column $side lower $column $mirror
        foreach half {upper lower} {
            half_frame $side $half $column
            unit $::rows dummy
        }
    }
    ring_column $side -1
    ring_column $side $::columns
    for {set gap -1} {$gap <= $::columns + 1} {incr gap} {
        half_frame $side upper [expr {$gap - 1}]
        shield
        half_frame $side lower $gap
        shield
    }

    # bottom plate sheets, joined across the channel at both ends
    side_frame $side
    set left [expr {-1.5 * $::pitch - 0.5}]
    set right [expr {($::columns + 0.5) * $::pitch + 0.5}]
    set outer [expr {$::channel + $::rows * $::pitch + 1.73}]
    rect m3 $left [expr {$::channel - 0.2}] $right $outer
    rect m3 $left [expr {-$::channel + 0.2}] $right [expr {-$outer}]
    rect m3 $left -$::channel [expr {-0.5 * $::pitch + 0.15}] $::channel
    rect m3 [expr {($::columns - 0.5) * $::pitch - 0.15}] -$::channel $right $::channel

    # ground rails over substrate taps, with contacts clear of the gate and source jogs
    foreach sign {1 -1} {
        set y [expr {$sign * ($::channel - 4.55)}]
        rect m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        rect psd -1.1 [expr {$y - 0.22}] [expr {$last * $::pitch + 1.1}] [expr {$y + 0.22}]
        rect li -1.1 [expr {$y - 0.2}] [expr {$last * $::pitch + 1.1}] [expr {$y + 0.2}]
        for {set column 0} {$column < $::columns} {incr column} {
            foreach offset {0.2 0.75} {
                set x [expr {$column * $::pitch + $sign * $offset}]
                square psc $x $y 0.17
                square mcon $x $y 0.17
                square m1 $x $y 0.32
                square via1 $x $y 0.26
            }
        }
    }

    # gate lines
    foreach bit $::lines {
        set y [line_centre $bit]
        rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# logic rows, ground rail at the origin and supply rail one row height away
set row_height 5.85
set stack_x -30.0
set ground_trunk [expr {$stack_x + 13.8}]
set supply_trunk [expr {$stack_x - 2.3}]
set pin_x [expr {$stack_x - 3.5}]

proc row_frame {row} {
    if {$row % 2 == 0} {
        set ::T [list $::stack_x [expr {$row * $::row_height}] 1 1]
    } else {
        set ::T [list $::stack_x [expr {($row + 1) * $::row_height}] 1 -1]
    }
}

# global y of a row's local y
proc row_y {row y} {
    if {$row % 2 == 0} {
        return [expr {$row * $::row_height + $y}]
    }
    return [expr {($row + 1) * $::row_height - $y}]
}

proc rails {right} {
    set h $::row_height
    hwire m1 0 -0.5 [expr {$::ground_trunk - $::stack_x + 0.3}] 0.5
    hwire m1 $h [expr {$::supply_trunk - $::stack_x - 0.3}] $right 0.5
    rect nwell -0.7 2.5 [expr {$right + 0.2}] [expr {$h + 0.4}]
    rect psd -0.5 -0.2 $right 0.2
    rect nsd -0.5 [expr {$h - 0.2}] $right [expr {$h + 0.2}]
    rect li -0.5 -0.17 $right 0.17
    rect li -0.5 [expr {$h - 0.17}] $right [expr {$h + 0.17}]
    for {set x -0.2} {$x < $right - 0.2} {set x [expr {$x + 0.5}]} {
        square psc $x 0 0.17
        square mcon $x 0 0.17
        square nsc $x $h 0.17
        square mcon $x $h 0.17
    }
    via1_at [expr {$::supply_trunk - $::stack_x}] $h
}

# column of one nfet and one pfet with joined gates, input at (x - 0.55, 2.3)
proc pair {name x wn wp {lp 0.15}} {
    set n [fet ${name}n nfet_01v8 $wn $x 0.6 top]
    set p [fet ${name}p pfet_01v8 $wp $x 3.0 bottom $lp]
    vwire m1 $x [dict get $n pad] [dict get $p pad] 0.2
    hwire m1 2.3 [expr {$x - 0.55}] $x 0.2
    return [list $n $p]
}

proc to_ground {device} {
    vwire m1 [dict get $device source] 0 [expr {[dict get $device bottom] + 0.1}] 0.23
}

proc to_supply {device} {
    vwire m1 [dict get $device source] [expr {[dict get $device top] - 0.1}] $::row_height 0.23
}

# inverter with its output on m2 at x + 0.22
proc inverter {name x wn wp} {
    lassign [pair $name $x $wn $wp] n p
    to_ground $n
    to_supply $p
    set out [dict get $n drain]
    via1_at $out [dict get $n middle]
    via1_at $out [dict get $p middle]
    vwire m2 $out [dict get $n middle] [dict get $p middle] 0.4
    return [list $out [dict get $n middle] [dict get $p middle]]
}

# two-input nor, input a on the pfet next to the supply
proc nor {name x} {
    lassign [pair ${name}a $x 0.42 1.68] na pa
    lassign [pair ${name}b [expr {$x + 1.5}] 0.42 1.68] nb pb
    to_ground $na
    to_ground $nb
    to_supply $pa
    hwire m1 [expr {[dict get $pa top] - 0.15}] [dict get $pa drain] [dict get $pb source] 0.23
    set out [dict get $nb drain]
    via1_at [dict get $na drain] [dict get $na middle]
    via1_at $out [dict get $nb middle]
    via1_at $out [dict get $pb middle]
    hwire m2 [dict get $na middle] [dict get $na drain] $out 0.32
    vwire m2 $out [dict get $nb middle] [dict get $pb middle] 0.4
    return [list $out [dict get $nb middle] [dict get $pb middle]]
}

# m1 input of a column reached from m2
proc input_from_m2 {x} {
    via1_at [expr {$x - 0.55}] 2.3
}

proc stack13 {x y} {via1_at $x $y; via2_at $x $y}
proc stack14 {x y} {via1_at $x $y; via2_at $x $y; via3_at $x $y}
proc stack24 {x y} {via2_at $x $y; via3_at $x $y}

proc pin {name layer x y} {
    lassign $::T ox oy sx sy
    set gx [expr {$ox + $sx * $x}]
    set gy [expr {$oy + $sy * $y}]
    box values [grid [expr {$gx - 0.1}]] [grid [expr {$gy - 0.1}]] [grid [expr {$gx + 0.1}]] [grid [expr {$gy + 0.1}]]
    label $name c $layer
    port make
}

# bit drivers, two bits a row, outputs to the gate line buses on m2
proc bus_x {bit} {
    return [expr {-15.0 + 0.8 * [lsearch $::lines $bit]}]
}

set driver_rows {2 {c7 c6} 3 {c5 c4} 4 {c3 c2} 5 {c1 c0} -3 {f5 f4} -4 {f3 f2} -5 {f1 f0}}
array set driver_strength {c7 {1 2} c6 {1 2} c5 {1 2} c4 {1 2}}
set driver_outputs {}

proc pin_net {bit} {
    return "[expr {[string index $bit 0] eq "c" ? "trim" : "code"}][string index $bit 1]"
}

foreach {row bits} $driver_rows {
    row_frame $row
    rails 7.5
    foreach bit $bits column {0 1} {
        set x [expr {1.0 + 3.0 * $column}]
        lassign [expr {[info exists driver_strength($bit)] ? $driver_strength($bit) : {0.42 0.84}}] wn wp
        lassign [inverter d${bit}a $x 0.42 0.84] a_out
        lassign [inverter d${bit}b [expr {$x + 1.5}] $wn $wp] b_out b_low b_high
        hwire m2 2.3 $a_out [expr {$x + 0.95}] 0.32
        input_from_m2 [expr {$x + 1.5}]
        if {$column == 0} {
            hwire m1 2.3 [expr {$::pin_x - $::stack_x}] $x 0.2
            pin [pin_net $bit] m1 [expr {$::pin_x - $::stack_x + 0.1}] 2.3
            vwire m2 $b_out $b_low 4.6 0.4
            via2_at $b_out 4.6
            hwire m3 4.6 $b_out 7.0 0.3
            via2_at 7.0 4.6
            set y 4.6
            set start 7.0
        } else {
            hwire m1 1.3 [expr {$::pin_x - $::stack_x}] -0.4 0.2
            pin [pin_net $bit] m1 [expr {$::pin_x - $::stack_x + 0.1}] 1.3
            stack13 -0.4 1.3
            vwire m3 -0.4 1.3 2.3 0.3
            hwire m3 2.3 -0.4 [expr {$x - 0.55}] 0.3
            stack13 [expr {$x - 0.55}] 2.3
            set y 3.4
            set start $b_out
        }
        hwire m2 $y $start [expr {[bus_x $bit] - $::stack_x}] 0.3
        lappend driver_outputs $bit [row_y $row $y]
    }
}

# side 1 reset from phi2 and hold
row_frame 1
rails 7.5
lassign [nor r1 1.0] rst1_n
input_from_m2 4.0
hwire m2 2.3 $rst1_n 3.45 0.32
lassign [inverter r1i 4.0 0.42 0.84] rst1 rst1_low rst1_high

# phase inverters
row_frame 0
rails 7.5
lassign [inverter p1 1.0 0.84 1.68] phi1_n phi1_n_low phi1_n_high
lassign [inverter p2 2.5 0.84 1.68] phi2_n phi2_n_low
input_from_m2 2.5

# side 2 reset from phi1 and hold
row_frame -1
rails 7.5
lassign [nor r2 1.0] rst2_n
input_from_m2 4.0
hwire m2 2.3 $rst2_n 3.45 0.32
lassign [inverter r2i 4.0 0.42 0.84] rst2 rst2_low rst2_high

# enable inverter, release delay and hold
row_frame -2
rails 12.5
lassign [inverter en 1.0 0.42 0.84] en_n
via1_at 1.7 2.3
hwire m2 2.3 $en_n 1.7 0.32
hwire m1 2.3 1.7 2.45 0.2
lassign [pair dl 3.0 1 0.42 2] delay_n delay_p
to_ground $delay_n
to_supply $delay_p
via1_at [dict get $delay_n drain] [dict get $delay_n middle]
via1_at [dict get $delay_p drain] [dict get $delay_p middle]
vwire m2 [dict get $delay_p drain] [dict get $delay_n middle] [dict get $delay_p middle] 0.4
hwire m2 [dict get $delay_n middle] [dict get $delay_n drain] [dict get $delay_p drain] 0.32
input_from_m2 6.0
hwire m2 2.3 [dict get $delay_p drain] 5.45 0.32
lassign [inverter ho 6.0 0.42 0.84] hold hold_low hold_high
hwire m1 2.3 [expr {$pin_x - $stack_x}] 0.45 0.2
pin en m1 [expr {$pin_x - $stack_x + 0.1}] 2.3

# release capacitor, top plate on release
rect m3 8.36 0.4 12.64 5.14
rect mimcap 8.5 1.0 12.5 5.0
rect mimcc 8.8 1.3 12.2 4.7
rect m4 8.7 1.2 12.3 4.8
stack24 4.8 2.3
hwire m4 2.3 4.8 8.7 0.4
via1_at 10.5 0.3
via2_at 10.5 0.6
vwire m2 10.5 0.3 0.6 0.4

# phase and reset nets
set sx $stack_x
set T [list $sx 0 1 1]
hwire m1 2.3 [expr {$pin_x - $sx}] 0.45 0.2
pin phi1 m1 [expr {$pin_x - $sx + 0.1}] 2.3
stack13 0.0 2.3
vwire m3 0.0 -2.3 4.0 0.3
via3_at 0.0 4.0
hwire m3 -2.3 0.0 0.45 0.5
stack13 0.45 -2.3
hwire m1 4.7 [expr {$pin_x - $sx}] -0.9 0.2
pin phi2 m1 [expr {$pin_x - $sx + 0.1}] 4.7
stack13 -0.9 4.7
vwire m3 -0.9 3.2 9.4 0.3
via3_at -0.9 3.2
hwire m3 9.4 -0.9 0.45 0.3
stack13 0.45 9.4
stack24 1.95 3.2
vwire m2 1.95 2.3 3.2 0.32
# hold to both nors
set hold_top [expr {-11.7 + $hold_high}]
vwire m2 $hold $hold_top -8.0 0.4
hwire m2 -8.0 $hold 6.9 0.32
via2_at 6.9 -8.0
vwire m3 6.9 -8.0 9.4 0.3
hwire m3 9.4 1.95 6.9 0.3
stack13 1.95 9.4
hwire m3 -2.3 1.95 6.9 0.3
stack13 1.95 -2.3

# buses to the switches on m4
set bus_end 17.5
hwire m4 3.2 -0.9 [expr {$bus_end - $sx}] 0.3
hwire m4 4.0 0.0 [expr {$bus_end - $sx}] 0.3
vwire m2 $phi1_n $phi1_n_high 4.8 0.4
stack24 $phi1_n 4.8
hwire m4 4.8 $phi1_n [expr {$bus_end - $sx}] 0.3
set rst1_tap [expr {11.7 - 3.0}]
stack24 $rst1 $rst1_tap
vwire m4 $rst1 5.6 $rst1_tap 0.3
hwire m4 5.6 $rst1 [expr {$bus_end - $sx}] 0.3
stack24 $rst2 -3.0
vwire m4 $rst2 -4.8 -3.0 0.3
hwire m4 -4.8 $rst2 [expr {$bus_end - $sx}] 0.3
stack24 $phi2_n 1.0
vwire m4 $phi2_n -5.6 1.0 0.3
hwire m4 -5.6 $phi2_n [expr {$bus_end - $sx}] 0.3

# supply trunks
set T {0 0 1 1}
set top [row_y 5 5.85]
set bottom [expr {-5 * $row_height}]
vwire m2 $supply_trunk [expr {$bottom - 0.3}] [expr {$top + 0.3}] 0.6
vwire m1 $ground_trunk -52.0 52.0 0.6
pin vdd m2 $supply_trunk $top
pin vss m1 $ground_trunk 51.5

# gate line buses
foreach {bit y} $driver_outputs {
    set x [bus_x $bit]
    set line_y [expr {$side_centre + [line_centre $bit]}]
    vwire m3 $x [expr {-$line_y - 0.2}] [expr {max($line_y, $y) + 0.2}] 0.3
    via2_at $x $y
    via2_at $x $line_y
    via2_at $x [expr {-$line_y}]
    hwire m2 $line_y $x -3.0 0.3
    hwire m2 [expr {-$line_y}] $x -3.0 0.3
}

# channel ground rails to the ground trunk
foreach y [list [expr {$side_centre + $channel - 4.55}] [expr {$side_centre - $channel + 4.55}]] {
    foreach sign {1 -1} {
        hwire m2 [expr {$sign * $y}] $ground_trunk -3.0 0.5
        via1_at $ground_trunk [expr {$sign * $y}]
    }
}

# chopper switches, charge dummies and side resets, the lower row a mirror of the upper one
# each entry gives name, fingers, finger width, gate and the nets of the left and right strips
set switch_rows {
    1 {mr1 1 0.42 rst1 {ground side} md1 2 6 phi1_n {side side} ms1 2 6 phi1 {side node}
       mdb 3 6 phi1 {node node} mrb 4 6.5 phi2 {node top}}
    -1 {mr2 1 0.42 rst2 {ground side} md2 2 6 phi2_n {side side} ms2 2 6 phi2 {side node}
       mda 3 6 phi2 {node node} mra 4 6.5 phi1 {node top}}
}
array set bus_y {rst1 5.6 phi1_n 4.8 phi1 4.0 phi2 3.2 rst2 -4.8 phi2_n -5.6}
set resistor_x {21.0 23.0 25.0 27.0 29.2 31.2}

proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect psd [expr {$a + 0.03}] [expr {$b + 0.03}] [expr {$c - 0.03}] [expr {$d - 0.03}]
        rect li [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        rect m1 $a $b $c $d
    }
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.6}]} {
        foreach y [list [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]] {
            square psc $x $y 0.17
            square mcon $x $y 0.17
        }
    }
    for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.5} {set y [expr {$y + 0.6}]} {
        foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
            square psc $x $y 0.17
            square mcon $x $y 0.17
        }
    }
}

foreach {sign devices} $switch_rows {
    set T [list 0 0 1 $sign]
    set side [expr {$sign > 0 ? "side1" : "side2"}]
    set x 2.0
    array unset stacks
    set keep_out {}
    foreach {name fingers width gate strips} $devices {
        set first $x
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set d [fet $name$finger nfet_01v8 $width $x 8.0 bottom]
            foreach strip [list [dict get $d source] [dict get $d drain]] net $strips {
                set top [expr {8.0 + $width - 0.1}]
                switch $net {
                    ground {
                        rect m1 [expr {$strip - 0.435}] 8.0 [expr {$strip + 0.115}] 8.23
                        vwire m1 [expr {$strip - 0.32}] 6.9 8.115 0.23
                        via1_at [expr {$strip - 0.32}] 6.9
                        lappend keep_out [expr {$strip - 0.32}]
                    }
                    node {
                        vwire m1 $strip $top 16.36 0.23
                        via1_at $strip 16.2
                        lappend stacks(node) $strip
                    }
                    default {
                        vwire m1 $strip $top 15.46 0.23
                        stack13 $strip 15.3
                        lappend stacks($net) $strip
                    }
                }
            }
            lassign $strips left right
            if {$left eq $right && $left ne "ground"} {
                set v [expr {$left eq "node" ? 16.2 : 15.3}]
                rect m1 [expr {$x - 0.38}] [expr {$v - 0.16}] [expr {$x + 0.38}] [expr {$v + 0.16}]
                rect m2 [expr {$x - 0.42}] [expr {$v - 0.2}] [expr {$x + 0.42}] [expr {$v + 0.2}]
            }
            set last $x
            set x [expr {$x + 1.1}]
        }
        hwire m1 7.725 [expr {$first - 0.145}] [expr {$last + 0.145}] 0.23
        set stub [expr {$sign > 0 ? $first : $last}]
        set v [expr {$sign * $bus_y($gate)}]
        vwire m1 $stub $v 7.725 0.2
        stack14 $stub $v
        lappend keep_out $stub
        set x [expr {$x + 0.5}]
    }

    # ground rail over taps between the gate stubs
    hwire m2 6.9 $ground_trunk 19.55 0.5
    via1_at $ground_trunk 6.9
    via1_at 19.55 6.9
    rect psd 1.0 6.68 17.2 7.12
    rect li 1.0 6.73 17.2 7.07
    for {set tap 1.5} {$tap < 17.0} {set tap [expr {$tap + 0.55}]} {
        set clear 1
        foreach x $keep_out {
            if {abs($tap - $x) < 0.45} {set clear 0}
        }
        if {!$clear} continue
        square psc $tap 6.9 0.17
        square mcon $tap 6.9 0.17
        via1_at $tap 6.9
    }

    # side up to its sheet, node out to the edge, resistor top over to the first segment
    set xs $stacks(side)
    hwire m3 15.3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
    rect m3 [expr {[lindex $xs 0] - 0.25}] 15.3 [expr {[lindex $xs 0] + 2.0}] 17.8
    set xs $stacks(node)
    hwire m2 16.2 [expr {[lindex $xs 0] - 0.2}] 111.0 0.5
    set xs $stacks(top)
    set join [expr {$sign > 0 ? 23.0 : 22.0}]
    hwire m3 15.3 [expr {[lindex $xs 0] - 0.25}] [expr {$join + 0.15}] 0.5
    vwire m3 $join [expr {$sign > 0 ? 10.6 : -10.9}] 15.3 0.3
    pin [expr {$sign > 0 ? "nb" : "na"}] m2 110.8 16.2
}

# resistor row with a dummy at each end
set T {0 0 1 1}
lassign $resistor_x dummy_high r1x r2x r3x rgx dummy_generic
foreach name {rdh rh1 rh2 rh3} x [list $dummy_high $r1x $r2x $r3x] {
    device $name sky130_fd_pr__res_high_po_0p69 $x 0 {w 0.69 l 19.5 guard 0}
}
foreach name {rg rdg} x [list $rgx $dummy_generic] {
    device $name sky130_fd_pr__res_generic_po $x -6.67 {w 1 l 6 guard 0}
}
hwire m3 10.75 22.0 23.15 0.3
stack13 $r1x 10.75
hwire m1 -10.75 $r1x $r2x 0.3
hwire m1 10.75 $r2x $r3x 0.3
hwire m1 -10.75 $r3x $rgx 0.3
tap_ring 19.3 -13.4 33.2 13.4
hwire m1 10.75 19.5 $dummy_high 0.3
hwire m1 -10.75 19.5 $dummy_high 0.3
hwire m1 -2.6 $rgx 33.0 0.3
hwire m1 -10.75 $dummy_generic 33.0 0.3

capacitor_side 1
capacitor_side 2

select top cell
gds write rc_core
