# Nunap core layout

set out build/layout
units microns
drc off
snap internal

# Output match sizes, kept equal to XRT, XCT and XCC in ip/output_match.sp: RT's length from 1.4 to 2.4 um
# on the 10 nm grid (its width stays 8 um), and the sides of CT and CC from 30 to 60 um.
# The match is drawn from these three, so a retune changes only these lines and the schematic.
set rt_l 1.8
set ct_side 60
set cc_side 45

# Strap primitives

set flip {1 1}

proc tx {x} { return [expr {[lindex $::flip 0] * $x}] }
proc ty {y} { return [expr {[lindex $::flip 1] * $y}] }

proc orient {turn mirror} {
    if {$turn} { return 90 }
    set key "[lindex $::flip 0],[expr {[lindex $::flip 1] * ($mirror ? -1 : 1)}]"
    return [dict get {1,1 0 1,-1 v -1,1 h -1,-1 180} $key]
}

proc setbox {x1 y1 x2 y2} {
    set xa [tx $x1]; set xb [tx $x2]; set ya [ty $y1]; set yb [ty $y2]
    box [expr {min($xa,$xb)}]um [expr {min($ya,$yb)}]um [expr {max($xa,$xb)}]um [expr {max($ya,$yb)}]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Metals grow past each cut by the kit's enclosure, and the top metals keep their minimum width.
proc via {x1 y1 x2 y2 low high} {
    set grow {1 0.06 2 0.06 3 0.06 4 0.06 5 0.1 6 0.45 7 0.5}
    set least {1 0 2 0.38 3 0.38 4 0.38 5 0.38 6 1.64 7 2.0}
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    for {set level $low} {$level <= $high} {incr level} {
        set g [dict get $grow $level]
        set half [expr {[dict get $least $level] / 2.0}]
        set cx [expr {($xa + $xb) / 2.0}]; set cy [expr {($ya + $yb) / 2.0}]
        set ma [expr {min($xa - $g, $cx - $half)}]; set mb [expr {max($xb + $g, $cx + $half)}]
        set na [expr {min($ya - $g, $cy - $half)}]; set nb [expr {max($yb + $g, $cy + $half)}]
        rect m$level $ma $na $mb $nb
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $xa $ya $xb $yb
    }
}

proc unpaint {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    erase $layer
}

proc tie {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc place {name cell x y {turn 0} {mirror 0}} {
    box 0 0 0 0
    getcell $cell [orient $turn $mirror] child 0 0 parent [tx $x]um [ty $y]um
    identify $name
}

proc device {name generator x y turn args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set cell [instance list celldef $name]
    delete
    place $name $cell $x $y $turn
}

proc pin {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Name a net for the match where symmetric cells would leave it unnamed, so that benches can probe it
proc netname {net layer x y} {
    setbox $x $y [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net FreeSans 0.3um 0 0 0 c $layer
}

proc edit {cell} {
    cellname create $cell
    load $cell
    set ::flip {1 1}
}

# Long rsil resistors are painted as meanders, because Magic extracts its own snake resistor with a negative width.
# Legs are sized so that the extracted length, area over width, equals l.
proc meander {x y w l legs} {
    set pitch [expr {$w + 0.4}]
    set leg [expr {($l - ($legs - 1) * ($pitch + $w)) / $legs}]
    set leg [expr {round($leg / 0.005) * 0.005}]
    for {set i 0} {$i < $legs} {incr i} {
        set xa [expr {$x + $i * $pitch}]
        rect rsil $xa $y [expr {$xa + $w}] [expr {$y + $leg}]
        if {$i < $legs - 1} {
            if {$i % 2 == 0} {
                rect rsil $xa [expr {$y + $leg}] [expr {$xa + $pitch + $w}] [expr {$y + $leg + $w}]
            } else {
                rect rsil $xa [expr {$y - $w}] [expr {$xa + $pitch + $w}] $y
            }
        }
    }
    set last [expr {$x + ($legs - 1) * $pitch}]
    set top [expr {$legs % 2 == 0 ? 0 : 1}]
    set ends [list [list $x $y 0] [list $last [expr {$top ? $y + $leg : $y}] $top]]
    set pins {}
    foreach end $ends {
        lassign $end xa ya up
        set cx [expr {$xa + $w / 2.0}]
        if {$up} {
            rect poly $xa $ya [expr {$xa + $w}] [expr {$ya + 0.35}]
            set cy [expr {$ya + 0.2}]
        } else {
            rect poly $xa [expr {$ya - 0.35}] [expr {$xa + $w}] $ya
            set cy [expr {$ya - 0.2}]
        }
        rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
        via [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}] 1 2
        lappend pins [list $cx $cy]
    }
    return $pins
}

# Pins and channel straps

set at [dict create]
proc mark {key x y} { dict set ::at $key [list [tx $x] [ty $y]] }
proc px {key} { return [lindex [dict get $::at $key] 0] }
proc py {key} { return [lindex [dict get $::at $key] 1] }

proc stub {key y} {
    set x [px $key]; set y0 [py $key]
    rect m2 [expr {$x - 0.2}] [expr {min($y, $y0) - 0.16}] [expr {$x + 0.2}] [expr {max($y, $y0) + 0.16}]
    via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 2 3
}

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.26}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.26}] [expr {$y + 0.2}]
}

proc riser {x y1 y2 args} {
    rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.26}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.26}]
    foreach y [list $y1 $y2 {*}$args] {
        via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 3 4
    }
}

proc resistor {name x y w l legs} {
    set pins [meander $x $y $w $l $legs]
    mark $name.a {*}[lindex $pins 0]
    mark $name.b {*}[lindex $pins 1]
    return [expr {$x + ($legs - 1) * ($w + 0.4) + $w}]
}

# Kit npn13G2 cells

gds readonly true
gds read $out/npn13G2_1.gds
gds read $out/npn13G2_8.gds

# Stage two

puts "drawing stage two"
edit stage2
set xq 12.0

foreach {index sx sy} {1 -1 1  2 1 1  3 -1 -1  4 1 -1} {
    set flip [list $sx $sy]

    # cascode pair
    place Q2b_$index npn13G2_8 $xq 6.0 0 1
    place Q2a_$index npn13G2_8 $xq 14.11 0 1

    # collector up to the strap
    rect m1 [expr {$xq - 0.925}] 1.0 [expr {$xq + 13.875}] 4.98
    via [expr {$xq - 0.5}] 1.25 [expr {$xq + 13.45}] 3.35 1 7

    # emitter of Q2b onto the collector of Q2a
    rect m2 [expr {$xq - 0.925}] 5.5 [expr {$xq + 13.875}] 13.09
    via [expr {$xq - 0.6}] 12.77 [expr {$xq + 13.55}] 12.97 1 2

    # cascode base through Rbcas
    rect m1 [expr {$xq - 4.7}] 7.02 [expr {$xq - 0.975}] 7.26
    device Rbcas_$index rsil [expr {$xq - 7.2}] 7.14 1 w 1 l 4.5 bar 0 guard 0

    # base line of Q2a
    rect m1 [expr {$xq - 0.975}] 15.13 [expr {$xq + 13.925}] 19.8
    via [expr {$xq - 0.6}] 19.3 [expr {$xq + 13.55}] 19.6 1 2

    # emitter to Re2, two rppd halves with their inner heads on the emitter and outer heads on ground
    device Re2a_$index rppd [expr {$xq + 24.6}] 12.4 0 w 10 l 0.66 bar 0 guard 0
    device Re2b_$index rppd [expr {$xq + 24.6}] 15.8 0 w 10 l 0.66 bar 0 guard 0
    rect m2 [expr {$xq + 13.0}] 13.34 [expr {$xq + 18.4}] 14.895
    rect m2 [expr {$xq + 16.6}] 10.2 [expr {$xq + 18.4}] 18.0
    rect m2 [expr {$xq + 18.0}] 12.782 [expr {$xq + 19.8}] 13.152
    rect m2 [expr {$xq + 18.0}] 15.048 [expr {$xq + 19.8}] 15.418
    rect m2 [expr {$xq + 29.4}] 11.648 [expr {$xq + 31.0}] 12.018
    rect m2 [expr {$xq + 29.4}] 16.182 [expr {$xq + 31.0}] 16.552
    via [expr {$xq - 0.6}] 13.55 [expr {$xq + 13.5}] 14.7 2 3
    rect m3 [expr {$xq + 13.0}] 13.45 [expr {$xq + 18.4}] 14.8
    via [expr {$xq + 16.7}] 10.4 [expr {$xq + 18.3}] 17.8 2 3

    # mark the inner nets for their names in the top cell
    mark mid_$index [expr {$xq + 6.0}] 9.0
    mark emit_$index [expr {$xq + 15.5}] 14.0
    mark bcas_$index [expr {$xq - 2.8}] 7.1
}
set flip {1 1}

