# DRAWING HELPERS
# The helpers and the tap cell are in line_cells.tcl.

file mkdir build/layout
source layout/line_cells.tcl
cd build/layout
file delete -force rf_delay_line.mag rf_dl_tap.mag rf_dl_tap_gated.mag rf_dl_tap_clk.mag rf_dl_dummy.mag
units internal
snap internal

# The tap cell's enable strap, used by the gated taps (stages 4 and 8).
set tapEn 0.9
set tapEnLow 1.98
set tapEnHigh 8.38

load rf_dl_dummy
cellname delete "(UNNAMED)"
frame 0 0 1
csinv_n

load rf_dl_tap
frame 0 0 1
csinv_n
rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]
csinv_p
rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]
tie $colB 0 [expr {$tapN - 0.32}]
tapdot psub [expr {$colB - 0.22}] 3.52
tapinv

# Tap 0 is clk itself, so its cell holds the tap inverter alone.
load rf_dl_tap_clk
frame 0 0 1
rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]
tapinv

# GATED TAP
# Stages 4 and 8 start with the enabled inverter. The enable nfet sits in
# column A between the switch and the starver stack, which moves down into
# column B, so column B's nfet source reaches vgnd through a bar to column
# C's tie. The keeper sits over column A's pfet, and both en gates land on
# one m3 strap at x tapEn.

load rf_dl_tap_gated
frame 0 0 1
rect nwell 0 $tapWell $pitch [expr {$tapTop + 0.58}]

# Switch, enable and keeper
pair $colA $tapN $tapP 0.84 0.84 $tapG 1
fet n 1.68 $colA 3.22
rect metal1 [expr {$colA - 0.335}] 3.88 [expr {$colA - 0.105}] 4.76
rect poly [expr {$colA - 0.075}] $tapEnLow [expr {$colA + 0.075}] 2.38
rect poly [expr {$colA - 0.075}] [expr {$tapEnLow - 0.165}] $tapEn [expr {$tapEnLow + 0.165}]
pcon $tapEn $tapEnLow 1
via2 $tapEn $tapEnLow
fet p 0.42 $colA 7.64
rect metal1 [expr {$colA + 0.105}] 6.78 [expr {$colA + 0.335}] 7.68
rect poly [expr {$colA - 0.075}] 7.85 [expr {$colA + 0.075}] $tapEnHigh
rect poly [expr {$colA - 0.075}] [expr {$tapEnHigh - 0.165}] $tapEn [expr {$tapEnHigh + 0.165}]
pcon $tapEn $tapEnHigh 1
via2 $tapEn $tapEnHigh
vwire metal3 $tapEn $tapEnLow $tapEnHigh 0.3
tie $colA 6.78 $tapTop
tapdot nsub [expr {$colA - 0.22}] 9.02

# Column B with the starver stack
csinv_p
rect metal1 [expr {$colB + 0.105}] [expr {$tapG - 0.16}] [expr {$colC - 0.42}] [expr {$tapG + 0.16}]
tie $colB 4.53 5.1
rect metal1 [expr {$colB - 0.335}] 4.53 [expr {$colC - 0.105}] 4.83
starver $colB
rect metal1 [expr {$colA + 0.105}] 3.07 [expr {$colB - 0.105}] 3.37

tapinv

# FLOORPLAN
# Rows from the bottom: the code decoders, then the second tree level with
# the SAE NAND and the local inverters, then the first tree level with the
# tree inverters, then the taps. The first and third rows are mirrored about
# the rails they share. Tap 0 and its whole path to sae sit at the left end.

load rf_delay_line
set x0 1.5
set width 55.5
set yRow3 5.86
set yRow2 $yRow3
set yRow1 [expr {$yRow2 + 16.8}]
set yTap $yRow1

proc tapx {k} { expr {$::x0 + $::pitch * $k} }
proc drop {k} { expr {[tapx $k] + $::colC + 0.22} }

# clk comes down the left edge
set xClk 0.3

# TAPS
for {set k 0} {$k < 16} {incr k} {
    box values [um [tapx $k]] [um $yTap] [um [tapx $k]] [um $yTap]
    if {$k == 0} {
        getcell rf_dl_tap_clk child 0 0
    } elseif {$k in {4 8}} {
        getcell rf_dl_tap_gated child 0 0
    } else {
        getcell rf_dl_tap child 0 0
    }
}
box values [um [tapx 16]] [um $yTap] [um [tapx 16]] [um $yTap]
getcell rf_dl_dummy child 0 0

