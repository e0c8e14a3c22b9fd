# DRAWING HELPERS
# Lengths are in um. Drawing goes through a row transform: x is kept, y maps to
# oy + fy * y, so a mirrored row is drawn with the same local coordinates.

file mkdir build/layout
cd build/layout
file delete -force rf_delay_line.mag rf_dl_tap.mag rf_dl_tap_gated.mag rf_dl_dummy.mag
units internal
snap internal

set ox 0.0
set oy 0.0
set fy 1

proc frame {x y flip} {
    set ::ox $x
    set ::oy $y
    set ::fy $flip
}

proc um {v} { expr {round($v * 200)} }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {$::ox + $x1}]
    set xb [expr {$::ox + $x2}]
    set ya [expr {$::oy + $::fy * $y1}]
    set yb [expr {$::oy + $::fy * $y2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.185
    square via2 $x $y 0.14
}

# Poly contact with its li and m1 landing, and a via1 when asked.
proc pcon {x y {up 0}} {
    square poly $x $y 0.165
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square metal1 $x $y 0.145
    square polycont $x $y 0.085
    square viali $x $y 0.085
    if {$up} { via1 $x $y }
}

# One substrate or well contact under an m1 strip.
proc tapdot {kind x y} {
    rect ${kind}diff [expr {$x - 0.145}] [expr {$y - 0.215}] [expr {$x + 0.145}] [expr {$y + 0.215}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square ${kind}diffcont $x $y 0.085
    square viali $x $y 0.085
}

# Rail with a tap row under it.
proc rail {kind x1 x2 y} {
    hwire metal1 $x1 $x2 $y 0.48
    hwire ${kind}diff [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.37
    hwire locali [expr {$x1 + 0.32}] [expr {$x2 - 0.32}] $y 0.17
    hwire ${kind}diffcont [expr {$x1 + 0.45}] [expr {$x2 - 0.45}] $y 0.17
    hwire viali [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $y 0.17
}

# Kit device, single finger, no gate contacts, centered on (x, y).
proc fet {type w x y} {
    set key $type$w
    if {![info exists ::fetcell($key)]} {
        set ::fetcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0]
    }
    set xc [um [expr {$::ox + $x}]]
    set yc [um [expr {$::oy + $::fy * $y}]]
    box values $xc $yc $xc $yc
    getcell $::fetcell($key) child 0 0
}

# Inverter-style pair: nfet under pfet with one poly gate, gate contact on a
# stub left of the pair at height gy, drains joined on the right.
proc pair {x yn yp wn wp gy {up 0} {joined 1}} {
    fet n $wn $x [expr {$yn - $wn / 2.0}]
    fet p $wp $x [expr {$yp + $wp / 2.0}]
    rect poly [expr {$x - 0.075}] $yn [expr {$x + 0.075}] $yp
    rect poly [expr {$x - 0.585}] [expr {$gy - 0.165}] [expr {$x + 0.075}] [expr {$gy + 0.165}]
    pcon [expr {$x - 0.42}] $gy $up
    if {$joined} {
        rect metal1 [expr {$x + 0.105}] [expr {$yn - 0.2}] [expr {$x + 0.335}] [expr {$yp + 0.2}]
    }
}

# Transmission device pair: both strips joined through the gap, nfet gate
# contact down at track ny, pfet gate contact up at track py.
proc tgate {x wn wp ny py} {
    set yn $::row(yn)
    set yp $::row(yp)
    fet n $wn $x [expr {$yn - $wn / 2.0}]
    fet p $wp $x [expr {$yp + $wp / 2.0}]
    rect metal1 [expr {$x - 0.335}] [expr {$yn - 0.2}] [expr {$x - 0.105}] [expr {$yp + 0.2}]
    rect metal1 [expr {$x + 0.105}] [expr {$yn - 0.2}] [expr {$x + 0.335}] [expr {$yp + 0.2}]
    rect poly [expr {$x - 0.075}] $ny [expr {$x + 0.075}] [expr {$yn - $wn}]
    pcon $x $ny 1
    rect poly [expr {$x - 0.075}] [expr {$yp + $wp}] [expr {$x + 0.075}] $py
    pcon $x $py 1
}

# Source strip of the device at x, between two heights.
proc tie {x from to} {
    rect metal1 [expr {$x - 0.335}] $from [expr {$x - 0.105}] $to
}

# Tree inverter in two fingers, drains facing each other: the second finger
# is driven through a poly bar from the first one's gate and its drain is
# bridged at row(land), where the output lands.
proc invm {x} {
    global row
    set x2 [expr {$x + 1.0}]
    pair $x $row(yn) $row(yp) 0.64 1.26 $row(j) 1
    tie $x 0 [expr {$row(yn) - 0.3}]
    tie $x [expr {$row(yp) + 0.3}] $row(h)
    fet n 0.64 $x2 [expr {$row(yn) - 0.32}]
    fet p 1.26 $x2 [expr {$row(yp) + 0.63}]
    rect poly [expr {$x2 - 0.075}] $row(yn) [expr {$x2 + 0.075}] $row(yp)
    rect poly $x [expr {$row(j) - 0.085}] $x2 [expr {$row(j) + 0.085}]
    rect metal1 [expr {$x2 - 0.335}] [expr {$row(yn) - 0.2}] [expr {$x2 - 0.105}] [expr {$row(yp) + 0.2}]
    rect metal1 [expr {$x + 0.105}] [expr {$row(land) - 0.115}] [expr {$x2 - 0.105}] [expr {$row(land) + 0.115}]
    rect metal1 [expr {$x2 + 0.105}] 0 [expr {$x2 + 0.335}] [expr {$row(yn) - 0.3}]
    rect metal1 [expr {$x2 + 0.105}] [expr {$row(yp) + 0.3}] [expr {$x2 + 0.335}] $row(h)
}

# TAP CELL
# Local frame: vgnd rail at y 0, vpwr rail at 24.16. Column A holds the
# n-starved inverter, B the p-starved one, C the tap inverter. The n and p
# rows are only 0.68 apart, just enough for the gate contacts, to keep the
# drain strips of the tap nodes short. The tap output drops on m3 from the
# foot of its nfet drain rather than running down on m1.

set colA 0.55
set colB 1.6
set colC 2.65
set pitch 3.2
set tapN 11.34
set tapP 12.02
set tapG 11.68
set tapWell 11.7
set tapVbp 23.54
set tapTop 24.16

proc csinv_n {} {
    global colA tapN tapP tapG tapWell tapTop
    pair $colA $tapN $tapP 0.84 0.84 $tapG 1
    fet n 9 $colA 5.48
    rect metal1 [expr {$colA - 0.335}] 9.8 [expr {$colA - 0.105}] 10.6
    rect metal1 [expr {$colA + 0.105}] 0 [expr {$colA + 0.335}] 1.2
    rect poly [expr {$colA - 0.075}] 0.62 [expr {$colA + 0.075}] 0.98
    rect poly [expr {$colA - 0.585}] 0.455 [expr {$colA + 0.075}] 0.785
    pcon [expr {$colA - 0.42}] 0.62 1
    tie $colA 12.7 $tapTop
    tapdot nsub [expr {$colA - 0.22}] 13.45
    rect nwell 0 $tapWell [expr {$colA + 0.6}] [expr {$tapTop + 0.58}]
}

load rf_dl_dummy
cellname delete "(UNNAMED)"
frame 0 0 1
csinv_n

load rf_dl_tap
frame 0 0 1
csinv_n

rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]
pair $colB $tapN $tapP 0.42 1.68 $tapG
rect metal1 [expr {$colA + 0.105}] [expr {$tapG - 0.16}] [expr {$colB - 0.42}] [expr {$tapG + 0.16}]
tie $colB 0 11.02
tapdot psub [expr {$colB - 0.22}] 9.9
fet p 9 $colB 18.7
rect metal1 [expr {$colB - 0.335}] 13.54 [expr {$colB - 0.105}] 14.34
rect metal1 [expr {$colB + 0.105}] 23.04 [expr {$colB + 0.335}] $tapTop
rect poly [expr {$colB - 0.075}] 23.2 [expr {$colB + 0.075}] $tapVbp
rect poly [expr {$colB - 0.585}] [expr {$tapVbp - 0.165}] [expr {$colB + 0.075}] [expr {$tapVbp + 0.165}]
pcon [expr {$colB - 0.42}] $tapVbp 1

pair $colC $tapN $tapP 0.84 0.84 $tapG 1
rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]
tie $colC 0 10.62
tie $colC 12.7 $tapTop
tapdot psub [expr {$colC - 0.22}] 9.87
tapdot nsub [expr {$colC - 0.22}] 13.45
via1 [expr {$colC + 0.22}] 10.66
via2 [expr {$colC + 0.22}] 10.66

# Output on to the next tap's input.
hwire metal2 [expr {$colC - 0.42}] [expr {$pitch + $colA - 0.42}] $tapG 0.3

# GATED TAP
# Taps 6 and 8 carry the enabled first halves of their stages. The enable
# nfet sits in column A between the switch and the starver, which moves down
# into column B, so column B's nfet source reaches vgnd through a bar to
# column C's tie. The keeper sits over column A's pfet, and both en gates
# land on one m3 strap at x tapEn.

set tapEn 0.9

load rf_dl_tap_gated
frame 0 0 1
rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]