# base line, both rows
foreach sy {-1 1} {
    set flip [list 1 $sy]
    rect m2 -26.0 19.0 26.0 20.0
    via -2.0 19.2 -1.4 19.8 2 3
}
set flip {1 1}
rect m3 -2.0 -19.8 -1.4 19.8

# cascode base line
foreach sy {-1 1} {
    set flip [list 1 $sy]
    rect m2 -2.6 6.84 2.6 7.44
    via -0.3 6.9 0.3 7.38 2 3
}
set flip {1 1}
rect m3 -0.3 -7.38 0.3 24.0

# collector strap in TopMetal2
rect m6 -26.3 -3.8 26.3 3.8
rect m7 -26.5 -3.6 56.0 3.6

# ground rails with substrate ties
foreach sx {-1 1} {
    set flip [list $sx 1]
    set x0 [expr {$xq + 30.85}]
    rect m1 $x0 -22.0 [expr {$x0 + 4.2}] 22.0
    rect m2 $x0 -22.0 [expr {$x0 + 4.2}] 22.0
    rect m3 $x0 -22.0 [expr {$x0 + 4.2}] 22.0
    tie [expr {$x0 + 1.7}] -21.5 [expr {$x0 + 3.2}] 21.5
    via [expr {$x0 + 0.5}] -21.5 [expr {$x0 + 3.7}] 21.5 1 3
}
set flip {1 1}

# substrate-tie ring
foreach {x1 y1 x2 y2} {-49.0 -24.0 49.0 -23.0  -49.0 23.0 49.0 24.0  -49.0 -24.0 -48.0 24.0  48.0 -24.0 49.0 24.0} {
    tie $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}
rect m1 47.0 -2.0 48.1 2.0
rect m1 -48.1 -2.0 -47.0 2.0

# Stage one

puts "drawing stage one"
edit stage1
place Q1a npn13G2_8 0 0
place Q1b npn13G2_8 0 8.11

# emitter of Q1b onto the collector of Q1a
rect m2 -0.925 1.02 13.875 7.6
via -0.6 1.14 13.55 1.34 1 2

# cascode base through Rbcas
rect m1 -4.7 6.85 -0.975 7.09
device Rbcas rsil -6.45 6.97 1 w 1 l 3 bar 0 guard 0

# collector to RL1
rect m1 -0.925 9.13 13.875 12.9
via -0.6 12.2 13.55 12.7 1 2
device RL1 rppd 4.5 15.6 0 w 10 l 1.27 bar 0 guard 0
rect m2 -1.2 12.14 -0.4 14.91
rect m2 -1.2 14.54 0.0 14.91
rect m2 9.0 16.29 21.16 16.66

# base line
rect m1 -5.0 -1.26 -0.975 -1.02
rect m1 -5.0 -2.5 -1.2 -0.3
via -4.8 -2.3 -1.5 -0.5 1 3

# emitter to Re1, two rppd halves with their inner heads on the emitter and outer heads on ground
device Re1a rppd 23.1 1.3 0 w 7.5 l 0.91 bar 0 guard 0
device Re1b rppd 23.1 -1.3 0 w 7.5 l 0.91 bar 0 guard 0
rect m2 13.0 -0.785 18.0 0.77
rect m2 17.6 -1.93 18.0 1.93
rect m2 17.6 0.4225 19.6 0.7925
rect m2 17.6 -0.7925 19.6 -0.4225
rect m2 26.6 1.8075 28.4 2.1775
rect m2 26.6 -2.1775 28.4 -1.8075
via -0.6 -0.6 13.5 0.6 2 3
rect m3 -0.7 -0.7 18.0 0.7
rect m3 14.3 -1.93 18.0 1.93
via 17.7 -1.8 17.9 1.8 2 3

# ground rail with substrate tie
rect m1 28.28 -26.6 32.5 3.0
rect m2 28.28 -26.6 32.5 3.0
tie 29.8 -26.1 31.6 2.5
via 29.0 -26.1 32.2 2.5 1 2

# Bias generator, drawn in core coordinates

puts "drawing the bias generator"
edit bias

# npn with its base and emitter resistors, and a collector resistor where there is one.
# Side -1 mirrors the group about its npn, so that a matched resistor can sit beside its partner.
# Side 2 keeps the npn upright, base down, in the orientation of Q1a.
proc cluster {q x side rb rblength rblegs re rewidth relength {rc ""} {rclength 0}} {
    set upright [expr {$side == 2}]
    set side [expr {$side < 0 ? -1 : 1}]
    set ::flip [list $side 1]
    set x [expr {$side * $x}]
    set ycollector [expr {$upright ? 75.55 : 68.15}]
    set ybase [expr {$upright ? 68.15 : 75.55}]
    place $q npn13G2_1 $x 72 0 [expr {!$upright}]
    set end [resistor $rb [expr {$x + 4.2}] 80.5 0.5 $rblength $rblegs]
    set xa [expr {$x + 4.45}]

    rect m1 [expr {$x - 0.925}] [expr {$upright ? 73.01 : 67.8}] [expr {$x + 0.925}] [expr {$upright ? 75.9 : 70.99}]
    via [expr {$x - 0.6}] [expr {$ycollector - 0.25}] [expr {$x + 0.6}] [expr {$ycollector + 0.25}] 1 2
    mark $q.c $x $ycollector

    rect m1 [expr {$x - 0.975}] [expr {$upright ? 67.8 : 73.02}] [expr {$x + 0.975}] [expr {$upright ? 70.98 : 75.9}]
    via [expr {$x - 0.6}] [expr {$ybase - 0.25}] [expr {$x + 0.6}] [expr {$ybase + 0.25}] 1 2
    rect m2 [expr {$x - 0.66}] [expr {$ybase - 0.31}] [expr {$xa + 0.2}] [expr {$ybase + 0.31}]
    rect m2 [expr {$xa - 0.2}] [expr {$ybase - 0.31}] [expr {$xa + 0.2}] 80.3
    mark $q.b [expr {$x + 2.0}] $ybase

    set xe [expr {$x - 4.1 - $rewidth / 2.0}]
    device $re rppd $xe [expr {80.3 + $relength / 2.0 + 0.2}] 0 w $rewidth l $relength bar 0 guard 0
    mark $re.a $xe 80.3
    mark $re.b $xe [expr {80.3 + $relength + 0.4}]
    rect m2 [expr {$xe - 0.2}] 71.3 [expr {$x - 0.6}] 72.7
    rect m2 [expr {$xe - 0.2}] 71.3 [expr {$xe + 0.2}] 80.3

    # The collector resistor keeps the 3.2 um slot of the rsil meander that it replaced, so that the row does not move.
    if {$rc ne ""} {
        set xc [expr {$end + 1.0}]
        set end [expr {$xc + 3.2}]
        set xa [expr {$xc + 0.25}]
        set ytop [expr {80.3 + $rclength + 0.4}]
        device $rc rppd $xa [expr {80.3 + $rclength / 2.0 + 0.2}] 0 w 0.5 l $rclength bar 0 guard 0
        rect m2 [expr {$x - 0.66}] 67.85 [expr {$xa + 0.2}] 68.45
        rect m2 [expr {$xa - 0.2}] 67.85 [expr {$xa + 0.2}] 80.3
        rect m2 [expr {$xa - 0.18}] [expr {$ytop - 0.185}] [expr {$xc + 2.95}] [expr {$ytop + 0.185}]
        mark $rc.b [expr {$xc + 2.75}] $ytop
    }
    set outer [expr {$xe - $rewidth / 2.0 - 0.18}]
    set ::flip {1 1}
    return [lsort -real [list [expr {$side * $outer}] [expr {$side * $end}]]]
}

