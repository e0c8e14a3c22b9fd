set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts power_blocks.tcl]
set cases [file join $root tests cases]
source [file join $root tests expect.tcl]

proc make_folder {deck} {
    global root
    set folder [file join $root build test_power_blocks [file rootname [file tail $deck]]]
    file delete -force $folder
    file mkdir $folder
    file copy $deck [file join $folder run.sp]
    return $folder
}

# KNOWN ANSWER
# Each block of the test deck is a resistor from its own supply at 1 V, so
# its power is 1/R, and the controller's seven kit cells and two buffers
# draw 7/20k + 2/10k.
set from [make_folder [file join $cases power_blocks_deck.sp]]
set to $from.split
file delete -force $to
expect "split deck written" [catch {exec tclsh $script $from $to 2>@1}] 0
set status [catch {exec ngspice -b [file join $to run.sp] 2>@1} log]
expect "split deck runs" $status 0
foreach {block watts} {control 1e-3 decoder 5e-4 timing 2.5e-4 array 2e-4 controller 5.5e-4} {
    foreach window {reading_writing idle stopped} {
        set figure ""
        regexp "block $block ${window}_uw = (\\S+)" $log -> figure
        set ok [expr {[string is double -strict $figure] && abs($figure - $watts * 1e6) < 1e-3 * $watts * 1e6}]
        expect "$block $window power" $ok 1
    }
}

# BAD INPUT
set broken [make_folder [file join $cases power_blocks_deck.sp]]
set file [open [file join $broken run.sp]]
set text [read $file]
close $file
set file [open [file join $broken run.sp] w]
puts -nonewline $file [string map {"xtim a vpwr vgnd rf_timing\n" ""} $text]
close $file
expect "missing block fails" [catch {exec tclsh $script $broken $broken.split 2>@1}] 1
expect "missing folder fails" [catch {exec tclsh $script [file join $from nothing] $to.none 2>@1}] 1

if {$failures} {
    puts "test_power_blocks: $failures failed"
    exit 1
}
puts "test_power_blocks: all passed"
