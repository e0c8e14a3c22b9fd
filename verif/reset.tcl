#!/usr/bin/env tclsh

source [file join [file dirname [info script]] run_folder.tcl]

# BUILD
set bench [file join $dir reset.vvp]
set sources [lmap name {rf_cal rf_cal_core rf_cal_gate} { file join $root rtl $name.sv }]
if {[catch {exec iverilog -g2012 -o $bench [file join $root verif reset_tb.sv] \
        {*}$sources 2>@1} message]} {
    puts stderr "reset: iverilog failed: $message"
    exit 1
}

# RUN
set log [file join $dir reset.log]
if {[catch {exec vvp -n $bench > $log 2>@1} message]} {
    puts stderr "reset: vvp failed ($message), see $log"
    exit 1
}
set file [open $log]
set text [read $file]
close $file
if {![regexp -line {^unknown_outputs = (\d+)$} $text -> unknown]} {
    puts stderr "reset: the bench printed no count, see $log"
    exit 1
}

foreach line [regexp -all -inline -line {^unknown outputs at .*$} $text] {
    puts $line
}
puts "unknown_outputs = $unknown"