# reference devices and their resistors
resistor Rfilt 2.5 80.5 0.5 217 5
device Rlevel rsil 9.0 [expr {80.3 + 45.8 / 2.0 + 0.2}] 0 w 0.5 l 45.8 bar 0 guard 0
mark Rlevel.a 9.0 80.3
mark Rlevel.b 9.0 [expr {80.3 + 45.8 + 0.4}]
resistor Rzero1 12.0 80.5 0.5 725 19
resistor Rbleed1 30.5 80.5 0.5 582 13

# QC, QK2b and QR2L face their partners, so that Rbcopy, Rck2b and Rbrefl lie beside Rbref1, Rck2a and Rbref2
set end [lindex [cluster QR1 70.0 2 Rbref1 290 6 Reref1 0.5 0.91] 1]
set end [lindex [cluster QC [expr {$end + 10.4}] -1 Rbcopy 290 6 Recopy 0.5 0.9] 1]
set end [lindex [cluster QK1 [expr {$end + 6.0}] 1 Rbk1 290 6 Rek1 0.5 0.83 Rck1 4.65] 1]
set end [resistor Rk1 [expr {$end + 1.2}] 80.5 1 96.8 3]
set end [lindex [cluster QK2a [expr {$end + 6.0}] 1 Rbk2a 290 6 Rek2a 0.5 0.83 Rck2a 4.65] 1]
set end [lindex [cluster QK2b [expr {$end + 14.6}] -1 Rbk2b 290 6 Rek2b 0.5 0.83 Rck2b 4.65] 1]
set end [resistor Rk2 [expr {$end + 1.2}] 80.5 2 96.3 3]
set end [resistor Rsrc1 [expr {$end + 1.2}] 80.5 0.5 215 5]
set end [resistor Rsrc2 [expr {$end + 1.2}] 80.5 0.5 217 5]
set end [resistor Rzero2 [expr {$end + 1.2}] 80.5 0.5 86.5 3]
set end [resistor Rbleed2 [expr {$end + 1.2}] 80.5 0.5 582 13]
set end [lindex [cluster QR2 [expr {$end + 7.5}] 1 Rbref2 872 18 Reref2 2.5 0.66] 1]
set end [lindex [cluster QR2L [expr {$end + 21.2}] -1 Rbrefl 872 18 Rerefl 3 0.6] 1]

# PMOS mirror row: units interleaved, a dummy at each end, one well and an n-tap strip on VCC
set yp 144.0

# A dummy has its gate, source and drain joined to VCC in Metal1, so LVS drops it as shorted.
proc pmos {name x fingers {dummy 0}} {
    device $name sg13_hv_pmos $x $::yp 0 w 5 l 0.5 nf $fingers conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
    set half [expr {0.44 * $fingers}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x - $half + 0.88 * $i}]
        set kind [expr {$i % 2 == 0 ? "d" : "s"}]
        via [expr {$xs - 0.1}] [expr {$::yp - 0.1}] [expr {$xs + 0.1}] [expr {$::yp + 0.1}] 1 2
        mark $name.$kind$i $xs $::yp
    }
    if {$dummy} {
        rect m1 [expr {$x - $half - 0.13}] [expr {$::yp + 2.43}] [expr {$x + $half + 0.13}] [expr {$::yp + 2.8}]
    }
}

proc gatevia {name x fingers} {
    set half [expr {0.44 * $fingers}]
    set xg [expr {$x + $half + 1.1}]
    rect m1 [expr {$x + $half - 0.2}] [expr {$::yp + 2.64}] [expr {$xg + 0.2}] [expr {$::yp + 2.8}]
    rect m1 [expr {$xg - 0.2}] [expr {$::yp + 2.615}] [expr {$xg + 0.2}] [expr {$::yp + 2.825}]
    rect via1 [expr {$xg - 0.1}] [expr {$::yp + 2.62}] [expr {$xg + 0.1}] [expr {$::yp + 2.82}]
    rect m2 [expr {$xg - 0.2}] [expr {$::yp + 2.6}] [expr {$xg + 0.2}] [expr {$::yp + 2.84}]
    mark $name.g $xg [expr {$::yp + 2.72}]
}

proc sources {name fingers} {
    for {set i 1} {$i <= $fingers} {incr i 2} { stub $name.s$i 148.85 }
}
proc drains {name fingers y} {
    for {set i 0} {$i <= $fingers} {incr i 2} { stub $name.d$i $y }
}

# MPa units have four fingers, so that MPb gives QR2 3.1 times the copy current
set fewer_fingers {MPa1 4 MPa2 4 MPa3 4 MPa4 4}
set row {
    section3 66.0 5 7.6 {dummy MPb1 MPb2 MPa1 MPb3 MPb4 MPa2 MPb5 MPb6 MPa3 MPb7 MPb8 MPa4 MPb9 MPb10 dummy}
    section1 187.0 3 4.6 {dummy MPo1_1 MPo1_2 MPd1 MPo1_3 MPo1_4 dummy}
    section2 220.0 3 4.6 {dummy MPo2_1 MPo2_2 MPd2 MPo2_3 MPo2_4 dummy}
}
set count 0
foreach {section x0 fingers pitch units} $row {
    set x $x0
    set first ""; set last ""
    foreach unit $units {
        if {$unit eq "dummy"} {
            incr count
            pmos MPdummy$count $x $fingers 1
            stub MPdummy$count.s1 148.85
        } else {
            set unit_fingers [expr {[dict exists $fewer_fingers $unit] ? [dict get $fewer_fingers $unit] : $fingers}]
            pmos $unit $x $unit_fingers
            sources $unit $unit_fingers
            dict set unitx $unit $x
            dict set unitfingers $unit $unit_fingers
            if {$first eq ""} { set first $x }
            set last $x
        }
        set xend $x
        set x [expr {$x + $pitch}]
    }
    set half [expr {0.44 * $fingers}]

    # one well and the n-tap strip
    rect nwell [expr {$x0 - $pitch / 2.0}] [expr {$yp - 3.12}] [expr {$xend + $pitch / 2.0}] [expr {$yp + 4.6}]
    rect nsd [expr {$x0 - 2.0}] [expr {$yp + 3.53}] [expr {$xend + 2.0}] [expr {$yp + 4.07}]
    rect nsc [expr {$x0 - 1.93}] [expr {$yp + 3.6}] [expr {$xend + 1.93}] [expr {$yp + 4.0}]
    via [expr {$x0 - 1.8}] [expr {$yp + 3.7}] [expr {$x0 - 1.0}] [expr {$yp + 3.9}] 1 2
    rect m2 [expr {$x0 - 1.86}] [expr {$yp + 3.64}] [expr {$x0 - 0.94}] 149.05
    via [expr {$x0 - 1.6}] 148.75 [expr {$x0 - 1.2}] 148.95 2 3

    if {$section ne "section3"} {
        # one gate line for the whole mirror, taken out at its left end
        rect m1 [expr {$first - $half - 1.2}] [expr {$yp + 2.64}] [expr {$last + $half}] [expr {$yp + 2.8}]
        set xg [expr {$first - $half - 1.0}]
        rect m1 [expr {$xg - 0.2}] [expr {$yp + 2.615}] [expr {$xg + 0.2}] [expr {$yp + 2.825}]
        rect via1 [expr {$xg - 0.1}] [expr {$yp + 2.62}] [expr {$xg + 0.1}] [expr {$yp + 2.82}]
        rect m2 [expr {$xg - 0.2}] [expr {$yp + 2.6}] [expr {$xg + 0.2}] [expr {$yp + 2.84}]
        mark $section.gate $xg [expr {$yp + 2.72}]
        stub $section.gate 150.0
        track 150.0 $xg [expr {$last + $half}]
    }
}
track 148.85 2.0 261.0

