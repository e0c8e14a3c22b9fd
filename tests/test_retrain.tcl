set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts retrain.tcl]
source [file join $root tests expect.tcl]

proc case_log {name} {
    global root
    set file [open [file join $root tests cases read_path_$name.log]]
    set text [read $file]
    close $file
    return $text
}

proc changed {text from to} {
    if {![regsub -line "^$from = \\S+\$" $text "$from = $to" text]} {
        error "no line $from in the case"
    }
    return $text
}

set cold_log [case_log cold]
set hot_log [case_log hot]
set cold [read_path_run [figures $cold_log]]
set hot [read_path_run [figures $hot_log]]

# KNOWN ANSWERS
# Cold, code 0 reads right by chance and code 1 does not, so training
# settles on code 2 and applies 3. Hot, the first right read is at code 3.
expect "earliest code, cold" [earliest_code [dict get $cold outputs]] 2
expect "earliest code, hot" [earliest_code [dict get $hot outputs]] 3
expect "every code right" [earliest_code [lrepeat 16 1.0]] 0
expect "guard step" [applied_code 2] 3
expect "guard clamped" [applied_code 15] 15
set cases [retrain_cases $cold $hot]
expect "trained cold, read hot" [dict get $cases cold_to_hot] \
    {trained 2 applied 3 split_trained_mv 150 split_read_mv 90 output_trained_ns 1.03 output_read_ns 1.21}
expect "trained hot, read cold" [dict get $cases hot_to_cold] \
    {trained 3 applied 4 split_trained_mv 500 split_read_mv 600 output_trained_ns 1.32 output_read_ns 1.2}

# BOTH ORDERS
# The least split read at the other temperature, whichever corner and
# direction holds it
set other [retrain_cases $cold [read_path_run [figures [changed $hot_log split_mv_3 130]]]]
foreach {name results} [list "first corner" [dict create ss_cold $cases ff_cold $other] \
        "last corner" [dict create ff_cold $other ss_cold $cases]] {
    expect "$name: least split" [least_split $results] {90 ss_cold cold_to_hot}
}
set swapped [retrain_cases $hot $cold]
expect "least split trained hot" [least_split [dict create tt $swapped]] {90 tt hot_to_cold}

# BAD INPUT
set variant [regsub -line {^split_mv_7 = .*$} $cold_log {}]
expect "missing code fails" [catch {read_path_run [figures $variant]}] 1
set variant [changed $hot_log split_mv_9 1.55e3x]
expect "garbled split fails" [catch {read_path_run [figures $variant]}] 1
set variant [regsub -line {^out_ns_3 = .*$} $hot_log {}]
expect "missing output delay fails" [catch {read_path_run [figures $variant]}] 1
expect "no code that reads fails" [catch {earliest_code [lrepeat 16 -1]}] 1
expect "wrong at code 15 alone fails" [catch {earliest_code [concat [lrepeat 15 1.0] -1]}] 1
expect "missing run folder fails" [expr {[catch {run_figures [file join $root tests cases no_such_run]} message] == 1 && [string match "no *" $message]}] 1
expect "missing temperature run fails" [catch {temperature_run [file join $root tests cases] tt -40}] 1

if {$failures} {
    puts "test_retrain: $failures failed"
    exit 1
}
puts "test_retrain: all passed"