frame 0 $yTap 1
rail psub 0 $width 0
rail nsub 0 $width $tapTop
rect nwell 0 $tapWell $width [expr {$tapTop + 0.58}]
hwire metal2 0 $width $tapVg 0.32
hwire metal2 0 $width $tapVbp 0.32
hwire metal2 $xClk [expr {[tapx 0] + $colC - 0.42}] $tapG 0.3

# Tracks of a row, as name and local height, from x1 to x2.
proc track {name y x1 x2} {
    hwire metal2 $x1 $x2 $y 0.3
}

# LEVEL 1
# One gate under each tap drop, its input landing at the foot of the nfet
# strip. The four gates of a group share an m2 joint at row(j), which the
# tree inverter between the second and third gate takes from its gate
# contact. The inverter's output drops from the top of its pfet drains. The
# last gate of a group is mirrored so that the joint ends on its output, and
# every input strip crosses the gap on li, under the joint.
array set row {yn 3.36 yp 4.04 j 3.70 land 4.20 feet 2.68 h 7.4
    n1 0.62 n2 1.12 n3 1.62 n4 2.12 p1 5.28 p2 5.78 p3 6.28 p4 6.78}
set row1 [array get row]

frame 0 $yRow1 -1
rail nsub 0 $width $row(h)
rect nwell 0 [expr {$row(yp) - 0.32}] $width [expr {$row(h) + 0.6}]

# decoder risers, as x, for s00 to s03 and sb00 to sb03
set riseS {37.3 41.2 45.3 50.4}
set riseSB {39.2 43.4 48.5 52.9}
for {set j 0} {$j < 4} {incr j} {
    set last [expr {[drop [expr {12 + $j}]] + 0.22}]
    track s0$j $row(n[expr {$j + 1}]) [expr {[drop $j] - 0.5}] [expr {max($last, [lindex $riseS $j]) + 0.2}]
    track sb0$j $row(p[expr {$j + 1}]) [expr {[drop $j] - 0.5}] [expr {max($last, [lindex $riseSB $j]) + 0.2}]
}

set vland {}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set k [expr {4 * $i + $j}]
        set d [drop $k]
        set sign [expr {$j == 3 ? -1 : 1}]
        tgate [expr {$d + 0.22 * $sign}] 0.84 0.84 $row(n[expr {$j + 1}]) $row(p[expr {$j + 1}]) \
            [expr {$j == 3 ? "right" : "left"}]
        land $d $row(feet)
        via1 [expr {$d + 0.44 * $sign}] $row(j)
    }
    hwire metal2 [expr {[drop [expr {4 * $i}]] + 0.44}] [expr {[drop [expr {4 * $i + 3}]] - 0.44}] $row(j) 0.3
    set xi [expr {[drop [expr {4 * $i + 1}]] + 1.35}]
    invm $xi
    land [expr {$xi + 0.22}] $row(land)
    lappend vland [expr {$xi + 0.22}]
}

frame 0 0 1
for {set k 0} {$k < 16} {incr k} {
    vwire metal3 [drop $k] [expr {$yRow1 - $row(feet)}] [expr {$yTap + $tapDrop}] 0.3
}

# LEVEL 2, SAE NAND AND LOCAL INVERTERS
# The four second-level gates sit right under tree inverter 0, whose output
# drops straight onto the first one. sel runs on m2 at row(j) into the NAND.
# saeb leaves the NAND over its pfets and runs on at row(j) through the local
# inverters, sae first and then pairs sharing one gate contact. clk comes in
# from the left edge on its own track below the gates.
array set row {yn 3.86 yp 4.54 j 4.2 land 5.22 h 9.4 clk 2.62 nn 2.1 saeb 4.84
    n1 0.62 n2 1.12 n3 1.62 n4 2.12 p1 5.78 p2 6.28 p3 6.78 p4 7.28 p5 7.78 p6 8.28 p7 8.78}
set row2 [array get row]

set xA [expr {[lindex $vland 0] + 0.22}]
set xB [expr {$xA + 1.59}]
set xT [list $xA [expr {$xA + 0.44}] $xB [expr {$xB + 0.44}]]
set xS [expr {$xB + 1.55}]
set xK [expr {$xS + 1.1}]
set xInv [expr {$xK + 1.25}]