# Switch, enable and keeper
pair $colA $tapN $tapP 0.84 0.84 $tapG 1
fet n 1.68 $colA 9.14
rect metal1 [expr {$colA - 0.335}] 9.8 [expr {$colA - 0.105}] 10.6
rect poly [expr {$colA - 0.075}] 7.9 [expr {$colA + 0.075}] 8.3
rect poly [expr {$colA - 0.075}] 7.735 $tapEn 8.065
pcon $tapEn 7.9 1
via2 $tapEn 7.9
fet p 0.42 $colA 13.56
rect metal1 [expr {$colA + 0.105}] 12.7 [expr {$colA + 0.335}] 13.6
rect poly [expr {$colA - 0.075}] 13.77 [expr {$colA + 0.075}] 14.3
rect poly [expr {$colA - 0.075}] 14.135 $tapEn 14.465
pcon $tapEn 14.3 1
via2 $tapEn 14.3
vwire metal3 $tapEn 7.9 14.3 0.3
tie $colA 12.7 $tapTop
tapdot nsub [expr {$colA - 0.22}] 15.0

# Column B with the n starver
pair $colB $tapN $tapP 0.42 1.68 $tapG
rect metal1 [expr {$colA + 0.105}] [expr {$tapG - 0.16}] [expr {$colB - 0.42}] [expr {$tapG + 0.16}]
tie $colB 10.45 11.02
rect metal1 [expr {$colB - 0.335}] 10.45 [expr {$colC - 0.105}] 10.75
fet n 9 $colB 5.48
rect metal1 [expr {$colA + 0.105}] 9.0 [expr {$colB - 0.105}] 9.3
rect metal1 [expr {$colB + 0.105}] 0 [expr {$colB + 0.335}] 1.2
rect poly [expr {$colB - 0.075}] 0.62 [expr {$colB + 0.075}] 0.98
rect poly [expr {$colB - 0.585}] 0.455 [expr {$colB + 0.075}] 0.785
pcon [expr {$colB - 0.42}] 0.62 1
fet p 9 $colB 18.7
rect metal1 [expr {$colB - 0.335}] 13.54 [expr {$colB - 0.105}] 14.34
rect metal1 [expr {$colB + 0.105}] 23.04 [expr {$colB + 0.335}] $tapTop
rect poly [expr {$colB - 0.075}] 23.2 [expr {$colB + 0.075}] $tapVbp
rect poly [expr {$colB - 0.585}] [expr {$tapVbp - 0.165}] [expr {$colB + 0.075}] [expr {$tapVbp + 0.165}]
pcon [expr {$colB - 0.42}] $tapVbp 1

