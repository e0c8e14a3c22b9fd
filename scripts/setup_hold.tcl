source [file join [file dirname [file normalize [info script]]] .. model figures.tcl]

# PIN TIMING
# The bench drives the control block from the controller's side, through
# one rf_buf more than a pin's path, so its setup figures bound a pin's from
# above. Hold is the delay from clk to ck, which closes the address latches
# and the write flip-flops, and leaves out the data path from the pin, so it
# is an upper bound too.
proc pin_timing {found} {
    set timing [dict create \
        raddr_setup_ns [last_figure $found address_ns] \
        write_setup_ns [last_figure $found write_ns] \
        hold_ns [last_figure $found ck_ns] \
        code_lead_ns [last_figure $found code_setup_ns] \
        select_ns [last_figure $found select_ns]]
    foreach key {raddr_setup_ns hold_ns select_ns} {
        if {[dict get $timing $key] <= 0} {
            error "$key is [dict get $timing $key], not a positive delay"
        }
    }
    return $timing
}

# The largest of each figure over the corners, with its corner
proc worst_timing {corners results} {
    set worst [dict create]
    foreach corner $corners {
        dict for {key value} [dict get $results $corner] {
            if {![dict exists $worst $key] || $value > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $value $corner]
            }
        }
    }
    return $worst
}

proc timing_table {corners results} {
    set rows {
        {setup, raddr_a and raddr_b} raddr_setup_ns
        {setup, waddr, wdata and wen} write_setup_ns
        {hold, every input but train} hold_ns
    }
    set lines [list "| Figure (ns) | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
    foreach {label key} $rows {
        set row "| $label |"
        foreach corner $corners {
            append row [format " %.3f |" [dict get $results $corner $key]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/setup_hold.tcl RUN_FOLDER ..."
        exit 1
    }
    set corners {}
    set results [dict create]
    foreach folder $argv {
        set corner [file tail [file normalize $folder]]
        if {[catch {pin_timing [run_figures $folder]} timing]} {
            puts stderr "setup_hold: $corner: $timing"
            exit 1
        }
        lappend corners $corner
        dict set results $corner $timing
        dict for {key value} $timing {
            puts [format "%s %s = %.3f" $corner $key $value]
        }
    }
    dict for {key entry} [worst_timing $corners $results] {
        puts [format "worst %s = %.3f (%s)" $key {*}$entry]
    }
    puts ""
    puts [timing_table $corners $results]
}
