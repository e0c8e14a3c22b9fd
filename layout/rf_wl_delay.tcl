# DRAWING HELPERS
# Lengths are in um. Drawing goes through a row transform: x is kept, y maps to
# oy + fy * y, so a mirrored row is drawn with the same local coordinates.

file mkdir build/layout
cd build/layout
file delete -force rf_wl_delay.mag rf_wl_tap.mag rf_wl_dummy.mag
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

proc land {x y} {
    via1 $x $y
    via2 $x $y
}

proc label_at {name x y layer} {
    set xc [um [expr {$::ox + $x}]]
    set yc [um [expr {$::oy + $::fy * $y}]]
    box values $xc $yc $xc $yc
    label $name center $layer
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

# Kit device, single finger, no gate contacts, centered on (x, y). The cells
# get a prefix of their own so that they never overwrite the delay line's.
proc fet {type w x y} {
    set key $type$w
    if {![info exists ::fetcell($key)]} {
        set made [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0]
        set name rf_wl_${type}fet_[string map {. p} $w]
        cellname rename $made $name
        set ::fetcell($key) $name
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
# contact down at track ny, pfet gate contact up at track py. A strip named
# in li crosses the gap on li, away from an m2 joint that runs over it.
proc tgate {x wn wp ny py {li {}}} {
    set yn $::row(yn)
    set yp $::row(yp)
    fet n $wn $x [expr {$yn - $wn / 2.0}]
    fet p $wp $x [expr {$yp + $wp / 2.0}]
    foreach {side sign} {left -1 right 1} {
        if {$side in $li} {
            lijoin [expr {$x + $sign * 0.22}] $yn $yp
        } else {
            rect metal1 [expr {$x + $sign * 0.105}] [expr {$yn - 0.2}] [expr {$x + $sign * 0.335}] [expr {$yp + 0.2}]
        }
    }
    rect poly [expr {$x - 0.075}] $ny [expr {$x + 0.075}] [expr {$yn - $wn}]
    pcon $x $ny 1
    rect poly [expr {$x - 0.075}] [expr {$yp + $wp}] [expr {$x + 0.075}] $py
    pcon $x $py 1
}

# Source strip of the device at x, between two heights.
proc tie {x from to} {
    rect metal1 [expr {$x - 0.335}] $from [expr {$x - 0.105}] $to
}

# Contact strip at x joined across the gap from y0 to y1 on li, where an m2
# joint runs over the gap and would couple to it on m1.
proc lijoin {x y0 y1} {
    rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Contact strip of a hand-drawn device at cx, over its diffusion from y0 to y1.
proc strip {kind cx y0 y1} {
    rect ${kind}diffc [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
    rect viali [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
    rect locali [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
    rect metal1 [expr {$cx - 0.115}] $y0 [expr {$cx + 0.115}] $y1
}

# Two devices on one diffusion from y0 to y1, gates at x and x + 0.44 and
# contact strips at x - 0.22, x + 0.22 and x + 0.66. The caller draws the
# gate poly over it.
proc twin {kind x y0 y1} {
    rect ${kind}diff [expr {$x - 0.365}] $y0 [expr {$x + 0.805}] $y1
    foreach cx [list [expr {$x - 0.22}] [expr {$x + 0.22}] [expr {$x + 0.66}]] {
        strip $kind $cx $y0 $y1
    }
}

# Tree inverter in two fingers on one diffusion, sharing the drain strip in
# the middle, which crosses the gap on li under the input joint. The gates
# join on a poly bar at row(j) and take the input from the left.
proc invm {x} {
    global row
    set x2 [expr {$x + 0.44}]
    set nb [expr {$row(yn) - 0.64}]
    set pt [expr {$row(yp) + 1.26}]
    twin n $x $nb $row(yn)
    twin p $x $row(yp) $pt
    foreach g [list $x $x2] {
        rect poly [expr {$g - 0.075}] [expr {$nb - 0.13}] [expr {$g + 0.075}] [expr {$pt + 0.13}]
    }
    rect poly $x [expr {$row(j) - 0.085}] $x2 [expr {$row(j) + 0.085}]
    rect poly [expr {$x - 0.585}] [expr {$row(j) - 0.165}] [expr {$x + 0.075}] [expr {$row(j) + 0.165}]
    pcon [expr {$x - 0.42}] $row(j) 1
    lijoin [expr {$x + 0.22}] $row(yn) $row(yp)
    foreach xs [list [expr {$x - 0.22}] [expr {$x + 0.66}]] {
        vwire metal1 $xs 0 [expr {$row(yn) - 0.3}] 0.23
        vwire metal1 $xs [expr {$row(yp) + 0.3}] $row(h) 0.23
    }
}

# Two second-level gates on one diffusion with sel in the middle. The v
# strips cross the gap on li, sel on m1. Each gate's contacts sit off its
# own poly, away from its twin, so that the two land on neighbouring tracks.
proc tgtwin {x n0 p0 n1 p1} {
    global row
    set nb [expr {$row(yn) - 0.84}]
    set pt [expr {$row(yp) + 0.84}]
    twin n $x $nb $row(yn)
    twin p $x $row(yp) $pt
    foreach g [list $x [expr {$x + 0.44}]] dx {-0.09 0.09} ny [list $n0 $n1] py [list $p0 $p1] {
        rect poly [expr {$g - 0.075}] $ny [expr {$g + 0.075}] [expr {$row(yn) + 0.13}]
        pcon [expr {$g + $dx}] $ny 1
        rect poly [expr {$g - 0.075}] [expr {$row(yp) - 0.13}] [expr {$g + 0.075}] $py
        pcon [expr {$g + $dx}] $py 1
    }
    foreach cx [list [expr {$x - 0.22}] [expr {$x + 0.66}]] {
        lijoin $cx $row(yn) $row(yp)
    }
    rect metal1 [expr {$x + 0.105}] [expr {$row(yn) - 0.2}] [expr {$x + 0.335}] [expr {$row(yp) + 0.2}]
}

# TAP CELL
# The delay line's tap, drawn the same way, so an edit to the tap there must
# be made here too. Local frame: vgnd rail at y 0, vpwr rail at 17.82.
# Column A holds the n-starved inverter, B the p-starved one, C the tap
# inverter. The n and p rows are only 0.68 apart, just enough for the gate
# contacts, to keep the drain strips of the tap nodes short. The tap output
# drops on m3 from the foot of its nfet drain.

set colA 0.55
set colB 1.6
set colC 2.65
set pitch 3.2
set tapN 5.42
set tapP 6.1
set tapG 5.76
set tapWell 5.78
set tapVg 0.62
set tapVbp 17.2
set tapTop 17.82
set tapDrop 4.74

# Starver stack under the switch at x: two 1.26 devices on one gate poly,
# which is tied to the vpwr track at tapVg. The upper device's left strip
# is the starved node, its right strip crosses to the lower device's left
# strip, and the lower device's right strip goes to vgnd.
proc starver {x} {
    global tapVg
    fet n 1.26 $x 3.43
    fet n 1.26 $x 1.61
    rect poly [expr {$x - 0.075}] $tapVg [expr {$x + 0.075}] 4.06
    rect poly [expr {$x - 0.585}] [expr {$tapVg - 0.165}] [expr {$x + 0.075}] [expr {$tapVg + 0.165}]
    pcon [expr {$x - 0.42}] $tapVg 1
    rect metal1 [expr {$x + 0.105}] 2.41 [expr {$x + 0.335}] 2.8
    rect metal1 [expr {$x - 0.335}] 2.41 [expr {$x + 0.335}] 2.63
    rect metal1 [expr {$x - 0.335}] 2.24 [expr {$x - 0.105}] 2.63
    rect metal1 [expr {$x + 0.105}] 0 [expr {$x + 0.335}] 1.2
}

proc csinv_n {} {
    global colA tapN tapP tapG tapWell tapTop
    pair $colA $tapN $tapP 0.84 0.84 $tapG 1
    starver $colA
    rect metal1 [expr {$colA - 0.335}] 3.88 [expr {$colA - 0.105}] 4.76
    tie $colA 6.78 $tapTop
    tapdot nsub [expr {$colA - 0.22}] 7.97
    rect nwell 0 $tapWell [expr {$colA + 0.6}] [expr {$tapTop + 0.58}]
}

proc csinv_p {} {
    global colA colB tapN tapP tapG tapVbp tapTop
    pair $colB $tapN $tapP 0.42 1.26 $tapG
    rect metal1 [expr {$colA + 0.105}] [expr {$tapG - 0.16}] [expr {$colB - 0.42}] [expr {$tapG + 0.16}]
    fet p 9 $colB 12.36
    rect metal1 [expr {$colB - 0.335}] 7.2 [expr {$colB - 0.105}] 8.0
    rect metal1 [expr {$colB + 0.105}] 16.7 [expr {$colB + 0.335}] $tapTop
    rect poly [expr {$colB - 0.075}] 16.86 [expr {$colB + 0.075}] $tapVbp
    rect poly [expr {$colB - 0.585}] [expr {$tapVbp - 0.165}] [expr {$colB + 0.075}] [expr {$tapVbp + 0.165}]
    pcon [expr {$colB - 0.42}] $tapVbp 1
}

# Tap inverter, its output via at the foot of the nfet drain, and the m2
# joint from the tap node on to the next cell's input, which passes over the
# inverter's own drain, so that drain crosses the gap on li.
proc tapinv {} {
    global colA colB colC pitch tapN tapP tapG tapTop tapDrop
    pair $colC $tapN $tapP 0.84 1.26 $tapG 1 0
    lijoin [expr {$colC + 0.22}] $tapN $tapP
    tie $colC 0 4.7
    tie $colC 6.78 $tapTop
    tapdot psub [expr {$colC - 0.22}] 3.95
    tapdot nsub [expr {$colC - 0.22}] 7.97
    land [expr {$colC + 0.22}] $tapDrop
    hwire metal2 [expr {$colC - 0.42}] [expr {$pitch + $colA - 0.42}] $tapG 0.3
}

load rf_wl_dummy
cellname delete "(UNNAMED)"
frame 0 0 1
csinv_n

load rf_wl_tap
frame 0 0 1
csinv_n
rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]
csinv_p
rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]
tie $colB 0 [expr {$tapN - 0.32}]
tapdot psub [expr {$colB - 0.22}] 3.52
tapinv

# FLOORPLAN
# The delay line's code-0 path in the line's own coordinates. The stage sits
# where the line's tap 0 is, so the tap drop, the first-level group, tree
# inverter 0, v and the second-level gates with their joint land exactly
# where the line has them. The first gate of each level is always on, and
# the other three are idle with their inputs on vgnd. Their gate tracks run
# left to m1 posts on the supplies instead of to decoders. The NAND3 takes
# the place of the line's NAND, with the output inverter after it.

load rf_wl_delay
set x0 1.5
set width 20.9
set yRow2 0.0
set yRow1 [expr {$yRow2 + 16.8}]
set yTap $yRow1

proc tapx {k} { expr {$::x0 + $::pitch * $k} }
proc drop {k} { expr {[tapx $k] + $::colC + 0.22} }

proc track {name y x1 x2} {
    hwire metal2 $x1 $x2 $y 0.3
}

# m1 post at x from y1 to y2, with a via1 on each track height given.
proc post {x y1 y2 ys} {
    vwire metal1 $x $y1 $y2 0.2
    foreach y $ys { via1 $x $y }
}

# STAGE
box values [um [tapx 0]] [um $yTap] [um [tapx 0]] [um $yTap]
getcell rf_wl_tap child 0 0
box values [um [tapx 1]] [um $yTap] [um [tapx 1]] [um $yTap]
getcell rf_wl_dummy child 0 0

frame 0 $yTap 1
rail psub 0 $width 0
rail nsub 0 $width $tapTop
rect nwell 0 $tapWell $width [expr {$tapTop + 0.58}]
hwire metal2 0 $width $tapVg 0.32
hwire metal2 0 $width $tapVbp 0.32
hwire metal2 0 [expr {[tapx 0] + $colA - 0.42}] $tapG 0.3

# LEVEL 1
array set row {yn 3.36 yp 4.04 j 3.70 land 4.20 feet 2.68 h 7.4
    n1 0.62 n2 1.12 n3 1.62 n4 2.12 p1 5.28 p2 5.78 p3 6.28 p4 6.78}

frame 0 $yRow1 -1
rail nsub 0 $width $row(h)
rect nwell 0 [expr {$row(yp) - 0.32}] $width [expr {$row(h) + 0.6}]

set last [expr {[drop 3] + 0.2}]
track on $row(n1) 1.0 $last
track off $row(p1) 1.5 $last
for {set j 2} {$j <= 4} {incr j} {
    track off $row(n$j) 2.0 $last
    track on $row(p$j) 2.5 $last
}
post 1.0 $row(n1) $row(h) [list $row(n1)]
post 1.5 0 $row(p1) [list $row(p1)]
post 2.0 0 $row(n4) [list $row(n2) $row(n3) $row(n4)]
post 2.5 $row(p2) $row(h) [list $row(p2) $row(p3) $row(p4)]

for {set j 0} {$j < 4} {incr j} {
    set d [drop $j]
    set sign [expr {$j == 3 ? -1 : 1}]
    tgate [expr {$d + 0.22 * $sign}] 0.84 0.84 $row(n[expr {$j + 1}]) $row(p[expr {$j + 1}]) \
        [expr {$j == 3 ? "right" : "left"}]
    land $d $row(feet)
    via1 [expr {$d + 0.44 * $sign}] $row(j)
}
hwire metal2 [expr {[drop 0] + 0.44}] [expr {[drop 3] - 0.44}] $row(j) 0.3
set xi [expr {[drop 1] + 1.35}]
invm $xi
land [expr {$xi + 0.22}] $row(land)
set vland [expr {$xi + 0.22}]

# the idle inputs go up to the vgnd rail
frame 0 0 1
vwire metal3 [drop 0] [expr {$yRow1 - $row(feet)}] [expr {$yTap + $tapDrop}] 0.3
for {set j 1} {$j < 4} {incr j} {
    vwire metal3 [drop $j] [expr {$yRow1 - $row(feet)}] $yTap 0.3
    land [drop $j] $yTap
}

# LEVEL 2, NAND3 AND OUTPUT INVERTER
array set row {yn 3.86 yp 4.54 j 4.2 land 5.22 h 9.4 clk 2.62 n1b 2.1 n2b 1.6 out 4.84
    n1 0.62 n2 1.12 n3 1.62 n4 2.12 p1 5.78 p2 6.28 p3 6.78 p4 7.28 p5 7.78 p6 8.28 p7 8.78}

set xA [expr {$vland + 0.22}]
set xB [expr {$xA + 1.59}]
set xT [list $xA [expr {$xA + 0.44}] $xB [expr {$xB + 0.44}]]
set xS [expr {$xB + 1.55}]
set xK [expr {$xS + 1.1}]
set xE [expr {$xK + 1.1}]
set xD [expr {$xE + 1.25}]

frame 0 $yRow2 1
rail psub 0 $width 0
rect nwell 0 [expr {$row(yp) - 0.32}] $width $row(h)

# gate 0 on, gates 1 to 3 off with their inputs on vgnd
set nS1 {n4 n3 n2 n1}
tgtwin $xA $row(n4) $row(p1) $row(n3) $row(p2)
tgtwin $xB $row(n2) $row(p3) $row(n1) $row(p4)
for {set i 0} {$i < 4} {incr i} {
    set x [expr {[lindex $xT $i] + ($i % 2 ? 0.09 : -0.09)}]
    set ny $row([lindex $nS1 $i])
    set py $row(p[expr {$i + 1}])
    track [expr {$i ? "off" : "on"}] $ny [expr {$i ? 1.0 : 1.5}] [expr {$x + 0.2}]
    track [expr {$i ? "on" : "off"}] $py [expr {$i ? 2.5 : 2.0}] [expr {$x + 0.2}]
}
post 1.0 0 $row(n3) [list $row(n1) $row(n2) $row(n3)]
post 1.5 $row(n4) $row(h) [list $row(n4)]
post 2.0 0 $row(p7) [list $row(p1) $row(p5) $row(p6) $row(p7)]
post 2.5 $row(p2) $row(h) [list $row(p2) $row(p3) $row(p4)]

set vIn [list [expr {$xA - 0.22}] [expr {$xA + 0.66}] [expr {$xB - 0.22}] [expr {$xB + 0.66}]]
set selAt [list [expr {$xA + 0.22}] [expr {$xB + 0.22}]]
for {set i 0} {$i < 4} {incr i} {
    land [lindex $vIn $i] $row(land)
}
foreach x $selAt {
    via1 $x $row(j)
}
for {set i 1} {$i < 4} {incr i} {
    set y $row(p[expr {$i + 4}])
    set x [lindex $vIn $i]
    track off $y 2.0 [expr {$x + 0.2}]
    via2 $x $y
    vwire metal3 $x $row(land) $y 0.3
}
hwire metal2 [lindex $selAt 0] [expr {$xS - 0.42}] $row(j) 0.3

# NAND3: x on column S, clk on K, saeb on E, from rclkb down to vgnd. The
# stack's two inner nodes join on m2 at n1b and n2b, and the E pfet reaches
# rclkb through an m2 bar at out.
pair $xS $row(yn) $row(yp) 2.5 2.0 $row(j) 1
pair $xK $row(yn) $row(yp) 2.5 2.0 $row(j) 1 0
pair $xE $row(yn) $row(yp) 2.5 4.0 $row(j) 1 0
tie $xS [expr {$row(yp) + 0.3}] $row(h)
rect metal1 [expr {$xS + 0.105}] [expr {$row(yp) + 1.2}] [expr {$xK - 0.105}] [expr {$row(yp) + 1.5}]
rect metal1 [expr {$xK + 0.105}] [expr {$row(yp) + 0.3}] [expr {$xK + 0.335}] $row(h)
tie $xE [expr {$row(yp) + 0.3}] $row(h)
rect metal1 [expr {$xE + 0.105}] 0 [expr {$xE + 0.335}] [expr {$row(yn) - 0.3}]
via1 [expr {$xS - 0.22}] $row(n1b)
via1 [expr {$xK + 0.22}] $row(n1b)
hwire metal2 [expr {$xS - 0.22}] [expr {$xK + 0.22}] $row(n1b) 0.3
via1 [expr {$xK - 0.22}] $row(n2b)
via1 [expr {$xE - 0.22}] $row(n2b)
hwire metal2 [expr {$xK - 0.22}] [expr {$xE - 0.22}] $row(n2b) 0.3
via1 [expr {$xK - 0.22}] $row(out)
via1 [expr {$xE + 0.22}] $row(out)
hwire metal2 [expr {$xK - 0.22}] [expr {$xD - 0.42}] $row(out) 0.3
vwire metal2 [expr {$xD - 0.42}] $row(j) $row(out) 0.3

# clk
hwire metal2 0.35 [expr {$xK - 0.42}] $row(clk) 0.3
vwire metal2 [expr {$xK - 0.42}] $row(clk) $row(j) 0.3
via2 0.5 $row(clk)

# output inverter in two fingers, drains bridged at row(land)
set xD2 [expr {$xD + 1.0}]
pair $xD $row(yn) $row(yp) 2.0 2.0 $row(j) 1
tie $xD 0 [expr {$row(yn) - 0.3}]
tie $xD [expr {$row(yp) + 0.3}] $row(h)
fet n 2.0 $xD2 [expr {$row(yn) - 1.0}]
fet p 2.0 $xD2 [expr {$row(yp) + 1.0}]
rect poly [expr {$xD2 - 0.075}] $row(yn) [expr {$xD2 + 0.075}] $row(yp)
rect poly $xD [expr {$row(j) - 0.085}] $xD2 [expr {$row(j) + 0.085}]
rect metal1 [expr {$xD2 - 0.335}] [expr {$row(yn) - 0.2}] [expr {$xD2 - 0.105}] [expr {$row(yp) + 0.2}]
rect metal1 [expr {$xD + 0.105}] [expr {$row(land) - 0.115}] [expr {$xD2 - 0.105}] [expr {$row(land) + 0.115}]
rect metal1 [expr {$xD2 + 0.105}] 0 [expr {$xD2 + 0.335}] [expr {$row(yn) - 0.3}]
rect metal1 [expr {$xD2 + 0.105}] [expr {$row(yp) + 0.3}] [expr {$xD2 + 0.335}] $row(h)
label_at rclk [expr {($xD + $xD2) / 2.0}] $row(land) metal1
label_at saeb [expr {$xE - 0.42}] $row(j) metal2

frame 0 0 1
vwire metal3 $vland [expr {$yRow2 + $row(land)}] [expr {$yRow1 - 4.2}] 0.3
vwire metal3 0.5 [expr {$yRow2 + $row(clk)}] [expr {$yTap + $tapG}] 0.3
via2 0.5 [expr {$yTap + $tapG}]

# SUPPLY STRAPS
frame 0 0 1
set yTop [expr {$yTap + $tapTop}]
foreach {x rails} [list [expr {$width - 1.3}] [list $yRow2 $yTap] \
        [expr {$width - 0.5}] [list [expr {$yRow1 - 7.4}] [expr {$yTap + $tapVg}] $yTop]] {
    vwire metal3 $x -0.2 [expr {$yTop + 0.2}] 0.4
    foreach y $rails {
        land $x $y
    }
}

# PORT LABELS
frame 0 0 1
label_at clk 0.1 [expr {$yTap + $tapG}] metal2
label_at vbp 0.1 [expr {$yTap + $tapVbp}] metal2
label_at vpwr 0.1 $yTop metal1
label_at vgnd 0.1 $yTap metal1

# OUTPUT
writeall force
gds write rf_wl_delay.gds
quit -noprompt
