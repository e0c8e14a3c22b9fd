# DRAWING HELPERS
proc um {value} { return [expr {round($value * 200)}]i }
proc rect {layer x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1]; paint $layer }
proc mirror {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc strip {contact x y0 y1 {metal 1}} {
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    if {$metal} {
        rect viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    }
}
proc polycontact {x y {metal 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$metal} { mcon $x $y }
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

load rf_sense_amp -silent

# SUPPLY RAILS AND TAPS
rect nwell -3.8 0 3.8 3.3
rect nsubdiff -3.6 0.2 3.6 0.55
rect nsubdiffcont -3.47 0.29 3.47 0.46
rect locali -3.55 0.29 3.55 0.46
rect viali -3.47 0.29 3.47 0.46
rect metal1 -3.8 0.12 3.8 0.62

rect psubdiff -3.6 7.2 3.6 7.47
rect psubdiffcont -3.47 7.25 3.47 7.42
rect locali -3.55 7.25 3.55 7.42

rect psubdiff -3.6 14.0 3.6 14.4
rect psubdiffcont -3.47 14.115 3.47 14.285
rect locali -3.55 14.115 3.55 14.285
rect viali -3.47 14.115 3.47 14.285
rect metal1 -3.8 13.95 3.8 14.45

# RESET AND LATCH PFETS
mirror pdiff -1.9 1.45 -1.385 1.87
mirror pdiff -1.385 1.45 -0.52 2.95
rect pdiff -0.52 1.45 0.52 2.45
foreach sign {-1 1} {
    strip pdiffc [expr {$sign * 1.755}] 1.45 1.87
    strip pdiffc [expr {$sign * 1.24}] 1.45 2.95
    strip pdiffc [expr {$sign * 0.59}] 1.45 2.45
}
strip pdiffc 0 1.45 2.45
mirror poly -1.61 0.9 -1.46 2.0
mirror poly -0.445 0.9 -0.145 2.58
rect poly -1.61 0.9 1.61 1.08
polycontact 0 1.0

# PFET SOURCES
mirror metal1 -1.355 0.62 -1.125 1.45
foreach x {-1.24 0 1.24} { via1 $x 2.2 }
rect metal2 -1.4 2.04 1.4 2.36

# LATCH NFETS
mirror ndiff -1.36 3.93 -0.445 6.93
mirror poly -1.07 1.32 -0.77 7.06
foreach sign {-1 1} {
    strip ndiffc [expr {$sign * 1.215}] 3.93 6.93
    strip ndiffc [expr {$sign * 0.59}] 3.93 6.93
}
mirror metal1 -0.705 2.45 -0.475 3.93

# CROSS COUPLING
# The two gate straps sit at different heights, so outp runs nearer the pfets than outn.
polycontact -0.92 3.27 0
rect locali -1.085 3.185 0.675 3.355
rect viali 0.505 3.185 0.675 3.355
polycontact 0.92 3.61 0
rect locali -0.675 3.525 1.085 3.695
rect viali -0.675 3.525 -0.505 3.695

# INTERNAL NODES
mirror metal1 -1.87 1.87 -1.64 3.33
mirror metal1 -1.87 3.1 -1.1 3.33
mirror metal1 -1.33 3.1 -1.1 3.93
mirror metal1 -1.33 6.93 -1.1 7.78
rect metal1 -1.465 7.55 -1.1 7.78
rect metal1 -1.465 7.55 -1.235 8.27
rect metal1 0.675 7.55 1.1 7.78
rect metal1 0.675 7.55 0.905 8.27

# The x2 drop runs beside the inb poly down to its strap, so x1 gets a matching
# stub across the in strap. Without it the extracted offset moves by about 2.5 mV.
rect metal1 -1.465 10.27 -1.235 10.99

# INPUT PAIR
# Cross-coupled ABBA row: x1 and x2 each see two end strips, and dummies close both ends.
mirror ndiff -3.635 8.27 -2.555 10.27
mirror ndiff -2.285 8.27 -1.205 10.27
rect ndiff -0.935 8.27 0.935 10.27
foreach sign {-1 1} {
    strip ndiffc [expr {$sign * 3.49}] 8.27 10.27
    strip ndiffc [expr {$sign * 2.70}] 8.27 10.27 0
    strip ndiffc [expr {$sign * 2.14}] 8.27 10.27
    strip ndiffc [expr {$sign * 1.35}] 8.27 10.27
    strip ndiffc [expr {$sign * 0.79}] 8.27 10.27
}
strip ndiffc 0 8.27 10.27
mirror poly -3.345 8.14 -2.845 10.835
mirror poly -1.995 8.14 -1.495 10.79
mirror poly -0.645 7.7 -0.145 10.4
rect poly -2.365 10.61 1.995 10.79
rect poly -2.365 10.565 -1.995 10.79
rect poly -1.995 7.7 2.365 7.88

# INPUT PAIR WIRING
foreach x {-1.35 1.35} { via1 $x 8.57 }
rect metal2 -1.35 8.41 1.35 8.73
foreach x {-2.14 0 2.14} { via1 $x 9.27 }
rect metal2 -2.14 9.11 2.14 9.43
foreach x {-0.79 0.79} { via1 $x 9.97 }
rect metal2 -1.35 9.81 1.35 10.13

# DUMMY TIES
foreach sign {-1 1} {
    polycontact [expr {$sign * 3.095}] 10.7 0
    mcon [expr {$sign * 3.49}] 7.335
}
mirror locali -3.575 10.615 -3.095 10.785
mirror locali -3.575 10.29 -3.405 10.785
mirror locali -3.575 7.42 -3.405 8.25
mirror locali -2.785 7.42 -2.615 8.25
mirror metal1 -3.605 7.19 -3.375 13.95

# BITLINES
polycontact -2.2 10.7
rect metal1 -2.86 10.54 -2.055 10.86
via1 -2.7 10.7
polycontact 2.2 7.79
rect metal1 2.055 7.63 2.86 7.95
via1 2.7 7.79
mirror metal2 -2.85 7.5 -2.55 14.45

# TAIL
rect ndiff -0.585 11.17 0.585 13.17
foreach x {-0.44 0 0.44} { strip ndiffc $x 11.17 13.17 }
mirror poly -0.295 11.04 -0.145 13.52
rect poly -0.295 13.3 0.295 13.52
polycontact 0 13.62
mirror metal1 -0.555 13.17 -0.325 13.95
rect metal1 -0.115 10.27 0.115 11.17

# SENSE ENABLE
foreach y {1.0 13.62} {
    via1 0 $y
    via2 0 $y
}
rect metal3 -0.17 0.83 0.17 13.79

# PORTS
pin in 1 metal2 -2.85 11.0 -2.55 14.45
pin inb 2 metal2 2.55 11.0 2.85 14.45
pin sae 3 metal3 -0.17 4.0 0.17 6.0
pin outp 4 metal1 0.475 4.0 0.705 6.0
pin outn 5 metal1 -0.705 4.0 -0.475 6.0
pin vpwr 6 metal1 -3.8 0.12 3.8 0.62
pin vgnd 7 metal1 -3.8 13.95 3.8 14.45

# OUTPUT
select top cell
drc catchup
puts "MAGIC DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why [lrange $boxes 0 2]" }
file mkdir build/layout
gds write build/layout/rf_sense_amp.gds
save build/layout/rf_sense_amp.mag
quit -noprompt