# Tap inverter
pair $colC $tapN $tapP 0.84 0.84 $tapG 1
rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]
tie $colC 0 10.62
tie $colC 12.7 $tapTop
tapdot psub [expr {$colC - 0.22}] 9.87
tapdot nsub [expr {$colC - 0.22}] 13.45
via1 [expr {$colC + 0.22}] 10.66
via2 [expr {$colC + 0.22}] 10.66
hwire metal2 [expr {$colC - 0.42}] [expr {$pitch + $colA - 0.42}] $tapG 0.3

# FLOORPLAN
# Rows from the bottom: local inverters, mux levels 3 and 4, level 2 with
# the inverters, level 1, then the taps. Odd rows are mirrored about their
# shared rails.

load rf_delay_line
set x0 1.5
set width 55.5
set yTap 25.3
set yRow1 25.3
set yRow2 14.26
set yRow3 14.26
set yRow4 0.0

proc tapx {k} { expr {$::x0 + $::pitch * $k} }
proc drop {k} { expr {[tapx $k] + $::colC + 0.22} }

# TAPS
for {set k 0} {$k < 16} {incr k} {
    box values [um [tapx $k]] [um $yTap] [um [tapx $k]] [um $yTap]
    getcell [expr {$k in {6 8} ? "rf_dl_tap_gated" : "rf_dl_tap"}] child 0 0
}
box values [um [tapx 16]] [um $yTap] [um [tapx 16]] [um $yTap]
getcell rf_dl_dummy child 0 0

