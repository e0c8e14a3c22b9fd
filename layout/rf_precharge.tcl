# DRAWING HELPERS
proc um {value} { return [expr {round($value * 200)}]i }
proc rect {layer x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1]; paint $layer }
proc strip {contact x y0 y1} {
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

load rf_precharge -silent


# WELL AND TAP
rect nwell -3.8 0.3 3.8 3.35
rect nsubdiff -3.55 2.75 3.55 3.1
rect nsubdiffcont -3.4 2.84 3.4 3.01
rect locali -3.48 2.84 3.48 3.01
rect viali -3.4 2.84 3.4 3.01
rect metal1 -3.8 2.68 3.8 3.18

# PULL-UP PAIR
rect pdiff -0.585 1.56 0.585 2.4
foreach x {-0.22 0.22} {
    rect poly [expr {$x - 0.075}] 1.25 [expr {$x + 0.075}] 2.53
}
strip pdiffc -0.44 1.56 2.4
strip pdiffc 0 1.56 2.4
strip pdiffc 0.44 1.56 2.4
rect metal1 -0.115 2.4 0.115 2.68

# EQUALISER
rect pdiff -0.365 0.7 0.365 1.12
rect poly -0.075 0.3 0.075 1.25
strip pdiffc -0.22 0.7 1.12
strip pdiffc 0.22 0.7 1.12

# GATE
rect poly -0.295 1.25 0.295 1.43
polycontact 0 0.3

# BITLINE JOGS
foreach sign {-1 1} {
    set inner [expr {$sign * 0.105}]
    set outer [expr {$sign * 0.555}]
    rect metal1 [expr {min($inner, $outer)}] 0.95 [expr {max($inner, $outer)}] 1.4
    rect metal1 [expr {min($outer, $sign * 0.325)}] 1.4 [expr {max($outer, $sign * 0.325)}] 1.56
    via1 [expr {$sign * 0.33}] 1.175
    rect metal2 [expr {min($sign * 0.33, $sign * 2.7)}] 1.045 [expr {max($sign * 0.33, $sign * 2.7)}] 1.305
    rect metal2 [expr {$sign * 2.7 - 0.15}] 0 [expr {$sign * 2.7 + 0.15}] 3.4
}

# PORTS
pin pcb 1 metal1 -0.145 0.155 0.145 0.445
pin bl 2 metal2 -2.85 0 -2.55 3.4
pin blb 3 metal2 2.55 0 2.85 3.4
pin vpwr 4 metal1 -3.8 2.68 3.8 3.18

# OUTPUT
select top cell
drc catchup
puts "BBOX [box values] [box size]"
puts "MAGIC DRC [drc list count total]"; foreach {why boxes} [drc listall why] { puts "$why [lrange $boxes 0 2]" }
file mkdir build/layout
gds write build/layout/rf_precharge.gds
save build/layout/rf_precharge.mag
quit -noprompt