# stage-two reference mirror: MPa gates on PCOPY, MPb gates on the filtered PFILT
foreach unit {MPa1 MPa2 MPa3 MPa4} {
    gatevia $unit [dict get $unitx $unit] [dict get $unitfingers $unit]
    stub $unit.g 151.0
    drains $unit [dict get $unitfingers $unit] 137.0
}
foreach unit {MPb1 MPb2 MPb3 MPb4 MPb5 MPb6 MPb7 MPb8 MPb9 MPb10} {
    gatevia $unit [dict get $unitx $unit] [dict get $unitfingers $unit]
    stub $unit.g 150.0
    drains $unit [dict get $unitfingers $unit] 138.0
}
track 151.0 [px QC.c] [px MPa4.g]
track 150.0 6.35 [px MPb10.g]

# line buffer mirrors
drains MPd1 3 150.0
drains MPd2 3 150.0
foreach unit {MPo1_1 MPo1_2 MPo1_3 MPo1_4 MPo2_1 MPo2_2 MPo2_3 MPo2_4} { drains $unit 3 139.0 }
track 137.0 9.0 [px MPa4.d4]
track 138.0 [px MPb1.d0] [px QR2L.c]
track 139.0 [px MPo1_1.d0] [px MPo1_4.d2]
track 139.0 [px MPo2_1.d0] [px MPo2_4.d2]

# NMOS row: line buffers, range switch and pull-down, with a p-tap strip on GND
set yn 160.0

proc nmos {name x w l fingers} {
    device $name sg13_hv_nmos $x $::yn 0 w $w l $l nf $fingers conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
}

# Gate pad in Metal2 at xg, joined in Metal1 to the gate strip that ends at xend
proc gate_pad {name xend xg yg} {
    rect m1 [expr {$xend - 0.2}] [expr {$yg - 0.08}] [expr {$xg + 0.2}] [expr {$yg + 0.08}]
    rect m1 [expr {$xg - 0.2}] [expr {$yg - 0.105}] [expr {$xg + 0.2}] [expr {$yg + 0.105}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    rect m2 [expr {$xg - 0.2}] [expr {$yg - 0.125}] [expr {$xg + 0.2}] [expr {$yg + 0.125}]
    mark $name.g $xg $yg
}

proc nmos_pins {name x w reach fingers} {
    set xs [expr {$x - $reach}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set kind [expr {$i % 2 == 0 ? "d" : "s"}]
        via [expr {$xs - 0.1}] [expr {$::yn - 0.1}] [expr {$xs + 0.1}] [expr {$::yn + 0.1}] 1 2
        mark $name.$kind$i $xs $::yn
        set xs [expr {$xs + 2.0 * $reach / $fingers}]
    }
    set yg [expr {$::yn - $w / 2.0 - 0.22}]
    set xg [expr {$x + $reach + 1.2}]
    gate_pad $name [expr {$x + $reach}] $xg $yg
}

# Take a long-gate device's drain and source out sideways past its gate, to pads at reach from x
proc side_pads {name x reach {source_bottom 159.7}} {
    rect m1 [expr {$x - $reach}] 159.92 [expr {$x - $reach + 1.32}] 160.08
    rect m1 [expr {$x - $reach - 0.5}] 159.7 [expr {$x - $reach + 0.1}] 160.3
    via [expr {$x - $reach - 0.3}] 159.9 [expr {$x - $reach - 0.1}] 160.1 1 2
    mark $name.d [expr {$x - $reach - 0.2}] 160.0
    rect m1 [expr {$x + $reach - 1.32}] 159.92 [expr {$x + $reach}] 160.08
    rect m1 [expr {$x + $reach - 0.1}] $source_bottom [expr {$x + $reach + 0.5}] 160.3
    via [expr {$x + $reach + 0.1}] 159.9 [expr {$x + $reach + 0.3}] 160.1 1 2
    mark $name.s [expr {$x + $reach + 0.2}] 160.0
}

nmos MN1 200.0 8 2 1
nmos_pins MN1 200.0 8 1.19 1
nmos MN2 234.0 8 1 2
nmos_pins MN2 234.0 8 1.38 2
nmos MS 246.0 4 0.45 1
nmos_pins MS 246.0 4 0.415 1

# the pull-down is long, so its pads are taken out sideways past the gate
set xm 100.75
nmos Mpull $xm 0.3 20 1
side_pads Mpull $xm 11.0
rect m1 [expr {$xm - 0.3}] 160.29 [expr {$xm + 0.3}] 160.65
rect via1 [expr {$xm - 0.1}] 160.4 [expr {$xm + 0.1}] 160.6
rect m2 [expr {$xm - 0.2}] 160.35 [expr {$xm + 0.2}] 160.65
mark Mpull.g $xm 160.5

device Rrange rsil 122.0 160.0 1 w 0.5 l 13.3 bar 0 guard 0
mark Rrange.a 115.15 160.0
mark Rrange.b 128.85 160.0

# power-down hold-off
nmos MHsense 205.0 1 1 1
nmos_pins MHsense 205.0 1 0.69 1
nmos MHold1 210.0 1 0.45 1
nmos_pins MHold1 210.0 1 0.415 1

# pull-up in its own n-well, pads taken out sideways as for Mpull
set xh 219.0
device MHpull sg13_hv_pmos $xh $yn 0 w 0.3 l 10 nf 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
side_pads MHpull $xh 6.0 157.37
rect m1 [expr {$xh - 0.3}] 160.29 [expr {$xh + 0.3}] 165.6
rect nwell [expr {$xh - 6.5}] 157.0 [expr {$xh + 7.0}] 161.0
rect nsd [expr {$xh - 5.0}] 157.3 [expr {$xh + 6.5}] 157.84
rect nsc [expr {$xh - 4.93}] 157.37 [expr {$xh + 6.43}] 157.77

# Stack MHold2's drain straight onto the reference collector's track, because wiring on that node upsets the stage-two loop.
set xh 238.8
device MHold2 sg13_hv_nmos $xh 156.0 0 w 1 l 0.45 nf 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
via [expr {$xh - 0.515}] 155.9 [expr {$xh - 0.315}] 156.1 1 3
via [expr {$xh + 0.315}] 155.9 [expr {$xh + 0.515}] 156.1 1 2
mark MHold2.s1 [expr {$xh + 0.415}] 156.0
rect m1 [expr {$xh + 0.215}] 156.64 [expr {$xh + 1.815}] 156.8
rect m1 [expr {$xh + 1.415}] 156.615 [expr {$xh + 1.815}] 156.825
rect via1 [expr {$xh + 1.515}] 156.62 [expr {$xh + 1.715}] 156.82
rect m2 [expr {$xh + 1.415}] 156.6 [expr {$xh + 1.815}] 156.84
mark MHold2.g [expr {$xh + 1.615}] 156.72

tie 64.0 165.6 250.0 166.0
rect m1 63.9 165.5 250.1 166.1

# row tracks
stub MN1.d0 150.0
stub MN2.d0 150.0
stub MN2.d2 150.0
stub Mpull.g 148.85
stub MN1.s1 153.0
stub MN2.s1 154.0
stub MN1.g 152.0
stub MN2.g 156.0
stub MS.d0 152.0
stub MS.g 155.0
# hold-off tracks
stub MHsense.g 168.0
stub MHold1.d0 152.0
stub MHold1.g 163.5
stub MHsense.d0 163.5
stub MHpull.d 163.5
stub MHpull.s 148.85
stub MHold2.g 163.5
track 163.5 [px MHsense.d0] [px MHold2.g]
stub Mpull.d 155.0
stub Rrange.a 155.0
track 155.0 [px Mpull.d] [px MS.g]
track 152.0 70.0 [px MHold1.d0]
track 152.0 [px QR2L.b] [px MS.d0]
track 153.0 [px Rsrc1.a] [px MN1.s1]
track 154.0 [px Rsrc2.a] [px MN2.s1]
track 156.0 [px QR2L.c] [px MN2.g]

# ground and range from the row
foreach key {MS.s1 Mpull.s MHsense.s1 MHold1.s1 MHold2.s1} {
    stub $key 171.0
    via [expr {[px $key] - 0.1}] 165.7 [expr {[px $key] + 0.1}] 165.9 1 2
}
via 70.0 165.7 70.4 165.9 1 2
rect m2 69.9 165.6 70.5 171.2
via 70.1 170.9 70.3 171.1 2 3
stub Rrange.b 172.0

# reference row channels
foreach key {Rbref1.b Rbcopy.b Rbk1.b Rbk2a.b Rbk2b.b Rbleed1.a} { stub $key 77.6 }
track 77.6 [px Rbleed1.a] 158.5
foreach key {Rbref2.b Rbrefl.b Rbleed2.a} { stub $key 77.6 }
track 77.6 [px Rbleed2.a] 235.0
foreach key {Rck1.b Rk1.a} { stub $key 76.6 }
track 76.6 49.35 [px Rk1.a]
foreach key {Rck2a.b Rck2b.b Rk2.a} { stub $key 76.6 }
track 76.6 [expr {min([px Rck2a.b], [px Rck2b.b])}] 199.0
stub Rzero1.a 78.6
track 78.6 [px Rzero1.a] 70.0
stub Rzero2.a 78.6
track 78.6 [px Rzero2.a] [px QR2.c]
foreach key {Rfilt.a Rlevel.a} { stub $key 79.6 }
track 79.6 [px Rfilt.a] [px QC.c]

# ground and supply above the resistors
foreach key {Rbleed1.b Reref1.b Recopy.b Rek1.b Rek2a.b Rek2b.b Rsrc1.b Rsrc2.b Reref2.b Rerefl.b Rbleed2.b} { stub $key 130.5 }
track 130.5 0.0 257.5
foreach key {Rk1.b Rk2.b} { stub $key 131.5 }
track 131.5 58.0 [px Rk2.b]
stub Rlevel.b 137.0

# risers between the channels
foreach {key y2 extra} {QR1.c 152.0 78.6  QC.c 151.0 79.6  QR2.c 138.0 78.6  QR2L.c 156.0 138.0} {
    set x [px $key]
    set y [py $key]
    via [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] 2 3
    riser $x $y $y2 {*}$extra
}
set x [px QR2L.b]
via [expr {$x - 0.1}] 75.45 [expr {$x + 0.1}] 75.65 2 3
riser $x 75.55 152.0
foreach {key y2} {Rsrc1.a 153.0 Rsrc2.a 154.0} {
    set x [px $key]
    via [expr {$x - 0.1}] 80.2 [expr {$x + 0.1}] 80.4 2 3
    riser $x 80.3 $y2
}
set x [px Rfilt.b]
via [expr {$x - 0.1}] 122.88 [expr {$x + 0.1}] 123.08 2 3
riser $x 122.98 150.0
riser 158.5 77.6 133.5
track 133.5 158.5 205.0
riser 205.0 133.5 173.0 139.0
riser 235.0 77.6 176.0 139.0
riser 112.5 76.6 175.0
riser 161.5 76.6 172.0
stub Rzero1.b 132.5
riser [px Rzero1.b] 132.5 173.0
stub Rzero2.b 132.5
riser [px Rzero2.b] 132.5 174.0

# ground straps down both sides
foreach x {0.9 256.6} {
    rect m4 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {$x > 100 ? 209.26 : 171.26}]
    via [expr {$x - 0.1}] 130.4 [expr {$x + 0.1}] 130.6 3 4
    via [expr {$x - 0.1}] 170.9 [expr {$x + 0.1}] 171.1 3 4
}
track 171.0 0.0 257.5

