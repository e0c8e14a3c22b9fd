# DRAWING HELPERS
# The helpers and the tap cell are in line_cells.tcl, the same as the delay
# line's, with device cells of their own prefix.

file mkdir build/layout
set fet_prefix rf_wl_
source layout/line_cells.tcl
cd build/layout
file delete -force rf_wl_delay.mag rf_wl_tap.mag rf_wl_dummy.mag
units internal
snap internal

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
