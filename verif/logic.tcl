#!/usr/bin/env tclsh

source [file join [file dirname [info script]] run_folder.tcl]
source [file join [file dirname [info script]] corner_keys.tcl]

# CASES
# Each case changes some of the defaults. A port reads right from its T0 up
# and its reads are late from its late code up, 16 meaning never. late_by
# says how the corner makes them late: sense (the port's sense enable comes
# after the falling edge), clock (a shorter high phase, for the straight or
# crossed reads or both), flag (a longer flag delay) or stale (at the late
# code the flag comes in time and the data after the edge, above it the
# sense enable never fires). output and flag are the delays of the data and
# the flag after the sense enable, and high is the high phase of every
# cycle. offset_sigma draws the amplifier offsets from seed, and T0 then only
# places the wordline. lone_read names the one read that fails at the code
# below T. corner takes one of the model's corner files as it is. A case
# with known_miss 1 is a listed miss: it is run and printed, and its failure
# is counted apart from the bench's failures.
set defaults {
    t0_a 0 t0_b 0 late_a 16 late_b 16 late_by sense late_reads both
    output 0.3 flag 0.3 high 5.0 offset_sigma 0 seed 1 lone_read none
    train_edges 2 restart_after 0 corner none known_miss 0
}

set cases {}
for {set t0 0} {$t0 <= 16} {incr t0} {
    lappend cases [list t0_a $t0 t0_b 0]
}
for {set t0 1} {$t0 <= 16} {incr t0} {
    lappend cases [list t0_a 0 t0_b $t0]
}
lappend cases \
    {t0_a 3 t0_b 11} \
    {t0_a 11 t0_b 3} \
    {t0_a 7 t0_b 8} \
    {t0_a 8 t0_b 7} \
    {t0_a 16 t0_b 16} \
    {t0_a 12 t0_b 12 late_a 10} \
    {t0_a 12 t0_b 12 late_b 10} \
    {t0_a 6 t0_b 6 late_a 4} \
    {t0_a 6 t0_b 6 late_b 4} \
    {t0_a 12 t0_b 12 late_a 10 late_b 11} \
    {t0_a 12 t0_b 12 late_a 10 late_b 10 late_by clock} \
    {t0_a 12 t0_b 12 late_a 10 late_b 10 late_by clock late_reads straight} \
    {t0_a 12 t0_b 12 late_a 10 late_b 10 late_by clock late_reads crossed} \
    {t0_a 14 t0_b 14 late_a 13 late_b 13 late_by flag} \
    {t0_a 6 t0_b 6 late_a 0 late_b 0 late_by flag} \
    {t0_a 5 t0_b 5 train_edges 1} \
    {t0_a 5 t0_b 5 restart_after 2} \
    {t0_a 5 t0_b 5 restart_after 9}

# With wide offsets the code below T often fails through one amplifier, so
# in one of the four reads of a trial alone. These seeds give each read.
lappend cases \
    {t0_a 6 t0_b 6 offset_sigma 25 seed 8 lone_read a_straight} \
    {t0_a 6 t0_b 6 offset_sigma 25 seed 22 lone_read a_crossed} \
    {t0_a 6 t0_b 6 offset_sigma 25 seed 3 lone_read b_straight} \
    {t0_a 6 t0_b 6 offset_sigma 25 seed 13 lone_read b_crossed}

# RESULT CASES
# A one-code window leaves the applied code late, in every way the corner
# can make it late, so failed must rise. With an output of 0.2 ns the late
# crossed reads have their data in time and only the flag late. One port
# late from the first trial code with a wide window below must still end
# ready. A restart after the gated clock has stopped must train again.
lappend cases \
    {t0_a 12 t0_b 12 late_a 13 late_b 13} \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by clock} \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by clock late_reads straight} \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by clock late_reads crossed} \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by clock late_reads crossed output 0.2} \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by flag} \
    {t0_a 9 t0_b 9 late_a 9 late_b 9} \
    {t0_a 9 t0_b 9 late_a 9 late_b 9 late_by clock} \
    {t0_a 2 t0_b 2 late_a 8} \
    {t0_a 2 t0_b 2 late_b 8} \
    {t0_a 5 t0_b 5 restart_after 20}

