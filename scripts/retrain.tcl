source [file join [file dirname [file normalize [info script]]] .. model figures.tcl]

set codes 16

# The split at the sense enable and the delay from clk to rdata at each code,
# -1 for a read that was wrong
proc read_path_run {found} {
    global codes
    set splits {}
    set outputs {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend splits [last_figure $found split_mv_$code]
        lappend outputs [last_figure $found out_ns_$code]
    }
    return [dict create splits $splits outputs $outputs]
}

# EARLIEST TRAINED CODE
# Training settles on the least code that reads right, with the codes above
# it right too. A read at a code whose sense enable fires before the wordline
# has risen can come out right by chance, at a split of a millivolt, so a
# right read counts only when every code above it also reads right. The
# guard step is then added, clamped at 15 as the controller does.
proc earliest_code {outputs} {
    global codes
    set code $codes
    while {$code > 0 && [lindex $outputs $code-1] > 0} {
        incr code -1
    }
    if {$code == $codes} {
        error "no code reads: the read at code 15 is wrong"
    }
    return $code
}

proc applied_code {trained} {
    return [expr {min($trained + 1, 15)}]
}

# Training at one temperature and reading at the other, both ways. Each entry
# holds the trained and applied codes, and the split and the delay to rdata
# at the applied code at both temperatures.
proc retrain_cases {cold hot} {
    set cases [dict create]
    foreach {name train read} [list cold_to_hot $cold $hot hot_to_cold $hot $cold] {
        set trained [earliest_code [dict get $train outputs]]
        set applied [applied_code $trained]
        dict set cases $name [dict create trained $trained applied $applied \
            split_trained_mv [lindex [dict get $train splits] $applied] \
            split_read_mv [lindex [dict get $read splits] $applied] \
            output_trained_ns [lindex [dict get $train outputs] $applied] \
            output_read_ns [lindex [dict get $read outputs] $applied]]
    }
    return $cases
}

# The least split at the applied code over the corners and both ways, with
# where it was found
proc least_split {results} {
    set least {}
    dict for {corner cases} $results {
        dict for {name entry} $cases {
            set split [dict get $entry split_read_mv]
            if {$least eq {} || $split < [lindex $least 0]} {
                set least [list $split $corner $name]
            }
        }
    }
    return $least
}

# signoff names a temperature run after the corner and the value it printed
# (tt_temp_-40.0), so the folder is found by its prefix.
proc temperature_run {root corner temperature} {
    set found [glob -nocomplain -type d [file join $root ${corner}_temp_${temperature}*]]
    set found [lsearch -all -inline -regexp $found "_temp_${temperature}(\\.0*)?\$"]
    if {[llength $found] != 1} {
        error "[llength $found] run folders for $corner at $temperature C under $root"
    }
    return [lindex $found 0]
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/retrain.tcl RUN_ROOT CORNER ..."
        exit 1
    }
    set root [lindex $argv 0]
    set results [dict create]
    set lines [list "| Corner | Trained at | T | Applied | Split there (mV) | Split at the other end (mV) | clk to rdata there (ns) | clk to rdata at the other end (ns) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach corner [lrange $argv 1 end] {
        if {[catch {
            set cold [read_path_run [run_figures [temperature_run $root $corner -40]]]
            set hot [read_path_run [run_figures [temperature_run $root $corner 125]]]
            retrain_cases $cold $hot
        } cases]} {
            puts stderr "retrain: $corner: $cases"
            exit 1
        }
        dict set results $corner $cases
        foreach {name label} {cold_to_hot "-40 C" hot_to_cold "125 C"} {
            set entry [dict get $cases $name]
            puts [format "%s %s trained = %d applied = %d split_trained_mv = %.1f split_read_mv = %.1f output_trained_ns = %.3f output_read_ns = %.3f" \
                $corner $name {*}[dict values $entry]]
            lappend lines [format "| %s | %s | %d | %d | %.1f | %.1f | %.3f | %.3f |" $corner $label {*}[dict values $entry]]
        }
    }
    lassign [least_split $results] split corner name
    puts [format "least_split_mv = %.1f (%s, %s)" $split $corner $name]
    puts ""
    puts [join $lines \n]
}