# s1i on n4 to n1, sb1i on p1 to p4, v1 to v3 on p5 to p7
set nS1 {n4 n3 n2 n1}
set rise1S {10.0 12.9 16.6 18.8}
set rise1SB {1.2 3.4 5.6 7.8}

frame 0 $yRow2 1
rail psub 0 $width 0
rect nwell 0 [expr {$row(yp) - 0.32}] $width $row(h)

tgtwin $xA $row(n4) $row(p1) $row(n3) $row(p2)
tgtwin $xB $row(n2) $row(p3) $row(n1) $row(p4)
for {set i 0} {$i < 4} {incr i} {
    set x [expr {[lindex $xT $i] + ($i % 2 ? 0.09 : -0.09)}]
    set ny $row([lindex $nS1 $i])
    set py $row(p[expr {$i + 1}])
    set xr [lindex $rise1S $i]
    track s1$i $ny [expr {min($x, $xr) - 0.2}] [expr {max($x, $xr) + 0.2}]
    set xr [lindex $rise1SB $i]
    track sb1$i $py [expr {min($x, $xr) - 0.2}] [expr {max($x, $xr) + 0.2}]
    set xr [lindex $rise1S $i]
    via2 $xr $ny
    via2 [lindex $rise1SB $i] $py
    if {abs($xr - $x) < 0.7} {
        hwire metal2 [expr {min($x, $xr)}] [expr {max($x, $xr)}] $ny 0.37
    }
}

# v0 lands on gate 0's left strip, v1 to v3 come in on their tracks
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
    track v$i $y [expr {$x - 0.2}] [expr {[lindex $vland $i] + 0.2}]
    via2 $x $y
    vwire metal3 $x $row(land) $y 0.3
    via2 [lindex $vland $i] $y
}
hwire metal2 [lindex $selAt 0] [expr {$xS - 0.42}] $row(j) 0.3

# NAND: sel column S, clk column K. nS sits on saeb, nK on vgnd, nn joins
# them on m2. The pfets share their vpwr strips in the middle.
pair $xS $row(yn) $row(yp) 2.0 2.0 $row(j) 1
pair $xK $row(yn) $row(yp) 2.0 2.0 $row(j) 1 0
tie $xS [expr {$row(yp) + 0.3}] $row(h)
tie $xK 0 [expr {$row(yn) - 0.3}]
rect metal1 [expr {$xS + 0.105}] [expr {$row(yp) + 1.2}] [expr {$xK - 0.105}] [expr {$row(yp) + 1.5}]
rect metal1 [expr {$xK + 0.105}] [expr {$row(yp) + 0.3}] [expr {$xK + 0.335}] $row(h)
via1 [expr {$xS - 0.22}] $row(nn)
via1 [expr {$xK + 0.22}] $row(nn)
hwire metal2 [expr {$xS - 0.22}] [expr {$xK + 0.22}] $row(nn) 0.3
via1 [expr {$xK - 0.22}] $row(saeb)
hwire metal2 [expr {$xK - 0.22}] [expr {$xInv - 0.42}] $row(saeb) 0.3
vwire metal2 [expr {$xInv - 0.42}] $row(j) $row(saeb) 0.3

# clk
hwire metal2 [expr {$xClk - 0.15}] [expr {$xK - 0.42}] $row(clk) 0.3
vwire metal2 [expr {$xK - 0.42}] $row(clk) $row(j) 0.3
via2 $xClk $row(clk)

# Two local inverters on one diffusion, the shared source strip in the
# middle and the gate contact over it, in the gap. saeb runs over the gap,
# so the drains on the outer strips cross it on li, and each output is
# labelled on a patch over its nfet drain.
proc outlabel {name x} {
    global row
    rect metal1 [expr {$x - 0.115}] [expr {$row(yn) - 0.5}] [expr {$x + 0.115}] [expr {$row(yn) - 0.15}]
    label_at $name $x [expr {$row(yn) - 0.32}] metal1
}

proc invpair {x} {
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
    pcon [expr {$x + 0.22}] $row(j) 1
    foreach cx [list [expr {$x - 0.22}] [expr {$x + 0.66}]] {
        lijoin $cx $row(yn) $row(yp)
    }
    vwire metal1 [expr {$x + 0.22}] 0 [expr {$row(yn) - 0.3}] 0.23
    vwire metal1 [expr {$x + 0.22}] [expr {$row(yp) + 0.3}] $row(h) 0.23
}