# Flag before data, as the first SAE flag cell had it: the flag 0.12 ns and
# the data 0.38 ns after the sense enable. At the late code the flag is in
# time and the data is not.
lappend cases \
    {t0_a 12 t0_b 12 late_a 13 late_b 13 late_by stale output 0.38 flag 0.12} \
    {t0_a 12 t0_b 12 late_a 13 late_b 16 late_by stale output 0.38 flag 0.12} \
    {t0_a 4 t0_b 4 late_a 9 late_b 9 late_by stale output 0.38 flag 0.12}

# A stale first trial code sends the search up into the late codes, so
# training ends failed although codes 2 to 7 work. No controller that
# trusts a flag which comes before the data can tell it from a wrong read
# (doc/notes/late_trials.md), so it stays as a listed miss.
lappend cases \
    {t0_a 2 t0_b 2 late_a 8 late_b 8 late_by stale output 0.38 flag 0.12 known_miss 1}

# The model's corner files, with the 5 ns high phase and with the least high
# phase that training allows, the access at code 15 and 0.1 ns.
foreach name {tt fs_cold ss_cold ff_cold sf_hot} {
    lappend cases [list corner $name] [list corner $name high least]
}

# CORNER
# Steps of 0.2 ns from 1.05 ns, with the wordline 0.1 ns before the step at
# T0, so that with zero offsets T0 is exact. Every sense enable and flag then
# lands 50 ps or more away from a clock edge.
proc delay {code} {
    return [expr {1.05 + 0.2 * $code}]
}

proc wordline {t0} {
    if {$t0 == 16} {
        return [expr {[delay 15] + 0.1}]
    }
    return [expr {[delay $t0] - 0.1}]
}

# Writes the corner file and returns the high phases of the straight and
# crossed training reads and of every other cycle.
proc write_corner {path settings} {
    dict with settings {}
    set straight_high $high
    set crossed_high $high
    if {$late_by ni {sense stale} && $late_a != $late_b} {
        error "late_by $late_by makes both ports late from the same code"
    }
    if {$late_by ne "clock" && $late_reads ne "both"} {
        error "only late_by clock can single out the straight or crossed reads"
    }

    # The high phase ends 50 ps before the flag at the late code.
    if {$late_by eq "clock"} {
        set short [expr {[delay $late_a] + max($flag, $output) - 0.05}]
        if {$late_reads ne "crossed"} {
            set straight_high $short
        }
        if {$late_reads ne "straight"} {
            set crossed_high $short
        }
    }

    # The flag comes 0.1 ns after the falling edge at the late code.
    if {$late_by eq "flag"} {
        set flag [expr {$high - [delay $late_a] + 0.1}]
    }

    set file [open $path w]
    puts $file "# poise_rf logic bench corner: $settings"
    foreach port {a b} {
        set late [set late_$port]
        set delays {}
        for {set code 0} {$code < 16} {incr code} {
            if {$late_by in {sense stale} && $code > $late
                    || $late_by eq "sense" && $code == $late} {
                lappend delays [format %.3f [expr {$high + 1.0}]]
            } elseif {$late_by eq "stale" && $code == $late} {
                lappend delays [format %.3f [expr {$high - ($output + $flag) / 2}]]
            } else {
                lappend delays [format %.3f [delay $code]]
            }
        }
        puts $file "delay_${port}_ns $delays"
        puts $file "wordline_${port}_ns [format %.3f [wordline [set t0_$port]]]"
    }
    puts $file "slew_mv_per_ns 100"
    puts $file "offset_mean_mv 0"
    puts $file "offset_sigma_mv $offset_sigma"
    puts $file "sense_to_output_ns [format %.3f $output]"
    puts $file "flag_ns [format %.3f $flag]"
    puts $file "setup_ns 0.5"
    puts $file "seed $seed"
    close $file
    return [list $straight_high $crossed_high $high]
}

