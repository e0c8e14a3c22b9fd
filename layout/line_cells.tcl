# Drawing helpers and the starved tap cell, shared by the delay line
# (rf_delay_line.tcl) and the read clock delay (rf_wl_delay.tcl), which draws
# its stage with the line's own tap so that the wordline keeps tracking D0.
# Lengths are in um. Drawing goes through a row transform: x is kept, y maps to
# oy + fy * y, so a mirrored row is drawn with the same local coordinates.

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

# Kit device, single finger, no gate contacts, centered on (x, y). A script
# that sets fet_prefix names its device cells with it, so that they never
# overwrite another script's cells of the same size.
proc fet {type w x y} {
    set key $type$w
    if {![info exists ::fetcell($key)]} {
        set made [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0]
        if {[info exists ::fet_prefix]} {
            set name $::fet_prefix${type}fet_[string map {. p} $w]
            cellname rename $made $name
            set made $name
        }
        set ::fetcell($key) $made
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
# Local frame: vgnd rail at y 0, vpwr rail at 17.82. Column A holds the
# n-starved inverter, B the p-starved one, C the tap inverter. The n and p
# rows are only 0.68 apart, just enough for the gate contacts, to keep the
# drain strips of the tap nodes short. The tap output drops on m3 from the
# foot of its nfet drain.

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
