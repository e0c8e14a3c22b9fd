# DRAWING HELPERS
proc um {value} { return [expr {round($value * 200)}]i }
proc rect {layer x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1]; paint $layer }
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc strip {contact x y0 y1} {
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}
proc row {contact x0 x1 y {metal 1}} {
    rect $contact [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect locali [expr {$x0 - 0.02}] [expr {$y - 0.085}] [expr {$x1 + 0.02}] [expr {$y + 0.085}]
    if {$metal} {
        rect viali [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
        rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    }
}
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}
proc pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

load rf_bias -silent

# SUPPLY RAILS AND TAPS
rect psubdiff -2.4 0.12 1.7 0.42
rect psubdiffcont -2.27 0.185 1.57 0.355
rect locali -2.35 0.185 1.65 0.355
rect viali -2.27 0.185 1.57 0.355
rect metal1 -2.6 0 1.9 0.5

rect nwell -2.6 5.1 1.9 7.45
rect nsubdiff -2.4 6.9 1.7 7.25
rect nsubdiffcont -2.27 6.99 1.57 7.16
rect locali -2.35 6.99 1.65 7.16
rect viali -2.27 6.99 1.57 7.16
rect metal1 -2.6 6.82 1.9 7.32

# DIODE PFET
# Xpd in two mirrored fingers, drains facing the vbp line between them.
foreach {centre side} {-0.9 -1 0.9 1} {
    rect pdiff [expr {$centre - 0.59}] 5.71 [expr {$centre + 0.59}] 6.55
    rect poly [expr {$centre - 0.3}] 5.3 [expr {$centre + 0.3}] 6.68
    strip pdiffc [expr {$centre - 0.445}] 5.71 6.55
    strip pdiffc [expr {$centre + 0.445}] 5.71 6.55
    set source [expr {$centre + $side * 0.445}]
    rect metal1 [expr {$source - 0.115}] 6.55 [expr {$source + 0.115}] 6.82
}
rect poly -1.2 5.3 1.2 5.48
polycontact 0 5.39

# REPLICA STACK
rect ndiff -1.81 0.8 -1.39 4.02
rect ndiff -0.81 0.8 -0.39 4.02
rect poly -2.515 1.09 -0.26 3.73
row ndiffc -1.81 -1.39 0.945
row ndiffc -0.81 -0.39 0.945
row ndiffc -1.81 -1.39 3.875 0
row ndiffc -0.81 -0.39 3.875 0
rect locali -1.83 3.79 -0.37 3.96
rect metal1 -1.715 0.5 -1.485 0.83
polycontact -2.35 2.74
rect metal1 -2.465 2.6 -2.235 6.82

# VBP
rect metal1 -0.81 0.83 0.115 1.06
rect metal1 -0.115 0.83 0.115 6.3
rect metal1 -0.57 6.0 0.57 6.3

# PORTS
pin vbp 1 metal1 -0.115 2.5 0.115 3.5
pin vpwr 2 metal1 -2.6 6.82 1.9 7.32
pin vgnd 3 metal1 -2.6 0 1.9 0.5

# OUTPUT
select top cell
drc catchup
puts "MAGIC DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why [lrange $boxes 0 2]" }
file mkdir build/layout
gds write build/layout/rf_bias.gds
save build/layout/rf_bias.mag
quit -noprompt