frame 0 $yTap 1
rail psub 0 $width 0
rail nsub 0 $width $tapTop
rect nwell 0 $tapWell $width [expr {$tapTop + 0.58}]
hwire metal2 0 $width 0.62 0.32
hwire metal2 0 $width $tapVbp 0.32

# Row 1 code tracks run just under the vgnd rail, so an m2 vgnd strip over the
# rail keeps their edges off vbn.
hwire metal2 0 $width 0 0.4
for {set k 0} {$k <= 16} {incr k} {
    via1 [expr {[tapx $k] + 1.1}] 0
}
hwire metal2 0 [expr {[tapx 0] + $colA - 0.42}] $tapG 0.3
via2 0.3 $tapG

# LEVEL 1 MUX
# Each mux row has its code tracks on both sides of the devices, with s the
# nearer track on each side. The output joint crosses the n-p gap at the
# inverter's gate-contact height and the inputs land on the pfet strips, so
# the gap is no taller than that contact needs.
array set row {yn 2.3 yp 2.98 j 2.64 land 3.14 n1 0.62 n2 1.12 p1 4.4 p2 4.9 h 5.52}

proc tracks {names} {
    global row
    set n 0
    foreach {s sb} $names {
        set ns $row(n[expr {$n + 2}])
        set nsb $row(n[expr {$n + 1}])
        set ps $row(p[expr {$n + 1}])
        set psb $row(p[expr {$n + 2}])
        set xs [expr {0.35 + 1.1 * $n / 2}]
        set xsb [expr {$xs + 0.55}]
        foreach y [list $ns $nsb $ps $psb] {
            hwire metal2 0 $::width $y 0.3
        }
        via1 $xs $ns
        via1 $xs $ps
        vwire metal1 $xs $ns $ps 0.2
        via1 $xsb $nsb
        via1 $xsb $psb
        vwire metal1 $xsb $nsb $psb 0.2
        label_at $s 0.1 $ns metal2
        label_at $sb 0.1 $nsb metal2
        incr n 2
    }
}

proc label_at {name x y layer} {
    set xc [um [expr {$::ox + $x}]]
    set yc [um [expr {$::oy + $::fy * $y}]]
    box values $xc $yc $xc $yc
    label $name center $layer
}