# IREF input mirror in the corner above the damper
# MPout's drains reach the reference collector through the damper's TopMetal2 track.
proc mirror_device {name generator x y w l fingers} {
    device $name $generator $x $y 0 w $w l $l nf $fingers conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
    set half [expr {0.69 * $fingers}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x - $half + 1.38 * $i}]
        via [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}] 1 2
        mark $name.$i $xs $y
    }

    # gate pad past the right end of the gate strip, the top one of a PMOS and the bottom one of an NMOS
    set side [expr {$generator eq "sg13_hv_pmos" ? 1 : -1}]
    set yg [expr {$y + $side * ($w / 2.0 + 0.22)}]
    gate_pad $name [expr {$x + $half}] [expr {$x + $half + 1.1}] $yg
}

# Even strips are sources and odd ones drains, so that each drain is shared by two fingers.
proc strips {name fingers parity y} {
    for {set i $parity} {$i <= $fingers} {incr i 2} { stub $name.$i $y }
}

mirror_device MPout sg13_hv_pmos 272.0 240.0 10 1 8
mirror_device MPin sg13_hv_pmos 292.0 240.0 10 1 8
mirror_device MNin sg13_hv_nmos 272.0 215.0 5 1 4
mirror_device MNout sg13_hv_nmos 284.0 215.0 5 1 4
device Rlevel_n rppd 300.0 216.0 0 w 1 l 4 bar 0 guard 0
mark Rlevel_n.a 300.0 213.76
mark Rlevel_n.b 300.0 218.24
device Rlevel_p rppd 306.0 228.0 0 w 1 l 6 bar 0 guard 0
mark Rlevel_p.a 306.0 224.76
mark Rlevel_p.b 306.0 231.24

# one well over both PMOS and its n-tap strip on VCC
rect nwell 265.5 233.9 298.9 247.2
rect nsd 266.0 246.03 298.0 246.57
rect nsc 266.07 246.1 297.93 246.5
via 281.8 246.2 282.2 246.4 1 2
rect m2 281.8 246.04 282.2 247.76
via 281.9 247.4 282.1 247.6 2 3

# substrate tie under the NMOS pair on GND
tie 268.5 208.7 287.5 209.3
rect m1 268.4 208.6 287.6 209.4
foreach x {270.62 282.62} { via [expr {$x - 0.1}] 208.9 [expr {$x + 0.1}] 209.1 1 3 }

# supply and ground
strips MPout 8 0 247.5
strips MPin 8 0 247.5
track 247.5 261.0 [px MPin.8]
riser 261.0 148.85 247.5
strips MNin 4 0 209.0
strips MNout 4 0 209.0
track 209.0 256.6 287.5
via 256.5 208.9 256.7 209.1 3 4

# pin: both NMOS gates and Rlevel_n, and the hold-off sense in the NMOS row
foreach key {MNin.g MNout.g Rlevel_n.a} { stub $key 206.0 }
track 206.0 259.0 [px Rlevel_n.a]
riser 259.0 168.0 206.0
track 168.0 [px MHsense.g] 259.0

# NMOS diode drain through Rlevel_n
strips MNin 4 1 221.0
stub Rlevel_n.b 221.0
track 221.0 [px MNin.1] [px Rlevel_n.b]

# PMOS gates, MNout's drains and Rlevel_p
foreach key {MPout.g MPin.g} { stub $key 249.0 }
track 249.0 [px MPout.g] 302.0
riser 302.0 219.5 249.0
strips MNout 4 1 219.5
stub Rlevel_p.a 219.5
track 219.5 [px MNout.1] [px Rlevel_p.a]

