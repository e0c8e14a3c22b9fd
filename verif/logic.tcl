#!/usr/bin/env tclsh

source [file join [file dirname [info script]] run_folder.tcl]

# CASES
# Each case changes some of the defaults. A port reads right from its T0 up
# and its reads are late from its late code up, 16 meaning never. late_by
# says how the corner makes them late: sense (the port's sense enable comes
# after the falling edge), clock (a shorter high phase, for the straight or
# crossed reads or both) or flag (a longer flag delay). offset_sigma draws
# the amplifier offsets from seed, and T0 then only places the wordline.
# lone_read names the one read that fails at the code below T.
set defaults {
    t0_a 0 t0_b 0 late_a 16 late_b 16 late_by sense late_reads both
    offset_sigma 0 seed 1 lone_read none train_edges 2 restart_after 0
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

# CORNER
# Steps of 0.2 ns from 1.05 ns, with the wordline 0.1 ns before the step at
# T0, so that with zero offsets T0 is exact. Every sense enable and flag then
# lands 50 ps or more away from a clock edge.
set period 10.0
set flag_normal 0.3

proc delay {code} {
    return [expr {1.05 + 0.2 * $code}]
}

proc wordline {t0} {
    if {$t0 == 16} {
        return [expr {[delay 15] + 0.1}]
    }
    return [expr {[delay $t0] - 0.1}]
}

# Writes the corner file and returns the high phases of the training reads.
proc write_corner {path settings} {
    global period flag_normal
    dict with settings {}
    set flag $flag_normal
    set high [expr {$period / 2}]
    set straight_high $high
    set crossed_high $high
    if {$late_by ne "sense" && $late_a != $late_b} {
        error "late_by $late_by makes both ports late from the same code"
    }
    if {$late_by ne "clock" && $late_reads ne "both"} {
        error "only late_by clock can single out the straight or crossed reads"
    }

    # The high phase ends 50 ps before the flag at the late code.
    if {$late_by eq "clock"} {
        set short [expr {[delay $late_a] + $flag - 0.05}]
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
            if {$late_by eq "sense" && $code >= $late} {
                lappend delays 6.000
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
    puts $file "sense_to_output_ns 0.3"
    puts $file "flag_ns [format %.3f $flag]"
    puts $file "setup_ns 0.5"
    puts $file "seed $seed"
    close $file
    return [list $straight_high $crossed_high]
}

# BUILD
set bench [file join $dir logic.vvp]
if {[catch {exec iverilog -g2012 -o $bench [file join $root verif logic_tb.sv] \
        [file join $root model poise_rf.sv] [file join $root rtl rf_cal.sv] 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# RUN
set failures 0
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
    lassign [write_corner $corner $settings] straight_high crossed_high
    set arguments [list +poise_rf_corner=$corner +straight_high_ns=$straight_high \
        +crossed_high_ns=$crossed_high]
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
            || ![regexp -line {^corner t0_a (\d+) t0_b (\d+) late_a (\d+) late_b (\d+)$} $text \
                -> seen(t0_a) seen(t0_b) seen(late_a) seen(late_b)]
            || ![regexp -line {^failing reads below T:(.*)$} $text -> seen(failing)]} {
        puts stderr "logic: no result for case $name, see $log"
        exit 1
    }
    set reasons [lmap line [regexp -all -inline -line {^fail: .*$} $text] {
        string range $line 6 end
    }]

    # The corner must give the case its own codes. A late code is read as
    # right, so it caps the code from which a port reads right.
    foreach port {a b} {
        set late [dict get $settings late_$port]
        set t0 [expr {min([dict get $settings t0_$port], $late)}]
        if {$seen(late_$port) != $late} {
            lappend reasons "the corner makes port $port late from $seen(late_$port), not $late"
        }
        if {[dict get $settings offset_sigma] == 0 && $seen(t0_$port) != $t0} {
            lappend reasons "the corner gives port $port a T0 of $seen(t0_$port), not $t0"
        }
    }
    set lone [dict get $settings lone_read]
    set failing [string trim $seen(failing)]
    if {$lone ne "none" && $failing ne $lone} {
        lappend reasons "the reads failing below T are ($failing), not $lone alone"
    }

    if {$verdict eq "pass" && $reasons eq {}} {
        puts "case $name: pass"
    } else {
        incr failures
        puts "case $name: fail ([join $reasons {; }])"
    }
}

puts "failures = $failures"