# One 2:1 mux: input a lands at xa, b at xb, the output joint is on m2 at
# row(j). Tracks are given as nfet/pfet heights for the a and b sides.
proc mux {xa xb w na pa nb pb} {
    global row
    set ta [expr {$xa + 0.22}]
    set tb [expr {$xb - 0.22}]
    tgate $ta $w $w $na $pa
    tgate $tb $w $w $nb $pb
    via1 [expr {$ta + 0.22}] $row(j)
    via1 [expr {$tb - 0.22}] $row(j)
    hwire metal2 [expr {$ta + 0.22}] [expr {$tb - 0.22}] $row(j) 0.3
}

proc land {x y} {
    via1 $x $y
    via2 $x $y
}

frame 0 $yRow1 -1
rail nsub 0 $width $row(h)
tracks {c0 c0b}
set midL1 {}
for {set j 0} {$j < 8} {incr j} {
    set a [drop [expr {2 * $j}]]
    set b [drop [expr {2 * $j + 1}]]
    mux $a $b 0.84 $row(n1) $row(p1) $row(n2) $row(p2)
    land $a $row(land)
    land $b $row(land)
    set m [expr {($a + $b) / 2.0}]
    via2 $m $row(j)
    lappend midL1 $m
}
rect nwell 0 [expr {$row(yp) - 0.32}] $width [expr {$row(h) + 0.6}]

# TAP TO MUX DROPS
frame 0 0 1
for {set k 0} {$k < 16} {incr k} {
    vwire metal3 [drop $k] [expr {$yRow1 - $row(land)}] [expr {$yTap + 10.66}] 0.3
}
foreach m $midL1 {
    vwire metal3 $m [expr {$yRow2 + $row(land)}] [expr {$yRow1 - $row(j)}] 0.3
}

# LEVEL 2 MUX AND INVERTERS
frame 0 $yRow2 1
rail psub 0 $width 0
tracks {c1 c1b}
set outL2 {}
for {set i 0} {$i < 4} {incr i} {
    set a [lindex $midL1 [expr {2 * $i}]]
    set b [lindex $midL1 [expr {2 * $i + 1}]]
    mux $a $b 0.84 $row(n1) $row(p1) $row(n2) $row(p2)
    land $a $row(land)
    land $b $row(land)
    set q [expr {($a + $b) / 2.0}]
    invm $q
    land [expr {$q + 0.22}] $row(land)
    lappend outL2 [expr {$q + 0.22}]
}
rect nwell 0 [expr {$row(yp) - 0.32}] $width $row(h)

# STAGE 6 ENABLE
# en6 = NAND(c3b, NAND(c1, c2)) is made in the free span between the first
# two level 2 muxes, where c1 runs by and c2 and c3b come up short from the
# level 3 tracks. en6 crosses to the free gap between the drops of taps 5 and
# 6 on m2 over the vpwr rail, which passes under only the u2 drop, and then
# rises on m3 to tap 6's en strap.

# Minimum NAND2: input b at x (series device on vgnd), input a at x + 1.1,
# output joined on m2 across the pfet row.
proc nand2 {x upB upA} {
    global row
    set x2 [expr {$x + 1.1}]
    set yc [expr {$row(yp) + 0.21}]
    pair $x $row(yn) $row(yp) 0.42 0.42 $row(j) $upB 0
    pair $x2 $row(yn) $row(yp) 0.42 0.42 $row(j) $upA
    tie $x 0 $row(yn)
    rect metal1 [expr {$x + 0.105}] [expr {$row(yn) - 0.42}] [expr {$x2 - 0.105}] [expr {$row(yn) - 0.2}]
    rect metal1 [expr {$x + 0.105}] $row(yp) [expr {$x + 0.335}] $row(h)
    tie $x2 $row(yp) $row(h)
    via1 [expr {$x - 0.22}] $yc
    via1 [expr {$x2 + 0.22}] $yc
    hwire metal2 [expr {$x - 0.22}] [expr {$x2 + 0.22}] $yc 0.3
}