# PMOS diode drain through Rlevel_p
strips MPin 8 1 233.0
stub Rlevel_p.b 233.0
track 233.0 [px MPin.1] [px Rlevel_p.b]

# MPout's drains down onto the damper's stack, with no cuts of their own inside it
strips MPout 8 1 231.5
track 231.5 266.0 [px MPout.7]
rect m4 265.8 187.0 266.2 231.76
via 265.9 231.4 266.1 231.6 3 4

# Miller, filter and decoupling capacitors above the rows
set yc 193.0
device Cmiller2 cap_cmim 35.6 [expr {$yc + 29.6}] 0 w 58 l 58 wmax 0 lmax 0
device Cmiller1 cap_cmim 103.3 [expr {$yc + 32.1}] 0 w 63 l 63 wmax 0 lmax 0
device Cfilt cap_cmim 157.5 [expr {$yc + 21.1}] 0 w 41 l 41 wmax 0 lmax 0
device Cdec1 cap_cmim 198.45 [expr {$yc + 18.85}] 0 w 36.5 l 36.5 wmax 0 lmax 0
device Cdec2 cap_cmim 237.15 [expr {$yc + 18.85}] 0 w 36.5 l 36.5 wmax 0 lmax 0

# plates down to the channel under the capacitors
proc topplate {x y} {
    rect m6 [expr {$x - 3.0}] 186.8 [expr {$x + 3.0}] 199.0
    via [expr {$x - 2.0}] 187.6 [expr {$x + 2.0}] 189.0 4 6
    riser $x $y 188.3
}
proc bottomplate {x y} {
    rect m5 [expr {$x - 5.0}] 187.0 [expr {$x + 5.0}] 193.1
    via [expr {$x - 4.0}] 187.6 [expr {$x + 4.0}] 189.0 3 5
    riser $x $y 188.3
}
topplate 20.0 176.0
bottomplate 55.0 174.0
topplate 120.0 173.0
bottomplate 85.0 173.0
topplate 150.0 150.0
bottomplate 170.0 148.85
track 176.0 20.0 235.0
track 174.0 55.0 [px Rzero2.b]
track 173.0 [px Rzero1.b] 85.0
track 173.0 120.0 205.0
track 175.0 112.5 185.0
track 172.0 161.5 224.0
track 172.0 2.0 [px Rrange.b]

# cascode base dampers and the grounded plates
foreach {name x} {Rdamp1 185.0 Rdamp2 224.0} {
    device $name rsil $x 180.0 0 w 2 l 2 bar 0 guard 0
    mark $name.a $x 178.8
    mark $name.b $x 181.2
    via [expr {$x - 0.8}] 181.1 [expr {$x + 0.8}] 181.3 2 4
    rect m4 [expr {$x - 0.9}] 181.0 [expr {$x + 0.9}] 183.6
    via [expr {$x - 0.8}] 182.0 [expr {$x + 0.8}] 183.6 4 6
    rect m6 [expr {$x - 1.0}] 180.5 [expr {$x + 1.0}] 196.0
}
stub Rdamp1.a 175.0
stub Rdamp2.a 172.0
foreach g {211.0 245.0} {
    rect m5 [expr {$g - 4.0}] 170.6 [expr {$g + 4.0}] 193.1
    via [expr {$g - 3.0}] 170.8 [expr {$g + 3.0}] 171.2 3 5
}

# Rail clamp, drawn in core coordinates in a strip below the ground bus

puts "drawing the rail clamp"
edit rail_clamp

# Two rows of 24 fingers of 66 um, turned so that the fingers run along x, with their gates contacted at the right.
# Counted from the bottom, even strips are sources on GND and odd ones drains on VCC.
# Each strip carries about 56 mA, too much for its 0.2 um of Metal2 over 66 um, so teeth of Metal3 and Metal4
# cross the row every 2.9 um and take each strip of their own net through a via, GND teeth up to the ground bus
# and VCC teeth down to the VCC band.
set yr -14.6
foreach {row xr} {1 36.3  2 104.0} {
    device Mclamp_$row sg13_hv_nmos $xr $yr 1 w 66 l 0.6 nf 24 conn_gates 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0

    # teeth across the row, GND on even ones
    for {set k 0} {$k < 23} {incr k} {
        set xt [expr {$xr - 33.0 + 2.9 * $k}]
        if {$k % 2 == 0} {
            set y1 -26.66; set y2 0.3; set first 0
        } else {
            set y1 -28.0; set y2 -3.5; set first 1
        }
        rect m3 $xt $y1 [expr {$xt + 2.0}] $y2
        rect m4 $xt $y1 [expr {$xt + 2.0}] $y2
        via [expr {$xt + 0.1}] [expr {$y1 + 0.1}] [expr {$xt + 1.9}] [expr {$y2 - 0.1}] 3 4
        for {set i $first} {$i <= 24} {incr i 2} {
            set ys [expr {$yr - 11.76 + 0.98 * $i}]
            via [expr {$xt + 0.1}] [expr {$ys - 0.1}] [expr {$xt + 1.9}] [expr {$ys + 0.1}] 2 3
        }
    }

    # substrate tie under the row, joined to the outer source strip
    tie [expr {$xr - 32.5}] -27.9 [expr {$xr + 32.5}] -27.3
    rect m1 [expr {$xr - 32.6}] -27.95 [expr {$xr + 32.6}] -26.3

    # gate contacts down to the gate line, narrow past the outer strip
    set xg [expr {$xr + 33.125}]
    rect m1 [expr {$xg - 0.08}] -27.0 [expr {$xg + 0.08}] -26.2
    rect m1 [expr {$xg - 0.25}] -30.4 [expr {$xg + 0.25}] -26.9
    via [expr {$xg - 0.1}] -30.2 [expr {$xg + 0.1}] -29.8 1 2
}

# gate line under the VCC band, on to the inverter
rect m2 69.0 -30.4 165.0 -29.6

# ground band above the rows on the ground bus, with substrate ties, up to TopMetal1
tie 3.4 -1.9 137.0 -1.3
via 3.6 -1.75 136.8 -1.45 1 3
rect m2 2.8 -2.3 137.6 0.3
rect m3 2.6 -2.3 137.6 0.3
rect m4 2.6 -2.3 137.6 0.3
via 3.0 -2.1 137.0 -0.5 3 6

# VCC band under the rows, Metal3 to TopMetal2
rect m3 2.6 -32.0 137.6 -28.0
rect m4 2.6 -32.0 137.6 -28.0
rect m5 2.6 -32.0 137.6 -28.0
via 3.0 -31.95 137.2 -28.05 3 7

# GND in TopMetal1 over both rows, VCC in TopMetal2 over the rows and the inverter and along the bottom to the trigger resistor.
# The TopMetal2 plane stops under 30 um tall, the widest that the kit allows without a slit.
rect m6 1.0 -25.9 139.5 -0.15
rect m7 0.0 -32.45 176.0 -2.55
rect m7 176.0 -32.45 294.5 -27.5

# Inverter: the PMOS pulls the clamp gate up to VCC, the NMOS holds it at GND, both gates on the trigger node.
# Both are turned as the rows are, the NMOS under the ground bus and the PMOS above the gate line.
device MPinv sg13_hv_pmos 157.0 -19.0 1 w 35 l 0.5 nf 10 conn_gates 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0
device MNinv sg13_hv_nmos 161.0 -6.0 1 w 27 l 0.5 nf 4 conn_gates 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0

