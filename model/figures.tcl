# Every "name = number" line of a log, as a dict of name to the list of its values
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc last_figure {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    return [lindex [dict get $found $name] end]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of nothing"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Mean and sample standard deviation
proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# READ PATH
# The sense-to-output delay is taken at the two lowest codes whose split has
# reached the specification's 80 mV, as after training, one with rdata rising
# and one falling, and the slower of the two is kept, because access counts to
# the last bit. A flag that never rises gives a delay longer than any cycle,
# so the model counts every trial as late.
set flag_never_ns 1000.0

proc read_path_parameters {found} {
    global flag_never_ns
    set delays {}
    set outputs {}
    set flags {}
    for {set code 0} {$code < 16} {incr code} {
        set sense [last_figure $found sae_ns_$code]
        set out [last_figure $found out_ns_$code]
        set flag [last_figure $found flag_ns_$code]
        set split [last_figure $found split_mv_$code]
        if {$sense <= 0} {
            error "sense enable at code $code never fired"
        }
        lappend delays $sense
        if {$out > 0 && $split >= 80 && [llength $outputs] < 2} {
            lappend outputs [expr {$out - $sense}]
        }
        if {$flag > 0} {
            lappend flags [expr {$flag - $sense}]
        }
    }
    if {[llength $outputs] < 2} {
        error "fewer than two reads with a split of 80 mV or more"
    }
    set wordline [last_figure $found wordline_ns]
    set slew [last_figure $found slew_mv_per_ns]
    if {$wordline <= 0 || $slew <= 0} {
        error "wordline time $wordline ns or slew $slew mV/ns is not positive"
    }
    set flag_delay [expr {[llength $flags] ? [median $flags] : $flag_never_ns}]
    return [dict create delay_ns $delays wordline_ns $wordline slew_mv_per_ns $slew \
        sense_to_output_ns [tcl::mathfunc::max {*}$outputs] flag_ns $flag_delay]
}