# BUILD
set bench [file join $dir logic.vvp]
set sources [list [file join $root verif logic_tb.sv] [file join $root model poise_rf.sv]]
foreach name {rf_cal rf_cal_core rf_cal_gate} {
    lappend sources [file join $root rtl $name.sv]
}
if {[catch {exec iverilog -g2012 -o $bench {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# RUN
set failures 0
set misses 0
set number 0
foreach overrides $cases {
    incr number
    set settings [dict merge $defaults $overrides]
    set name {}
    foreach {key value} $overrides {
        lappend name $key=$value
    }
    set name [join $name " "]

    set corner [file join $dir [format case_%02d.txt $number]]
    set model_corner [dict get $settings corner]
    if {$model_corner eq "none"} {
        lassign [write_corner $corner $settings] straight_high crossed_high user_high
    } else {
        set source [file join $root model corners $model_corner.txt]
        if {[catch {corner_keys $source} keys]} {
            puts stderr "logic: case $name: $keys"
            exit 1
        }
        file copy -force $source $corner
        set user_high [dict get $settings high]
        if {$user_high eq "least"} {
            set user_high [format %.3f [expr {[latest_access $keys] + 0.1}]]
        }
        set straight_high $user_high
        set crossed_high $user_high
        append name [format " (high %.3f ns, flag %.3f ns and data %.3f ns after the sense enable)" \
            $user_high [dict get $keys flag_ns] [dict get $keys sense_to_output_ns]]
    }
    set arguments [list +poise_rf_corner=$corner +straight_high_ns=$straight_high \
        +crossed_high_ns=$crossed_high +user_high_ns=$user_high]
    foreach key {train_edges restart_after} {
        lappend arguments +$key=[dict get $settings $key]
    }

    set log [file join $dir [format case_%02d.log $number]]
    if {[catch {exec vvp -n $bench {*}$arguments > $log 2>@1} message]} {
        puts stderr "logic: vvp failed on case $name ($message), see $log"
        exit 1
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {![regexp -line {^result: (pass|fail)$} $text -> verdict]
            || ![regexp -line {^status (ready|failed), T (\d+), code (\d+)} $text -> status]
            || ![regexp -line {^corner t0_a (\d+) t0_b (\d+) late_a (\d+) late_b (\d+)$} $text \
                -> seen(t0_a) seen(t0_b) seen(late_a) seen(late_b)]
            || ![regexp -line {^stale_a (\d+) stale_b (\d+)$} $text -> seen(stale_a) seen(stale_b)]
            || ![regexp -line {^failing reads below T:(.*)$} $text -> seen(failing)]} {
        puts stderr "logic: no result for case $name, see $log"
        exit 1
    }
    set reasons [lmap line [regexp -all -inline -line {^fail: .*$} $text] {
        string range $line 6 end
    }]

    # The corner must give the case its own codes. A late code is read as
    # right, so it caps the code from which a port reads right.
    if {$model_corner eq "none"} {
        foreach port {a b} {
            set late [dict get $settings late_$port]
            set t0 [expr {min([dict get $settings t0_$port], $late)}]
            if {$seen(late_$port) != $late} {
                lappend reasons "the corner makes port $port late from $seen(late_$port), not $late"
            }
            if {[dict get $settings offset_sigma] == 0 && $seen(t0_$port) != $t0} {
                lappend reasons "the corner gives port $port a T0 of $seen(t0_$port), not $t0"
            }
            set stale [expr {[dict get $settings late_by] eq "stale" ? $late : 16}]
            if {$seen(stale_$port) != $stale} {
                lappend reasons "the corner gives port $port its first stale read at $seen(stale_$port), not $stale"
            }
        }
    }
    set lone [dict get $settings lone_read]
    set failing [string trim $seen(failing)]
    if {$lone ne "none" && $failing ne $lone} {
        lappend reasons "the reads failing below T are ($failing), not $lone alone"
    }

    if {$verdict eq "pass" && $reasons eq {}} {
        if {[dict get $settings known_miss]} {
            puts "case $name: pass, $status (listed as a miss)"
        } else {
            puts "case $name: pass, $status"
        }
    } elseif {[dict get $settings known_miss]} {
        incr misses
        puts "case $name: listed miss, $status ([join $reasons {; }])"
    } else {
        incr failures
        puts "case $name: fail, $status ([join $reasons {; }])"
    }
}

puts "listed_misses = $misses"
puts "failures = $failures"