# PMOS sources up to TopMetal2
foreach xt {142.0 157.0 171.5} {
    rect m3 $xt -23.7 [expr {$xt + 2.0}] -14.3
    foreach ys {-14.6 -16.36 -18.12 -19.88 -21.64 -23.4} {
        via [expr {$xt + 0.1}] [expr {$ys - 0.1}] [expr {$xt + 1.9}] [expr {$ys + 0.1}] 2 3
    }
    via $xt -22.5 [expr {$xt + 2.0}] -15.5 3 7
}

# drains of both down to the gate line
foreach xt {148.0 163.0} {
    rect m3 $xt -30.4 [expr {$xt + 2.0}] -4.8
    foreach ys {-5.12 -6.88 -15.48 -17.24 -19.0 -20.76 -22.52} {
        via [expr {$xt + 0.1}] [expr {$ys - 0.1}] [expr {$xt + 1.9}] [expr {$ys + 0.1}] 2 3
    }
    via [expr {$xt + 0.1}] -30.1 [expr {$xt + 1.9}] -29.9 2 3
}

# NMOS sources up to the ground bus, and a substrate tie on the outer one
foreach xt {152.5 168.0} {
    rect m3 $xt -8.1 [expr {$xt + 2.0}] 0.3
    foreach ys {-4.24 -6.0 -7.76} {
        via [expr {$xt + 0.1}] [expr {$ys - 0.1}] [expr {$xt + 1.9}] [expr {$ys + 0.1}] 2 3
    }
}
tie 147.6 -3.2 174.2 -2.6
rect m1 147.6 -4.2 174.2 -2.6

# PMOS well with its n-tap strip on the outer source
rect nwell 138.785 -25.6 175.025 -13.83
rect nsd 140.0 -25.17 173.8 -24.63
rect nsc 140.07 -25.1 173.73 -24.7
rect m1 140.0 -25.1 173.8 -23.3

# Trigger capacitor: an NMOS gate on the trigger node, source, drain and bulk on GND, turned with its gate at the left
device Ctrig sg13_hv_nmos 208.0 -14.5 1 w 63 l 9.5 nf 2 conn_gates 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 0

# all three strips up to the ground bus, and substrate ties on both outer ones
rect m3 236.0 -24.7 238.0 0.3
foreach ys {-24.38 -14.5 -4.62} {
    via 236.1 [expr {$ys - 0.1}] 237.9 [expr {$ys + 0.1}] 2 3
}
tie 177.5 -3.5 238.5 -2.9
rect m1 177.5 -4.6 238.5 -2.9
tie 177.5 -26.1 238.5 -25.5
rect m1 177.5 -26.1 238.5 -24.4

# trigger node: both inverter gates and the capacitor's gate, then under the capacitor to the trigger resistor's free end
rect m1 174.545 -27.2 175.1 -4.24
rect m1 174.545 -15.0 176.455 -14.0
via 174.6 -27.0 175.0 -26.6 1 2
rect m2 174.5 -27.3 243.3 -26.7
rect m2 242.7 -27.3 243.3 -25.1

# Trigger resistor: 26 rppd fingers of 20 um in series, from the trigger node at the left to VCC at the right
for {set k 0} {$k < 26} {incr k} {
    set x [expr {243.0 + 2.0 * $k}]
    device Rtrig_$k rppd $x -15.0 0 w 1 l 20 bar 0 guard 0
    if {$k < 25} {
        set y [expr {$k % 2 == 0 ? -4.72 : -25.28}]
        rect m1 [expr {$x - 0.48}] [expr {$y - 0.145}] [expr {$x + 2.48}] [expr {$y + 0.145}]
    }
}

# supply end up to TopMetal2
rect m1 292.3 -28.9 293.7 -25.1
via 292.4 -28.7 293.6 -27.5 1 5
via 292.0 -29.2 294.0 -27.2 5 7

# Core

puts "drawing the core"
edit core
place S1 stage1 57.5 30.0
place S2 stage2 199.0 28.0

# name the nets that the four symmetric cells and the QK2 pair leave unnamed in the match
foreach index {1 2 3 4} {
    netname xs2_mid_$index m2 [expr {199.0 + [px mid_$index]}] [expr {28.0 + [py mid_$index]}]
    netname xs2_emit_$index m3 [expr {199.0 + [px emit_$index]}] [expr {28.0 + [py emit_$index]}]
    netname xs2_bcas_$index m1 [expr {199.0 + [px bcas_$index]}] [expr {28.0 + [py bcas_$index]}]
}
foreach {unit suffix} {QK2a 2a QK2b 2b} {
    netname xbias_ck$suffix m2 [px $unit.c] [py $unit.c]
    netname xbias_bk$suffix m2 [px $unit.b] [py $unit.b]
    netname xbias_ek$suffix m2 [px Rek$suffix.a] 76.0
}
place B bias 0.0 0.0
place CL rail_clamp 0.0 0.0

# input band-pass
device C1 cap_cmim 22.7 23.75 0 w 42 l 42 wmax 0 lmax 0
rect m5 43.6 26.5 45.0 30.5
via 43.95 27.2 44.75 29.8 3 5
rect m3 43.8 27.6 56.0 29.6
device R1 rsil 46.2 23.95 0 w 4 l 37 bar 0 guard 0
rect m2 45.9 5.1 46.5 28.7
via 46.1 28.5 46.3 28.7 2 3
rect m2 45.9 42.5 46.5 60.0
device C2 cap_cmim 31.5 93.0 0 w 57.7 l 57.7 wmax 0 lmax 0
rect m6 44.5 57.0 48.5 66.0
via 45.2 57.6 47.2 60.4 2 6
rect m5 10.0 122.0 20.0 131.0
via 12.0 130.4 18.0 130.6 3 5
device Riso rsil 44.5 68.0 0 w 0.5 l 13.3 bar 0 guard 0
rect m2 44.3 59.6 45.3 61.2
rect m2 44.3 74.8 44.7 77.8
via 44.4 77.5 44.6 77.7 2 3

# stage one bias and supply
riser 49.35 36.97 76.6
via 49.25 36.87 49.45 37.07 2 3
rect m4 58.0 48.0 62.0 150.0
via 59.8 131.4 60.2 131.6 3 4
via 59.8 148.75 60.2 148.95 3 4
rect m4 58.0 48.0 80.2 51.0
rect m4 76.8 44.0 80.2 51.0
via 78.4 44.2 78.6 47.0 2 4

# interstage, RI below the stage-one collector strap, its top head up to CI
device RI rppd 83.0 36.0 0 w 14 l 0.55 bar 0 guard 0
rect m1 71.0 39.2 75.3 41.9
via 74.6 39.5 74.9 39.8 1 2
rect m2 74.4 35.3 75.1 40.0
rect m2 74.4 35.3 76.3 35.67
rect m2 82.7 36.33 84.3 39.2
via 82.700 39.05 84.300 41.2 2 6
rect m6 82.500 38.6 104.0 41.65
rect m6 100.95 36.0 104.0 41.65
device CI cap_cmim 119.0 19.7 0 w 36.5 l 36.5 wmax 0 lmax 0
rect m5 137.5 18.0 143.0 21.4
via 138.5 18.5 142.5 20.9 4 5
rect m4 138.5 19.2 197.6 20.2
via 197.2 19.6 197.4 19.8 3 4

# stage-two base resistors, side by side
foreach {index y} {1 57.3 2 58.7 3 60.1 4 61.5} {
    device RB2_$index rsil 161.3 $y 1 w 0.5 l 107 bar 0 guard 0
}
rect m2 107.2 57.0 108.0 61.8
rect m2 214.6 47.0 215.4 61.8
via 107.5 59.3 107.7 59.5 2 3
riser 107.6 59.4 176.0
riser 199.0 51.7 76.6

