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
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

load rf_sense_amp -silent

# SUPPLY RAILS AND TAPS
rect nwell -4.1 0 4.1 3.3
rect nsubdiff -3.9 0.2 3.9 0.55
rect nsubdiffcont -3.77 0.29 3.77 0.46
rect locali -3.85 0.29 3.85 0.46
rect viali -3.77 0.29 3.77 0.46
rect metal1 -4.1 0.12 4.1 0.62

rect psubdiff -3.9 7.2 3.9 7.47
rect psubdiffcont -3.77 7.25 3.77 7.42
rect locali -3.85 7.25 3.85 7.42

rect psubdiff -3.9 14.0 3.9 14.4
rect psubdiffcont -3.77 14.115 3.77 14.285
rect locali -3.85 14.115 3.85 14.285
rect viali -3.77 14.115 3.77 14.285
rect metal1 -4.1 13.95 4.1 14.45

# RESET AND LATCH PFETS
# One diffusion, from the outside in: x reset, vpwr, low-Vt latch pfet, output,
# output reset, and vpwr in the middle. The low-Vt gates keep 0.42 um to the
# standard gates on either side, which the implant's edge needs.
mirror pdiff -2.07 1.45 -1.56 1.87
mirror pdiff -1.56 1.45 -0.56 2.95
rect pdiff -0.56 1.45 0.56 2.05
foreach sign {-1 1} {
    strip pdiffc [expr {$sign * 1.925}] 1.45 1.87
    strip pdiffc [expr {$sign * 1.415}] 1.45 2.95
    strip pdiffc [expr {$sign * 0.725}] 1.45 2.05
}
strip pdiffc 0 1.45 2.05
mirror poly -1.785 0.9 -1.635 2.0
mirror poly -0.445 0.9 -0.145 2.18
rect poly -1.785 0.9 1.785 1.08
polycontact 0 1.0
mirror poly -1.215 1.32 -0.865 3.2
mirror pfetlvt -1.215 1.45 -0.865 2.95

# PFET SOURCES
mirror metal1 -1.53 0.62 -1.3 1.45
foreach x {-1.415 0 1.415} { via1 $x 2.2 }
rect metal2 -1.575 2.04 1.575 2.36

# LATCH NFETS
mirror ndiff -1.475 3.93 -0.58 6.43
mirror poly -1.19 3.08 -0.89 6.56
foreach sign {-1 1} {
    strip ndiffc [expr {$sign * 1.33}] 3.93 6.43
    strip ndiffc [expr {$sign * 0.725}] 3.93 6.43
}
mirror metal1 -0.84 2.05 -0.61 3.93

# CROSS COUPLING
# The two gate straps sit at different heights, so outp runs nearer the pfets than outn.
polycontact -1.04 3.27 0
rect locali -1.205 3.185 0.81 3.355
rect viali 0.64 3.185 0.81 3.355
polycontact 1.04 3.61 0
rect locali -0.81 3.525 1.205 3.695
rect viali -0.81 3.525 -0.64 3.695

# X RESET TO LATCH NFET
mirror metal1 -2.04 1.87 -1.81 3.33
mirror metal1 -2.04 3.1 -1.215 3.33
mirror metal1 -1.445 3.1 -1.215 3.93

# INPUT PAIR
# One diffusion of eight gates: dummy, in, inb, dummy, dummy, inb, in, dummy.
# x1 and x2 each get two strips, face two dummy gate edges and have a tail and
# a vgnd strip beside them. The diffusion runs on past the outer strips to bring
# the stress of its ends on the in and inb fingers nearer alike.
set pitch 0.79
set edge 3.95
rect ndiff -$edge 8.27 $edge 10.27
foreach k {-4 -3 -2 -1 0 1 2 3 4} { strip ndiffc [expr {$k * $pitch}] 8.27 10.27 }
foreach {role k top} {middle 0 10.4 inb 1 10.4 in 2 10.735 end 3 10.4} {
    set centre [expr {($k + 0.5) * $pitch}]
    set bottom [expr {$role eq "in" ? 8.14 : 7.765}]
    mirror poly [expr {-$centre - 0.25}] $bottom [expr {0.25 - $centre}] $top
    set stress($role) [list [expr {$edge - $centre - 0.25}] [expr {$edge + $centre - 0.25}]]
}

# GATE CONTACTS
foreach sign {-1 1} {
    polycontact [expr {$sign * 1.975}] 10.6
    via1 [expr {$sign * 1.975}] 10.6
    polycontact [expr {$sign * 1.185}] 7.9
    via1 [expr {$sign * 1.185}] 7.9
    polycontact [expr {$sign * 2.765}] 7.9 0
    polycontact [expr {$sign * 0.395}] 7.9 0
}

# DUMMY TIES
mirror locali -3.245 7.42 -2.6 7.985
mirror locali -3.245 7.985 -3.075 8.25
mirror locali -0.48 7.42 -0.31 7.9
rect metal1 -0.115 7.19 0.115 8.27
mcon 0 7.335
mirror metal1 -3.865 7.19 -3.635 13.95
foreach sign {-1 1} { mcon [expr {$sign * 3.75}] 7.335 }

# BITLINES
rect metal2 -3.2 10.44 2.135 10.76
rect metal2 -2.6 7.74 3.2 8.06
mirror metal2 -3.2 7.5 -2.9 11.3
mirror metal2 -3.2 11.0 -2.55 11.3
mirror metal2 -2.85 11.0 -2.55 14.45

