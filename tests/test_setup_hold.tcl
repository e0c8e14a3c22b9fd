set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts setup_hold.tcl]
source [file join $root tests expect.tcl]

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 1e-6}]
}

set file [open [file join $root tests cases controller_paths_run.log]]
set log [read $file]
close $file

proc run {text} {
    return [pin_timing [figures $text]]
}

proc changed {text from to} {
    if {![regsub -line "^$from = \\S+\$" $text "$from = $to" text]} {
        error "no line $from in the case"
    }
    return $text
}

# KNOWN ANSWERS
# The write figure is negative, so data may change after clk, and it must
# keep its sign.
set timing [run $log]
expect "read address setup" [near [dict get $timing raddr_setup_ns] 1.015] 1
expect "write setup keeps its sign" [near [dict get $timing write_setup_ns] -0.178] 1
expect "hold is clk to ck" [near [dict get $timing hold_ns] 0.635] 1
expect "code lead, the largest step" [near [dict get $timing code_lead_ns] 0.181] 1

# BOTH ORDERS
set slow $timing
set fast [run [changed [changed [changed $log address_ns 0.471] ck_ns 0.286] write_ns -0.067]]
foreach {name corners} {"slow first" {ss_cold ff_cold} "fast first" {ff_cold ss_cold}} {
    set worst [worst_timing $corners [dict create ss_cold $slow ff_cold $fast]]
    expect "$name: setup from the slow corner" [dict get $worst raddr_setup_ns] {1.015 ss_cold}
    expect "$name: the later write setup" [dict get $worst write_setup_ns] {-0.067 ff_cold}
    expect "$name: hold from the slow corner" [dict get $worst hold_ns] {0.635 ss_cold}
}

# BAD INPUT
set variant [regsub -line {^write_ns = .*$} $log {no capture in one direction at the earliest trial}]
expect "no capture fails" [catch {run $variant}] 1
set variant [regsub -line {^ck_ns = .*$} $log {}]
expect "missing hold fails" [catch {run $variant}] 1
set variant [changed $log address_ns 1.O15]
expect "garbled setup fails" [catch {run $variant}] 1
set variant [changed $log ck_ns -0.635]
expect "negative clock delay fails" [catch {run $variant}] 1
expect "empty log fails" [catch {run ""}] 1
expect "missing run folder fails" [expr {[catch {run_figures [file join $root tests cases no_such_run]} message] == 1 && [string match "no *" $message]}] 1

if {$failures} {
    puts "test_setup_hold: $failures failed"
    exit 1
}
puts "test_setup_hold: all passed"