set xStop 13.7
set xStop2 [expr {$xStop + 2.2}]
set yStop [expr {$row(yp) + 0.21}]
set yGate [expr {$yRow2 + $row(j)}]
nand2 $xStop 1 1
nand2 $xStop2 0 1
vwire metal2 [expr {$xStop + 0.68}] $row(n2) $row(j) 0.3
rect metal1 [expr {$xStop + 1.205}] [expr {$row(j) - 0.145}] [expr {$xStop2 - 0.42}] [expr {$row(j) + 0.145}]
via2 [expr {$xStop - 0.42}] $row(j)
via2 [expr {$xStop2 + 0.68}] $row(j)

set xRise [expr {$xStop2 + 1.7}]
set xEn6 [expr {[tapx 6] + $tapEn}]
hwire metal2 [expr {$xStop2 + 1.32}] $xRise $yStop 0.37
via2 $xRise $yStop
vwire metal3 $xRise $yStop $row(h) 0.3
via2 $xRise $row(h)
hwire metal2 $xRise $xEn6 $row(h) 0.3
via2 $xEn6 $row(h)
vwire metal3 $xEn6 $row(h) [expr {$yTap + 7.9 - $yRow2}] 0.3

# LEVELS 3 AND 4
array set row {yn 3.3 yp 5.2 land 3.7 j 4.25 j4 4.8 n1 0.62 n2 1.12 n3 1.62 n4 2.12
    p1 6.54 p2 7.04 p3 7.54 p4 8.04 h 8.66}
frame 0 0 1
foreach e $outL2 {
    vwire metal3 $e [expr {$yRow3 - $row(land)}] [expr {$yRow2 + 3.14}] 0.3
}

frame 0 $yRow3 -1
rail nsub 0 $width $row(h)
tracks {c2 c2b c3 c3b}

# c3 rises on m3 to tap 8's en strap, between the drops of taps 7 and 8.
# The row is mirrored, so its top end is at a negative local y.
set xEn [expr {[tapx 8] + $tapEn}]
via2 $xEn $row(n4)
vwire metal3 $xEn $row(n4) [expr {$yRow3 - $yTap - 7.9}] 0.3

# c2 and c3b rise on m3 to the b input of the first NAND and the a input of
# the second.
foreach {x track} [list [expr {$xStop - 0.42}] n2 [expr {$xStop2 + 0.68}] n3] {
    via2 $x $row($track)
    vwire metal3 $x $row($track) [expr {$yRow3 - $yGate}] 0.3
}

set midL3 {}
for {set j 0} {$j < 2} {incr j} {
    set a [lindex $outL2 [expr {2 * $j}]]
    set b [lindex $outL2 [expr {2 * $j + 1}]]
    mux $a $b 0.84 $row(n1) $row(p1) $row(n2) $row(p2)
    land $a $row(land)
    land $b $row(land)
    lappend midL3 [expr {($a + $b) / 2.0}]
}
set r0 [lindex $midL3 0]
set r1 [lindex $midL3 1]
via1 $r0 $row(j)
via1 $r1 $row(j)
set row(j) $row(j4)
mux $r0 $r1 0.84 $row(n3) $row(p3) $row(n4) $row(p4)
set sel [expr {($r0 + $r1) / 2.0}]
via2 $sel $row(j4)
rect nwell 0 [expr {$row(yp) - 0.5}] $width [expr {$row(h) + 0.6}]

# NAND, SAE DRIVER AND LOCAL INVERTERS
# The NAND and the SAE driver sit under the sel drop, between the two halves
# of the local inverter row.
array set row {yn 1.8 yp 3.7 a 2.2 b 2.75 c 3.3 nn 1.3 h 5.6}
frame 0 0 1
vwire metal3 $sel $row(c) [expr {$yRow3 - 4.8}] 0.3
via2 $sel $row(c)
vwire metal3 0.3 $row(b) [expr {$yTap + $tapG}] 0.3
via2 0.3 $row(b)

