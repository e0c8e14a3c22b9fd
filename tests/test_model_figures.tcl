source [file join [file dirname [info script]] .. model figures.tcl]
source [file join [file dirname [info script]] expect.tcl]

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 1e-9}]
}

# A read path whose reads are right from code 3 and split 80 mV from code 5.
# The delay from sense enable to data falls from 0.50 ns at code 5 to 0.40 ns
# at code 15 (or rises from 0.40 ns, with rising set), and the flag follows
# the sense enable by 0.06 ns at odd codes and 0.04 ns at even ones.
proc read_path_log {rising} {
    set lines {"Circuit: poise_rf read path"}
    for {set code 0} {$code < 16} {incr code} {
        set sense [expr {1.0 + 0.1 * $code}]
        set output [expr {$rising ? 0.40 + 0.01 * ($code - 5) : 0.50 - 0.01 * ($code - 5)}]
        lappend lines "sae_ns_$code = [format %.4f $sense]"
        lappend lines "out_ns_$code = [format %.4f [expr {$code >= 3 ? $sense + $output : -1}]]"
        lappend lines "flag_ns_$code = [format %.4f [expr {$code >= 1 ? $sense + ($code % 2 ? 0.06 : 0.04) : -1}]]"
        lappend lines "split_mv_$code = [expr {40 * $code - 120}]"
    }
    lappend lines "wordline_ns = 1.25" "t80_ns = 0.04" "slew_mv_per_ns = 2000"
    return [join $lines \n]
}

# KNOWN ANSWERS
foreach rising {0 1} {
    set path [read_path_parameters [figures [read_path_log $rising]]]
    set wanted [expr {$rising ? 0.41 : 0.50}]
    expect "sense to output, rising $rising" [near [dict get $path sense_to_output_ns] $wanted] 1
    expect "flag, rising $rising" [near [dict get $path flag_ns] 0.06] 1
    expect "delay at code 0" [near [lindex [dict get $path delay_ns] 0] 1.0] 1
    expect "delay at code 15" [near [lindex [dict get $path delay_ns] 15] 2.5] 1
    expect "wordline" [dict get $path wordline_ns] 1.25
    expect "slew" [dict get $path slew_mv_per_ns] 2000
}
expect "median, odd count, both orders" [list [median {3 1 2}] [median {1 2 3}] [median {2 3 1}]] {2 2 2}
expect "median, even count" [median {4 1 3 2}] 2.5
lassign [mean_sigma {1 2 3 4 5}] mean sigma
expect "mean" [near $mean 3.0] 1
expect "sample sigma" [expr {abs($sigma - 1.5811388) < 1e-6}] 1
lassign [mean_sigma {5 4 3 2 1}] mean sigma
expect "sigma, reversed" [expr {abs($sigma - 1.5811388) < 1e-6}] 1
expect "repeated figure takes the last" [last_figure [figures "a = 1\na = 2\n"] a] 2

# A flag that never rises makes every trial late in the model.
set log [regsub -all {flag_ns_([0-9]+) = [0-9.]+} [read_path_log 0] {flag_ns_\1 = -1}]
expect "flag never rises" [dict get [read_path_parameters [figures $log]] flag_ns] $flag_never_ns

# BAD INPUT
set log [regsub {sae_ns_3 = [0-9.]+} [read_path_log 0] {sae_ns_3 = 1.3.0}]
expect "garbled delay fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {wordline_ns = [0-9.]+\n} [read_path_log 0] {}]
expect "missing wordline fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub -all {split_mv_([0-9]+) = -?[0-9]+} [read_path_log 0] {split_mv_\1 = 10}]
expect "no read with 80 mV fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub -all {split_mv_([0-9]|1[0-4]) = -?[0-9]+} [read_path_log 0] {split_mv_\1 = 10}]
expect "one read with 80 mV fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {sae_ns_0 = [0-9.]+} [read_path_log 0] {sae_ns_0 = -1}]
expect "sense enable that never fires fails" [catch {read_path_parameters [figures $log]}] 1
expect "empty log fails" [catch {read_path_parameters [figures ""]}] 1
expect "one sample has no sigma" [catch {mean_sigma {1.0}}] 1

if {$failures} {
    puts "model figures: $failures failed"
    exit 1
}
puts "model figures: all passed"
