set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root verif corner_keys.tcl]
source [file join $here expect.tcl]

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 1e-9}]
}

proc case_file {name} {
    global here
    return [file join $here cases corner_keys_$name.txt]
}

# ACCESS AT CODE 15
# The later port sets the access whichever port it is, and the later of the
# data and the flag is added.
set ports [corner_keys [case_file ports]]
expect "port B later" [near [latest_access $ports] 3.15] 1
dict set ports delay_a_ns [lreplace [dict get $ports delay_a_ns] 15 15 2.90]
expect "port A later" [near [latest_access $ports] 3.35] 1
set shared [corner_keys [case_file shared]]
expect "one delay list for both ports" [dict get $shared delay_a_ns] [dict get $shared delay_b_ns]
expect "flag after the data" [near [latest_access $shared] 3.10] 1
expect "other keys pass through" [dict get $ports new_key] 1

# BROKEN FILES
foreach {name message} {
    no_flag "has no flag_ns"
    garbled "delay_a_ns is not 16 numbers"
    word "sense_to_output_ns is not one number"
    absent "can't read"
} {
    set failed [catch {corner_keys [case_file $name]} text]
    expect "$name fails" $failed 1
    expect "$name says why" [string match "*$message*" $text] 1
}

if {$failures} {
    puts "corner keys: $failures failed"
    exit 1
}
puts "corner keys: all passed"
