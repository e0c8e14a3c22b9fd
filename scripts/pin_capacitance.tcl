source [file join [file dirname [file normalize [info script]]] .. model figures.tcl]

set pin_groups {
    clk clk
    raddr_a {raddr_a0 raddr_a1 raddr_a2 raddr_a3}
    raddr_b {raddr_b0 raddr_b1 raddr_b2 raddr_b3}
    waddr {waddr0 waddr1 waddr2 waddr3}
    wdata {wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
           wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15}
    wen wen
    train train
}
set reference_ff 10.0
set reference_tolerance 0.03

# STATES
# Data pins are driven with clk low and with clk high. clk itself is driven at
# code 0 and code 15 with the controller's clock running, and gated.
proc pin_states {pin} {
    if {$pin eq "clk"} {
        return {code0 code15 gated}
    }
    return {low high}
}

# A rising edge must draw charge into the pin and a falling one must return
# it, so a charge of the other sign is an error, not a small capacitance.
proc capacitance_ff {found pin state edge swing} {
    set charge [last_figure $found charge_${pin}_${state}_${edge}_fc]
    if {($edge eq "rise" && $charge <= 0) || ($edge eq "fall" && $charge >= 0)} {
        error "charge_${pin}_${state}_${edge}_fc is $charge fC, of the wrong sign"
    }
    return [expr {abs($charge) / $swing}]
}

proc swing_of {found} {
    set swing [last_figure $found swing_v]
    if {$swing <= 0} {
        error "swing_v is $swing"
    }
    return $swing
}

# The largest capacitance of each group over its bits, states and edges,
# with where it was found and the largest in each state
proc pin_capacitance {found} {
    global pin_groups reference_ff reference_tolerance
    set swing [swing_of $found]
    foreach state {low high} {
        foreach edge {rise fall} {
            set value [capacitance_ff $found reference $state $edge $swing]
            if {abs($value / $reference_ff - 1) > $reference_tolerance} {
                error "the $reference_ff fF reference reads [format %.3f $value] fF ($state, $edge)"
            }
        }
    }
    set result [dict create]
    dict for {group pins} $pin_groups {
        set worst -1
        set where {}
        set by_state [dict create]
        foreach pin $pins {
            foreach state [pin_states $pin] {
                foreach edge {rise fall} {
                    set value [capacitance_ff $found $pin $state $edge $swing]
                    if {$value > $worst} {
                        set worst $value
                        set where [list $pin $state $edge]
                    }
                    if {![dict exists $by_state $state] || $value > [dict get $by_state $state]} {
                        dict set by_state $state $value
                    }
                }
            }
        }
        dict set result $group [list $worst $where $by_state]
    }
    return $result
}

# Markdown table of the groups against the corners, in fF
proc pin_table {corners results} {
    global pin_groups
    set lines [list "| Pin | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
    foreach group [dict keys $pin_groups] {
        set row "| $group |"
        foreach corner $corners {
            append row [format " %.1f |" [lindex [dict get $results $corner $group] 0]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/pin_capacitance.tcl RUN_FOLDER ..."
        exit 1
    }
    set corners {}
    set results [dict create]
    foreach folder $argv {
        set corner [file tail [file normalize $folder]]
        if {[catch {pin_capacitance [run_figures $folder]} result]} {
            puts stderr "pin_capacitance: $corner: $result"
            exit 1
        }
        lappend corners $corner
        dict set results $corner $result
        dict for {group entry} $result {
            lassign $entry value where by_state
            puts [format "%s %s_ff = %.2f (%s)" $corner $group $value [join $where " "]]
            dict for {state value} $by_state {
                puts [format "%s %s_%s_ff = %.2f" $corner $group $state $value]
            }
        }
    }
    puts ""
    puts [pin_table $corners $results]
}