pair $xInv $row(yn) $row(yp) 0.64 1.26 $row(j) 1 0
lijoin [expr {$xInv + 0.22}] $row(yn) $row(yp)
tie $xInv 0 [expr {$row(yn) - 0.3}]
tie $xInv [expr {$row(yp) + 0.3}] $row(h)
outlabel sae [expr {$xInv + 0.22}]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xInv + 1.3 + 1.46 * $i}]
    invpair $x
    outlabel sl[expr {2 * $i}] [expr {$x - 0.22}]
    outlabel sl[expr {2 * $i + 1}] [expr {$x + 0.66}]
}
set xEnd [expr {$xInv + 1.52 + 1.46 * 7}]
hwire metal2 [expr {$xInv - 0.42}] $xEnd $row(j) 0.3
label_at saeb $xEnd $row(j) metal2

frame 0 0 1
vwire metal3 [lindex $vland 0] [expr {$yRow2 + $row(land)}] [expr {$yRow1 - 4.2}] 0.3
for {set i 1} {$i < 4} {incr i} {
    vwire metal3 [lindex $vland $i] [expr {$yRow2 + $row(p[expr {$i + 4}])}] [expr {$yRow1 - 4.2}] 0.3
}
vwire metal3 $xClk [expr {$yRow2 + $row(clk)}] [expr {$yTap + $tapG}] 0.3
via2 $xClk [expr {$yTap + $tapG}]

# DECODERS
# NOR2 and NAND2 gates at a 2.2 pitch, the code tracks in a tall gap between
# the n and p rows. Each gate's output joins on m2, where its m3 riser leaves
# for the track it drives. The second-level gates and the stage 4 enable are
# on the left with c2 and c3, the first-level ones on the right with c0 and c1.
# The sb1i gates come first, so that their tracks reach the second-level
# gates from the left and stay clear of the local inverters.
array set row {yn 1.3 yp 3.48 h 5.86 c1 1.64 c2 2.14 c3 2.64 c4 3.14 nor 1.09 nand 3.69}

# Input a on column A at x, input b on column B at x + 1.1. The pfets are in
# series from A to B, and the nfets of both columns pull the output down.
proc nor2 {x ya yb} {
    global row
    set xb [expr {$x + 1.1}]
    pair $x $row(yn) $row(yp) 0.42 1.68 $ya 1 0
    pair $xb $row(yn) $row(yp) 0.42 1.68 $yb 1 1
    tie $x 0 [expr {$row(yn) - 0.3}]
    tie $xb 0 [expr {$row(yn) - 0.3}]
    tie $x [expr {$row(yp) + 0.3}] $row(h)
    rect metal1 [expr {$x + 0.105}] [expr {$row(yp) + 0.6}] [expr {$xb - 0.105}] [expr {$row(yp) + 0.9}]
    via1 [expr {$x + 0.22}] $row(nor)
    via1 [expr {$xb + 0.22}] $row(nor)
    hwire metal2 [expr {$x + 0.22}] [expr {$xb + 0.22}] $row(nor) 0.32
    return $row(nor)
}

# Input b on column B at x (the nfet on vgnd), input a on column A at
# x + 1.1 (the nfet on the output). The pfets share their vpwr strips.
proc nand2 {x ya yb} {
    global row
    set xa [expr {$x + 1.1}]
    pair $x $row(yn) $row(yp) 0.42 0.42 $yb 1 0
    pair $xa $row(yn) $row(yp) 0.42 0.42 $ya 1 1
    tie $x 0 [expr {$row(yn) - 0.3}]
    rect metal1 [expr {$x + 0.105}] [expr {$row(yn) - 0.32}] [expr {$xa - 0.105}] [expr {$row(yn) - 0.1}]
    rect metal1 [expr {$x + 0.105}] [expr {$row(yp) + 0.1}] [expr {$xa - 0.105}] [expr {$row(yp) + 0.32}]
    tie $xa [expr {$row(yp) + 0.1}] $row(h)
    via1 [expr {$x - 0.22}] $row(nand)
    via1 [expr {$xa + 0.22}] $row(nand)
    hwire metal2 [expr {$x - 0.22}] [expr {$xa + 0.22}] $row(nand) 0.32
    return $row(nand)
}

