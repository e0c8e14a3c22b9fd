# Copies a signoff run folder with every capacitor inside a subcircuit scaled
# by a factor: the extracted wiring of the drawn cells and the estimated wire
# loads of the SPICE levels. Capacitors at the top of the deck are the bench's
# own loads and stay as they are.

proc value_of {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "capacitor value '$text' is not a number"
    }
    if {$suffix eq ""} { return $number }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

proc scale_netlist {text factor} {
    set depth 0
    set scaled 0
    set out {}
    foreach line [split $text \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".subckt"} { incr depth }
        if {$word eq ".ends"} { incr depth -1 }
        if {$depth > 0 && [string match {c*} $word] && ![string match {.*} $word]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 4} { error "capacitor line without a value: $line" }
            set value [value_of [lindex $fields 3]]
            lset fields 3 [format %.6g [expr {$value * $factor}]]
            set line [join $fields " "]
            incr scaled
        }
        lappend out $line
    }
    return [list [join $out \n] $scaled]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/wire_cap.tcl RUN_FOLDER OUT_FOLDER FACTOR"
        exit 1
    }
    lassign $argv from to factor
    file mkdir $to
    set total 0
    foreach name {run.sp cells.spice} {
        set path [file join $from $name]
        if {![file exists $path]} {
            puts stderr "wire_cap: no $path"
            exit 1
        }
        set file [open $path]
        set text [read $file]
        close $file
        if {[catch {scale_netlist $text $factor} result]} {
            puts stderr "wire_cap: $name: $result"
            exit 1
        }
        lassign $result text scaled
        incr total $scaled
        set file [open [file join $to $name] w]
        puts -nonewline $file $text
        close $file
    }
    if {$total == 0} {
        puts stderr "wire_cap: no capacitor found inside a subcircuit"
        exit 1
    }
    puts "wire_cap: $total capacitors scaled by $factor"
}