# X1, X2 AND TAIL LINES
# The tail line runs between x1 and x2, x1 as far above it as x2 below it, and
# all three span the same length.
rect metal2 -2.53 9.56 2.53 9.88
foreach x {-2.37 2.37} { via1 $x 9.72 }
rect metal2 -2.53 9.09 2.53 9.41
foreach x {-1.58 1.58} { via1 $x 9.25 }
rect metal2 -2.53 8.62 2.53 8.94
foreach x {-0.79 0.79} { via1 $x 8.78 }

# X1 AND X2 TO THE LATCH NFETS
# x1 drops from the left x1 strip and x2 from the right x2 strip.
rect metal1 -2.45 7.25 -2.29 8.27
rect metal1 -2.45 7.25 -1.215 7.48
rect metal1 0.71 7.25 0.87 8.27
rect metal1 0.3 7.25 1.445 7.48
mirror metal1 -1.445 6.43 -1.215 7.48

# The same two strips also rise past the in line, so that x1 and x2 each cross
# both bitline lines.
rect metal1 -2.45 10.27 -2.29 11.1
rect metal1 0.71 10.27 0.87 11.1

# TAIL
# The tail rises on metal3 from the tail line to the tail device, and runs on
# down past the inb line, so that in and inb each cross it once.
via2 0 9.25
via1 0 11.1
via2 0 11.1
via2 0 7.42
rect metal3 -0.17 7.25 0.17 11.27
rect ndiff -0.585 11.17 0.585 12.92
foreach x {-0.44 0 0.44} { strip ndiffc $x 11.17 12.92 }
mirror poly -0.295 11.04 -0.145 13.52
rect poly -0.295 13.3 0.295 13.52
polycontact 0 13.62
mirror metal1 -0.555 12.92 -0.325 13.95

# SENSE ENABLE
# Sense enable runs up the middle on metal3, and on metal4 over the tail riser.
foreach y {1.0 13.62} {
    via1 0 $y
    via2 0 $y
}
rect metal3 -0.17 0.83 0.17 6.89
via3 0 6.7
via3 0 13.62
rect metal4 -0.165 6.535 0.165 13.785
rect metal3 -0.19 13.1 0.19 13.81

# PORTS
pin in 1 metal2 -2.85 11.3 -2.55 14.45
pin inb 2 metal2 2.55 11.3 2.85 14.45
pin sae 3 metal3 -0.17 4.0 0.17 6.0
pin outp 4 metal1 0.61 4.0 0.84 6.0
pin outn 5 metal1 -0.84 4.0 -0.61 6.0
pin vpwr 6 metal1 -4.1 0.12 4.1 0.62
pin vgnd 7 metal1 -4.1 13.95 4.1 14.45

# OUTPUT
select top cell
drc catchup
puts "MAGIC DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why [lrange $boxes 0 2]" }
file mkdir build/layout
gds write build/layout/rf_sense_amp.gds
save build/layout/rf_sense_amp.mag

# DIFFUSION STRESS NETLIST
# Magic writes no sa or sb, so the drawing is extracted once more, as for LVS
# and with its capacitances, and every device gets the distances from its gate
# to the two ends of its diffusion along the channel. The input pair's come from
# the row above. The others are mirror pairs, read off the coordinates at the
# middle of each gate's width. benches/core_sense_stress.sp simulates the result.
set stress(tail) {0.29 0.73}
set stress(latch_n) {0.285 0.31}
set stress(latch_p) {0.345 0.305}
set stress(reset_out) {1.625 2.215}
set stress(reset_x) {0.285 3.705}
proc role {model gate length ends x1} {
    switch -glob -- "$model $gate $length" {
        "*nfet_01v8 in 0.5" { return in }
        "*nfet_01v8 inb 0.5" { return inb }
        "*nfet_01v8 vgnd 0.5" { return [expr {[llength [lsearch -all -inline $ends $x1]] ? "end" : "middle"}] }
        "*nfet_01v8 sae *" { return tail }
        "*nfet_01v8 * 0.3" { return latch_n }
        "*pfet_01v8_lvt *" { return latch_p }
        "*pfet_01v8 sae 0.3" { return reset_out }
        "*pfet_01v8 sae 0.15" { return reset_x }
    }
    error "no diffusion stress for $model $gate $length"
}
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o build/layout/rf_sense_amp_lod.raw
set raw [open build/layout/rf_sense_amp_lod.raw]
set lines [split [string map {"\n+" ""} [read $raw]] "\n"]
close $raw
file delete build/layout/rf_sense_amp_lod.raw

# x1 is the net that the in fingers have and the inb fingers have not
set device {^X\S* (\S+) (\S+) (\S+) \S+ (\S+) .* l=(\S+)}
foreach line $lines {
    if {[regexp $device $line -> drain gate source model length] && $gate in {in inb}} {
        lappend nets($gate) $drain $source
    }
}
set x1 [lindex [lmap net $nets(in) { expr {$net in $nets(inb) ? [continue] : $net} }] 0]

set out [open build/layout/rf_sense_amp_lod.spice w]
foreach line $lines {
    if {[regexp $device $line -> drain gate source model length]} {
        lassign $stress([role $model $gate [expr {$length + 0}] [list $drain $source] $x1]) sa sb
        append line [format " sa=%.3f sb=%.3f" $sa $sb]
    }
    regsub {^\.subckt \S*rf_sense_amp } $line {.subckt rf_sense_amp_lod } line
    puts $out $line
}
close $out
quit -noprompt