rail psub 0 $width 0
rail nsub 0 $width $row(h)
rect nwell 0 [expr {$row(yp) - 0.5}] $width [expr {$row(h) + 0.6}]

set nandx {}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$sel - 5.0 + 1.1 * $k}]
    lappend nandx $x
    tie $x [expr {$row(yp) + 0.5}] $row(h)
    if {$k < 4} {
        pair $x $row(yn) $row(yp) 1.0 1.25 $row(b) 1 0
        rect metal1 [expr {$x + 0.105}] [expr {$row(a) - 0.1}] [expr {$x + 0.335}] [expr {$row(yp) + 0.2}]
        via1 [expr {$x + 0.22}] $row(a)
        tie $x 0 [expr {$row(yn) - 0.5}]
        via1 [expr {$x + 0.22}] $row(nn)
    } else {
        pair $x $row(yn) $row(yp) 1.0 1.25 $row(c) 1
        via1 [expr {$x + 0.22}] $row(a)
        via1 [expr {$x - 0.22}] $row(nn)
    }
}
set x [lindex $nandx 0]
hwire metal2 [expr {$x + 0.22}] [expr {[lindex $nandx 7] - 0.22}] $row(nn) 0.3
hwire metal2 0.3 [expr {[lindex $nandx 3] - 0.42}] $row(b) 0.3
hwire metal2 [expr {[lindex $nandx 4] - 0.42}] [expr {max($sel, [lindex $nandx 7] - 0.42)}] $row(c) 0.3
hwire metal2 1.4 $width $row(a) 0.3

set xmi [expr {[lindex $nandx 7] + 1.25}]
pair $xmi $row(yn) $row(yp) 0.64 1.26 $row(a) 1
tie $xmi 0 [expr {$row(yn) - 0.3}]
tie $xmi [expr {$row(yp) + 0.3}] $row(h)
via1 [expr {$xmi + 0.22}] $row(b)
hwire metal2 [expr {$xmi + 0.22}] $width $row(b) 0.3

for {set i 0} {$i < 16} {incr i} {
    set x [expr {$i < 8 ? 2.0 + 2.6 * $i : $xmi + 2.0 + 2.6 * ($i - 8)}]
    pair $x $row(yn) $row(yp) 0.64 1.26 $row(a) 1
    tie $x 0 [expr {$row(yn) - 0.3}]
    tie $x [expr {$row(yp) + 0.3}] $row(h)
    rect metal1 [expr {$x + 0.105}] 0.62 [expr {$x + 0.335}] [expr {$row(yn) - 0.3}]
    via1 [expr {$x + 0.22}] 0.62
    vwire metal2 [expr {$x + 0.22}] -0.5 0.62 0.32
    label_at sl$i [expr {$x + 0.22}] -0.4 metal2
}

# SUPPLY STRAPS
frame 0 0 1
foreach {x rails} [list [expr {$width - 1.3}] [list 0 $yRow3 $yTap] [expr {$width - 0.5}] [list 5.6 [expr {$yRow2 + 5.52}] [expr {$yTap + $tapTop}]]] {
    vwire metal3 $x -0.2 [expr {$yTap + $tapTop + 0.2}] 0.4
    foreach y $rails {
        via1 $x $y
        via2 $x $y
    }
}

# PORT LABELS
frame 0 0 1
label_at clk 0.1 [expr {$yTap + $tapG}] metal2
label_at vbn 0.1 [expr {$yTap + 0.62}] metal2
label_at vbp 0.1 [expr {$yTap + $tapVbp}] metal2
label_at vpwr 0.1 [expr {$yTap + $tapTop}] metal1
label_at vgnd 0.1 $yTap metal1
label_at saeb [expr {$width - 0.1}] 2.2 metal2
label_at sae [expr {$width - 0.1}] 2.75 metal2

# OUTPUT
writeall force
gds write rf_delay_line.gds
quit -noprompt
