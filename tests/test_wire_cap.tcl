set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wire_cap.tcl]
set failures 0

proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name"
        incr failures
    }
}

# KNOWN ANSWER
set file [open [file join $root tests cases wire_cap_deck.sp]]
set deck [read $file]
close $file
lassign [scale_netlist $deck 1.15] text scaled
check "three capacitors inside subcircuits" {$scaled == 3}
check "suffixed value scaled" {[regexp {c1 a vgnd 8.51e-15} $text]}
check "exponent value scaled" {[regexp {C2 a b 1.725e-15} $text]}
check "plain value scaled" {[regexp {cw_a a vgnd 2.3\M} $text]}
check "bench load untouched" {[regexp {cload out 0 10f} $text]}
lassign [scale_netlist $deck 2] text
check "factor of two doubles" {[regexp {c1 a vgnd 1.48e-14} $text]}

# GARBLED INPUT
check "garbled value fails" {[catch {scale_netlist ".subckt x a\nc1 a 0 lots\n.ends" 1.15}]}
check "missing value fails" {[catch {scale_netlist ".subckt x a\nc1 a 0\n.ends" 1.15}]}

if {$failures} {
    puts "test_wire_cap: $failures failed"
    exit 1
}
puts "test_wire_cap: all passed"
