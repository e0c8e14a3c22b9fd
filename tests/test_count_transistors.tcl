set script [file join [file dirname [info script]] .. scripts count_transistors.tcl]
set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] expect.tcl]

proc run {listing} {
    global script
    set status [catch {exec tclsh $script $listing 2>@1} output]
    return [list $status $output]
}

# KNOWN ANSWERS
lassign [run [file join $cases listing_three.txt]] status output
expect "three devices" [list $status $output] {0 {transistors = 3}}
lassign [run [file join $cases listing_six.txt]] status output
expect "six devices" [list $status $output] {0 {transistors = 6}}

# BAD INPUT
lassign [run [file join $cases no_such_listing.txt]] status output
expect "missing file fails" $status 1
lassign [run [file join $cases listing_garbled.txt]] status output
expect "garbled listing fails" $status 1

if {$failures} {
    puts "count_transistors: $failures failed"
    exit 1
}
puts "count_transistors: all passed"
