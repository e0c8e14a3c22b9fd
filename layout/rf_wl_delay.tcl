# DRAWING HELPERS
# Lengths are in um. Drawing goes through a row transform: x is kept, y maps to
# oy + fy * y, so a mirrored row is drawn with the same local coordinates.

file mkdir build/layout
cd build/layout
file delete -force rf_wl_delay.mag rf_wl_stage.mag rf_wl_stage_tap.mag rf_wl_dummy.mag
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
    gate $x $gy $up
    if {$joined} {
        rect metal1 [expr {$x + 0.105}] [expr {$yn - 0.2}] [expr {$x + 0.335}] [expr {$yp + 0.2}]
    }
}

proc gate {x gy up} {
    rect poly [expr {$x - 0.585}] [expr {$gy - 0.165}] [expr {$x + 0.075}] [expr {$gy + 0.165}]
    pcon [expr {$x - 0.42}] $gy $up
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

# Joint between the right strip of the device at x1 and the left strip of
# the device at x2, for series stacks.
proc bridge {x1 x2 y} {
    rect metal1 [expr {$x1 + 0.105}] [expr {$y - 0.115}] [expr {$x2 - 0.105}] [expr {$y + 0.115}]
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

# STAGE CELLS
# The delay line's tap, drawn the same way. Local frame: vgnd rail at y 0,
# vpwr rail at 24.16. Column A holds the n-starved inverter, B the p-starved
# one, C the tap inverter. Only the last stage has that inverter, and the
# others keep its gate poly, so every tap node keeps most of the line's wiring.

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

proc stage {tap} {
    global colA colB colC pitch tapN tapP tapG tapWell tapVbp tapTop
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
    rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]

    if {$tap} {
        pair $colC $tapN $tapP 0.84 0.84 $tapG 1
        tie $colC 0 10.62
        tie $colC 12.7 $tapTop
        tapdot psub [expr {$colC - 0.22}] 9.87
        tapdot nsub [expr {$colC - 0.22}] 13.45
        land [expr {$colC + 0.22}] 10.66
    } else {
        rect poly [expr {$colC - 0.075}] $tapN [expr {$colC + 0.075}] $tapP
        gate $colC $tapG 1
    }

    # output on to the next stage's input
    hwire metal2 [expr {$colC - 0.42}] [expr {$pitch + $colA - 0.42}] $tapG 0.3
}

load rf_wl_dummy
cellname delete "(UNNAMED)"
frame 0 0 1
csinv_n

load rf_wl_stage
frame 0 0 1
stage 0

load rf_wl_stage_tap
frame 0 0 1
stage 1

# FLOORPLAN
# Rows from the bottom: NAND and output driver, levels 3 and 4, level 2 with
# the inverter, level 1, then the stages. Odd rows are mirrored about their
# shared rails. The tree runs leftwards from the last stage with the delay
# line's row heights and gate tracks, the tracks tied off. Its joints run
# longer than the line's to make up for the unselected mux inputs, so each
# node sees about the wiring of its code-0 counterpart in the line.

load rf_wl_delay
set x0 1.5
set width 23.5
set heightD 7.85
set yRow3 [expr {$heightD + 8.66}]
set yRow2 $yRow3
set yRow1 [expr {$yRow2 + 11.04}]
set yTap $yRow1

proc tapx {k} { expr {$::x0 + $::pitch * $k} }

# STAGES
for {set k 0} {$k < 6} {incr k} {
    box values [um [tapx $k]] [um $yTap] [um [tapx $k]] [um $yTap]
    getcell [expr {$k < 5 ? "rf_wl_stage" : "rf_wl_stage_tap"}] child 0 0
}
box values [um [tapx 6]] [um $yTap] [um [tapx 6]] [um $yTap]
getcell rf_wl_dummy child 0 0

frame 0 $yTap 1
rail psub 0 $width 0
rail nsub 0 $width $tapTop
rect nwell 0 $tapWell $width [expr {$tapTop + 0.58}]
hwire metal2 0 $width 0.62 0.32
hwire metal2 0 $width $tapVbp 0.32
hwire metal2 0 $width 0 0.4
for {set k 0} {$k <= 6} {incr k} {
    via1 [expr {[tapx $k] + 1.1}] 0
}
hwire metal2 0 [expr {[tapx 0] + $colA - 0.42}] $tapG 0.3
via2 0.3 $tapG

# Gate tracks of a row: the n side ones go to vpwr, the p side ones to vgnd,
# through m1 posts at the left end.
proc tracks {count} {
    global row width
    for {set n 1} {$n <= $count} {incr n} {
        hwire metal2 0 $width $row(n$n) 0.3
        hwire metal2 0 $width $row(p$n) 0.3
        via1 0.35 $row(n$n)
        via1 0.9 $row(p$n)
    }
    vwire metal1 0.35 $row(n1) $row(h) 0.2
    vwire metal1 0.9 0 $row(p$count) 0.2
}

# LEVEL 1
array set row {yn 2.3 yp 2.98 j 2.64 land 3.14 n1 0.62 n2 1.12 p1 4.4 p2 4.9 h 5.52}
set tb [expr {[tapx 5] + $colC + 0.22}]
set u [expr {$tb - 1.6}]

frame 0 $yRow1 -1
rail nsub 0 $width $row(h)
tracks 2
tgate [expr {$tb - 0.22}] 0.84 0.84 $row(n1) $row(p1)
land $tb $row(land)
via1 [expr {$tb - 0.44}] $row(j)
hwire metal2 [expr {$tb - 0.44}] [expr {$tb - 8.3}] $row(j) 0.3
via2 $u $row(j)
rect nwell 0 [expr {$row(yp) - 0.32}] $width [expr {$row(h) + 0.6}]

frame 0 0 1
vwire metal3 $tb [expr {$yRow1 - $row(land)}] [expr {$yTap + 10.66}] 0.3
vwire metal3 $u [expr {$yRow2 + $row(land)}] [expr {$yRow1 - $row(j)}] 0.3

# LEVEL 2 AND INVERTER
set q [expr {$u - 3.2}]
set vb [expr {$q + 0.22}]

frame 0 $yRow2 1
rail psub 0 $width 0
tracks 2
tgate [expr {$u - 0.22}] 0.84 0.84 $row(n1) $row(p1)
land $u $row(land)
via1 [expr {$u - 0.44}] $row(j)
hwire metal2 [expr {$u - 0.44}] [expr {$u - 13.0}] $row(j) 0.3
invm $q
land $vb $row(land)
rect nwell 0 [expr {$row(yp) - 0.32}] $width $row(h)

# LEVELS 3 AND 4
array set row {yn 3.3 yp 5.2 land 3.7 j 4.25 j4 4.8 n1 0.62 n2 1.12 n3 1.62 n4 2.12
    p1 6.54 p2 7.04 p3 7.54 p4 8.04 h 8.66}
set r0 [expr {$vb - 6.4}]

# NAND columns, left to right: second saeb pfet, saeb, clk, x, then the
# output inverter in two fingers.
set colS2 2.0
set colS [expr {$colS2 + 1.1}]
set colK [expr {$colS + 1.1}]
set colX [expr {$colK + 1.1}]
set colI1 [expr {$colX + 1.25}]
set colI2 [expr {$colI1 + 1.1}]
set x [expr {$colX - 0.42}]

frame 0 0 1
vwire metal3 $vb [expr {$yRow3 - $row(land)}] [expr {$yRow2 + 3.14}] 0.3

frame 0 $yRow3 -1
rail nsub 0 $width $row(h)
tracks 4
tgate [expr {$vb - 0.22}] 0.84 0.84 $row(n1) $row(p1)
land $vb $row(land)
via1 [expr {$vb - 0.44}] $row(j)
hwire metal2 [expr {$vb - 0.44}] [expr {$vb - 12.3}] $row(j) 0.3

# A vgnd piece beside the level 4 joint stands in for the line's second
# level 3 joint.
hwire metal2 [expr {$vb + 0.1}] [expr {$width - 1.0}] $row(j) 0.3
via2 [expr {$width - 1.3}] $row(j)
via1 $r0 $row(j)
tgate [expr {$r0 - 0.22}] 0.84 0.84 $row(n3) $row(p3)
via1 [expr {$r0 - 0.44}] $row(j4)
hwire metal2 1.0 [expr {$width - 1.0}] $row(j4) 0.3
via2 $x $row(j4)

# A second x run under the joints makes up for the NAND gates and the longer
# wiring that sel reaches in the line. It is drawn wide because the cell is
# a stage narrower than the line, and a longer run would pass under vb.
hwire metal2 1.0 [expr {$vb - 1.1}] 3.1 0.8
via2 $x 3.1
rect nwell 0 [expr {$row(yp) - 0.5}] $width [expr {$row(h) + 0.6}]

# NAND AND OUTPUT DRIVER
array set row {yn 3.3 yp 5.2 a 3.7 b 4.25 c 4.8}
set row(h) $heightD
frame 0 0 1
vwire metal3 $x $row(c) [expr {$yRow3 - 3.1}] 0.3
via2 $x $row(c)
vwire metal3 0.3 $row(b) [expr {$yTap + $tapG}] 0.3
via2 0.3 $row(b)

rail psub 0 $width 0
rail nsub 0 $width $row(h)
rect nwell 0 [expr {$row(yp) - 0.5}] $width [expr {$row(h) + 0.6}]

# saeb pfet, second finger
fet p 2 $colS2 [expr {$row(yp) + 1.0}]
rect poly [expr {$colS2 - 0.075}] [expr {$row(c) - 0.165}] [expr {$colS2 + 0.075}] $row(yp)
gate $colS2 $row(c) 1
tie $colS2 [expr {$row(yp) + 0.3}] $row(h)
rect metal1 [expr {$colS2 + 0.105}] [expr {$row(a) - 0.1}] [expr {$colS2 + 0.335}] [expr {$row(yp) + 0.2}]
via1 [expr {$colS2 + 0.22}] $row(a)

# series stack, saeb at the bottom
pair $colS $row(yn) $row(yp) 2.5 2 $row(c) 1 0
pair $colK $row(yn) $row(yp) 2.5 2 $row(b) 1 0
pair $colX $row(yn) $row(yp) 2.5 2 $row(c) 1
land $x $row(c)
foreach col [list $colS $colK] {
    rect metal1 [expr {$col + 0.105}] [expr {$row(a) - 0.1}] [expr {$col + 0.335}] [expr {$row(yp) + 0.2}]
    via1 [expr {$col + 0.22}] $row(a)
}
foreach col [list $colS $colK $colX] {
    tie $col [expr {$row(yp) + 0.3}] $row(h)
}
tie $colS 0 [expr {$row(yn) - 1.6}]
bridge $colS $colK [expr {$row(yn) - 1.25}]
bridge $colK $colX [expr {$row(yn) - 1.25}]
via1 [expr {$colX + 0.22}] $row(a)
hwire metal2 [expr {$colS2 + 0.22}] [expr {$colI2 - 0.42}] $row(a) 0.3
hwire metal2 0 [expr {$colS - 0.42}] $row(c) 0.3
hwire metal2 0.3 [expr {$colK - 0.42}] $row(b) 0.3

# output inverter
foreach col [list $colI1 $colI2] {
    pair $col $row(yn) $row(yp) 2 2 $row(a) 1
    tie $col 0 [expr {$row(yn) - 0.3}]
    tie $col [expr {$row(yp) + 0.3}] $row(h)
    via1 [expr {$col + 0.22}] $row(c)
}
hwire metal2 [expr {$colI1 + 0.22}] $width $row(c) 0.3

# SUPPLY STRAPS
frame 0 0 1
foreach {xs rails} [list [expr {$width - 1.3}] [list 0 $yRow3 $yTap] [expr {$width - 0.5}] [list $heightD [expr {$yRow2 + 5.52}] [expr {$yTap + $tapTop}]]] {
    vwire metal3 $xs -0.2 [expr {$yTap + $tapTop + 0.2}] 0.4
    foreach y $rails {
        land $xs $y
    }
}

# PORT LABELS
frame 0 0 1
label_at clk 0.1 [expr {$yTap + $tapG}] metal2
label_at saeb 0.1 $row(c) metal2
label_at vbp 0.1 [expr {$yTap + $tapVbp}] metal2
label_at vbn 0.1 [expr {$yTap + 0.62}] metal2
label_at rclk [expr {$width - 0.1}] $row(c) metal2
label_at vpwr 0.1 [expr {$yTap + $tapTop}] metal1
label_at vgnd 0.1 $yTap metal1

# OUTPUT
writeall force
gds write rf_wl_delay.gds
quit -noprompt
