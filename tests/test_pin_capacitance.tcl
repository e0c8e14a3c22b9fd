set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pin_capacitance.tcl]
source [file join $root tests expect.tcl]

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 0.01}]
}

# A group's entry is its largest capacitance and where it was found.
proc entry_is {entry value where} {
    return [expr {[near [lindex $entry 0] $value] && [lindex $entry 1] eq $where}]
}

set file [open [file join $root tests cases pin_capacitance_run.log]]
set log [read $file]
close $file

proc run {text} {
    return [pin_capacitance [figures $text]]
}

proc changed {text from to} {
    if {![regsub -line "^$from = \\S+\$" $text "$from = $to" text]} {
        error "no line $from in the case"
    }
    return $text
}

# KNOWN ANSWERS
# Every pin is 5 fF with clk low and 2 fF with clk high, except the largest
# of three groups, and the reference reads 10 fF.
set result [run $log]
expect "wdata, largest on one bit" [entry_is [dict get $result wdata] 7.0 {wdata7 high fall}] 1
expect "raddr_a from a rising edge" [entry_is [dict get $result raddr_a] 6.0 {raddr_a2 low rise}] 1
expect "waddr from a falling edge" [entry_is [dict get $result waddr] 6.0 {waddr3 low fall}] 1
expect "raddr_b, every bit equal" [near [lindex [dict get $result raddr_b] 0] 5.0] 1
expect "train" [near [lindex [dict get $result train] 0] 1.0] 1
expect "clk, largest state" [entry_is [dict get $result clk] 60.0 {clk code15 rise}] 1
set states [lindex [dict get $result wdata] 2]
expect "wdata with clk low" [near [dict get $states low] 5.0] 1
expect "wdata with clk high" [near [dict get $states high] 7.0] 1
expect "clk gated" [near [dict get [lindex [dict get $result clk] 2] gated] 40.0] 1

# A swing off by a factor of two moves the reference with every pin.
set variant [changed $log swing_v 3.6]
expect "swing doubled fails" [catch {run $variant}] 1
set variant [changed $log swing_v 0.9]
expect "swing halved fails" [catch {run $variant}] 1

# BOTH ORDERS
# The largest bit first in the bus, then last.
set first [changed [changed $log charge_wdata7_high_fall_fc -3.6] charge_wdata0_high_rise_fc 14.4]
expect "largest on the first bit" [entry_is [dict get [run $first] wdata] 8.0 {wdata0 high rise}] 1
set last [changed [changed $log charge_wdata7_high_fall_fc -3.6] charge_wdata15_low_fall_fc -14.4]
expect "largest on the last bit" [entry_is [dict get [run $last] wdata] 8.0 {wdata15 low fall}] 1
set early [changed $log charge_clk_code0_fall_fc -126]
expect "clk, largest in the first state" [entry_is [dict get [run $early] clk] 70.0 {clk code0 fall}] 1
set late [changed $log charge_clk_gated_rise_fc 126]
expect "clk, largest in the last state" [entry_is [dict get [run $late] clk] 70.0 {clk gated rise}] 1

# SIGN
set variant [changed $log charge_wen_low_fall_fc 9]
expect "falling edge that draws charge fails" [catch {run $variant}] 1
set variant [changed $log charge_clk_code15_rise_fc -108]
expect "rising edge that returns charge fails" [catch {run $variant}] 1

# BAD INPUT
set variant [changed $log charge_reference_high_rise_fc 19.1]
expect "reference 6% off fails" [catch {run $variant}] 1
set variant [regsub -line {^charge_train_high_fall_fc = .*$} $log {}]
expect "missing pin fails" [catch {run $variant}] 1
set variant [changed $log charge_waddr1_low_rise_fc 9.O]
expect "garbled figure fails" [catch {run $variant}] 1
set variant [regsub -line {^swing_v = .*$} $log {}]
expect "missing swing fails" [catch {run $variant}] 1
expect "empty log fails" [catch {run ""}] 1
expect "missing run folder fails" [expr {[catch {run_figures [file join $root tests cases no_such_run]} message] == 1 && [string match "no *" $message]}] 1

if {$failures} {
    puts "test_pin_capacitance: $failures failed"
    exit 1
}
puts "test_pin_capacitance: all passed"