# supply decoupling over the bias rows
# Step the plates 0.6 um apart, the Metal5 space that M5.f asks between lines over 10 um wide along a run over 10 um.
foreach index {1 2 3 4} {
    device Cvcc_$index cap_cmim 122.1 [expr {63.0 + 14.975 + ($index - 1) * 30.55}] 1 w 28.75 l 115 wmax 0 lmax 0
}
rect m6 66.0 64.0 70.0 183.0
rect m5 177.5 63.0 180.2 184.6
foreach x {75.0 100.0 125.0 150.0} {
    via [expr {$x - 0.1}] 130.4 [expr {$x + 0.1}] 130.6 3 5
}
device Rvcc rsil 40.0 150.0 0 w 10 l 3 bar 0 guard 0
rect m2 39.8 148.3 40.2 149.0
via 39.9 148.75 40.1 148.95 2 3
via 36.0 151.6 44.0 151.8 2 4
rect m4 36.0 151.5 44.0 153.6
via 37.0 152.0 43.0 153.6 4 6
rect m6 36.0 150.9 70.0 152.6

# ground bus along the bottom, kept out of Metal4 under C1 and CI
rect m2 0.0 0.0 258.0 4.5
rect m3 0.0 0.0 258.0 4.5
rect m4 0.0 0.0 1.5 4.5
rect m4 45.0 0.0 99.0 4.5
rect m4 139.0 0.0 258.0 4.5
via 45.5 0.5 98.0 3.0 2 4
via 140.0 0.5 257.0 3.0 2 4
via 0.3 0.5 1.2 3.0 2 4
rect m2 85.8 0.0 90.0 4.6
foreach x {151.95 241.85} {
    rect m2 $x 0.0 [expr {$x + 4.2}] 6.5
    rect m3 $x 0.0 [expr {$x + 4.2}] 6.5
}

# supply from the clamp's VCC, where the pin enters at the left edge, up a TopMetal2 riser to the strap of the first drawing
via 58.4 138.0 61.6 146.0 4 7
rect m7 0.0 136.0 62.0 148.0
rect m7 40.0 -3.0 56.0 140.0

# base clamp beside base1, three fingers: drains up onto the base stack of Q1a, sources, gate and a tie down to the ground bus
device Mbase1 sg13_hv_nmos 54.5 14.5 0 w 12 l 0.45 nf 3 conn_gates 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 0
rect m2 53.155 20.5 53.355 21.6
rect m2 54.815 20.5 55.015 21.6
rect m2 52.95 21.0 55.015 21.6
rect m2 52.95 21.0 53.55 28.0
rect m2 53.985 7.0 54.185 8.7
rect m2 55.645 7.0 55.845 8.7
rect m2 53.5 6.8 55.9 7.45
rect m2 54.4 4.0 55.2 7.45
tie 53.3 6.9 55.7 7.5
rect m1 53.255 6.9 55.745 8.455
via 53.6 7.05 55.4 7.35 1 2

# Output match at the end of the collector strap, drawn from rt_l, ct_side and cc_side.
# CC sits beside the strap end, which runs over its top plate, and its bottom plate leaves at the right edge.
# RT stands on CC's top plate, and CT stands on RT, its bottom plate tied to the ground bus by a strap at its left.
set x0 259.0
set cc_x [expr {$x0 + $cc_side / 2.0 + 0.6}]
set cc_y [expr {1.0 + $cc_side / 2.0 + 0.6}]
set cc_right [expr {$x0 + $cc_side + 1.2}]
device CC cap_cmim $cc_x $cc_y 0 w $cc_side l $cc_side wmax 0 lmax 0
rect m7 250.0 24.4 [expr {$x0 + 8.0}] 31.6
via [expr {$x0 + 1.4}] 25.0 [expr {$x0 + 7.5}] 31.0 6 7
rect m5 [expr {$cc_right - 1.0}] [expr {$cc_y - 5.5}] [expr {$cc_right + 4.5}] [expr {$cc_y + 5.5}]
via [expr {$cc_right + 1.7}] [expr {$cc_y - 5.0}] [expr {$cc_right + 4.0}] [expr {$cc_y + 5.0}] 5 7

set rt_x [expr {$x0 + 5.0}]
set rt_col [expr {$cc_side + 4.2}]
set rt_y [expr {$rt_col + $rt_l / 2.0 + 0.24}]
set rt_term [expr {$rt_y + $rt_l / 2.0 + 0.24}]
device RT rppd $rt_x $rt_y 0 w 8 l $rt_l bar 0 guard 0
rect m1 [expr {$rt_x - 3.98}] [expr {$rt_col - 1.8}] [expr {$rt_x + 3.98}] [expr {$rt_col + 0.145}]
via [expr {$rt_x - 3.6}] [expr {$rt_col - 1.6}] [expr {$rt_x + 3.6}] [expr {$rt_col - 0.6}] 1 6
rect m6 [expr {$x0 + 0.8}] [expr {$cc_side + 0.4}] [expr {$rt_x + 4.05}] [expr {$rt_col - 0.15}]
rect m1 [expr {$rt_x - 3.98}] [expr {$rt_term - 0.145}] [expr {$rt_x + 3.98}] [expr {$rt_term + 1.8}]
via [expr {$rt_x - 3.6}] [expr {$rt_term + 0.6}] [expr {$rt_x + 3.6}] [expr {$rt_term + 1.6}] 1 6

set ct_y0 [expr {$rt_term + 2.2}]
set ct_top [expr {$ct_y0 + $ct_side + 1.2}]
device CT cap_cmim [expr {$x0 + $ct_side / 2.0 + 0.6}] [expr {$ct_y0 + $ct_side / 2.0 + 0.6}] 0 w $ct_side l $ct_side wmax 0 lmax 0
rect m6 [expr {$x0 + 0.8}] [expr {$rt_term + 0.15}] [expr {$rt_x + 4.05}] [expr {$ct_y0 + 2.0}]
rect m5 249.0 [expr {$ct_y0 + 0.5}] [expr {$x0 + 0.5}] [expr {$ct_top - 0.5}]
rect m3 249.0 0.0 255.0 [expr {$ct_top - 0.5}]
rect m4 249.0 0.0 255.0 [expr {$ct_top - 0.5}]
rect m5 249.0 5.0 255.0 [expr {$ct_top - 0.5}]
via 249.3 5.2 254.7 [expr {$ct_top - 1.0}] 3 5

# IREF node damper in the free corner above the output match, reached from the IREF track in TopMetal2 above the supply decoupling
# The stacks up to TopMetal2 are 3 um square, since Magic draws no TopVia2 cut in a smaller one.
via 99.9 151.9 100.1 152.1 3 4
rect m4 99.8 151.7 100.2 189.0
via 98.5 186.5 101.5 189.5 4 7
rect m7 98.0 186.5 268.0 189.5
device Rsnub rppd 266.0 160.0 0 w 0.5 l 29.2 bar 0 guard 0
rect m2 265.8 174.6 266.2 188.0
via 264.5 186.5 267.5 189.5 2 7
rect m2 265.8 142.8 266.2 145.4
via 265.0 143.0 267.0 144.8 2 6
rect m6 265.0 142.8 267.0 162.0
rect m6 265.0 158.0 277.0 162.0
device Csnub cap_cmim 290.0 160.0 0 w 36.5 l 36.5 wmax 0 lmax 0
rect m5 256.0 136.0 295.0 141.9
via 256.4 137.5 256.8 138.5 4 5

# ports
pin rfin m6 3.5 19.0 8.0 23.0
pin base1 m3 47.0 27.6 50.0 29.6
pin cold1 m6 44.5 61.0 48.5 63.0
pin col m7 250.0 26.0 255.0 30.0
pin out m7 [expr {$cc_right + 1.5}] [expr {$cc_y - 5.0}] [expr {$cc_right + 4.5}] [expr {$cc_y + 5.0}]
pin iref m3 296.5 205.8 299.0 206.2
pin range m3 1.74 171.8 3.0 172.2
pin vcc m7 0.0 -29.5 3.0 -4.0
pin vss m3 200.0 0.5 210.0 4.0

gds write $out/core.gds
puts "wrote $out/core.gds"
quit -noprompt