# Gate, its x, its inputs, its output, its riser and where that lands:
# a row 2 track, a row 1 track or the stage 4 enable strap.
set gates {
    nand2  0.8 c3b c2b sb10 1.2  2 p1
    nand2  3.0 c3b c2  sb11 3.4  2 p2
    nand2  5.2 c3  c2b sb12 5.6  2 p3
    nand2  7.4 c3  c2  sb13 7.8  2 p4
    nor2   9.6 c3  c2  s10  10.0 2 n4
    nor2  11.8 c3  c2b s11  12.9 2 n3
    nand2 14.0 c2b c3b en4  15.2 tap en
    nor2  16.2 c3b c2  s12  16.6 2 n2
    nor2  18.4 c3b c2b s13  18.8 2 n1
    nor2 36.6 c1  c0  s00  37.3 1 n1
    nand2 38.8 c1b c0b sb00 39.2 1 p1
    nor2 41.0 c1  c0b s01  41.2 1 n2
    nand2 43.2 c1b c0  sb01 43.4 1 p2
    nor2 45.4 c1b c0  s02  45.3 1 n3
    nand2 47.6 c1  c0b sb02 48.5 1 p3
    nor2 49.8 c1b c0b s03  50.4 1 n4
    nand2 52.0 c1  c0  sb03 52.9 1 p4
}

frame 0 $yRow3 -1
rail nsub 0 $width $row(h)
rect nwell 0 [expr {$row(yp) - 0.32}] $width [expr {$row(h) + 0.6}]
foreach {code y} {c3 c1 c3b c2 c2 c3 c2b c4} {
    track $code $row($y) 0.2 28.3
    label_at $code 0.3 $row($y) metal2
}
foreach {code y} {c1 c1 c1b c2 c0 c3 c0b c4} {
    track $code $row($y) 35.9 [expr {$width - 0.1}]
    label_at $code [expr {$width - 0.2}] $row($y) metal2
}
array set codeY {c3 c1 c3b c2 c2 c3 c2b c4 c1 c1 c1b c2 c0 c3 c0b c4}

set risers {}
foreach {kind x a b out xr level target} $gates {
    set yo [$kind $x $row($codeY($a)) $row($codeY($b))]
    set x1 [expr {$kind eq "nor2" ? $x + 0.22 : $x - 0.22}]
    set x2 [expr {$x + 1.32}]
    if {$xr - 0.185 < $x1 || $xr + 0.185 > $x2} {
        hwire metal2 [expr {min($x1, $xr - 0.185)}] [expr {max($x2, $xr + 0.185)}] $yo 0.32
    }
    via2 $xr $yo
    lappend risers $xr $yo $level $target
}

# c3 also rises to the stage 8 enable strap
via2 [expr {[tapx 8] + $tapEn}] $row(c1)

frame 0 0 1
array set row1Y $row1
array set row2Y $row2
foreach {xr yo level target} $risers {
    switch $level {
        2 { set top [expr {$yRow2 + $row2Y($target)}] }
        1 { set top [expr {$yRow1 - $row1Y($target)}] }
        tap { set top [expr {$yTap + $tapEnLow}] }
    }
    vwire metal3 $xr [expr {$yRow3 - $yo}] $top 0.3
    if {$level != "tap"} { via2 $xr $top }
}
vwire metal3 [expr {[tapx 8] + $tapEn}] [expr {$yRow3 - $row(c1)}] [expr {$yTap + $tapEnLow}] 0.3

# SUPPLY STRAPS
# vgnd on the left strap, vpwr and the starver gate track on the right one
frame 0 0 1
set yTop [expr {$yTap + $tapTop}]
foreach {x rails} [list [expr {$width - 1.3}] [list $yRow2 $yTap] \
        [expr {$width - 0.5}] [list 0 [expr {$yRow1 - 7.4}] [expr {$yTap + $tapVg}] $yTop]] {
    vwire metal3 $x -0.2 [expr {$yTop + 0.2}] 0.4
    foreach y $rails {
        land $x $y
    }
}

# PORT LABELS
frame 0 0 1
label_at clk $xClk [expr {$yTap + $tapG}] metal2
label_at vbp 0.1 [expr {$yTap + $tapVbp}] metal2
label_at vpwr 0.1 $yTop metal1
label_at vgnd 0.1 $yTap metal1

# OUTPUT
writeall force
gds write rf_delay_line.gds
quit -noprompt
