if {$argc != 1} {
    puts stderr "usage: count_transistors.tcl LISTING"
    exit 2
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts stderr "count_transistors: cannot read $path"
    exit 1
}

# Listing lines are "LINE : CARD". Each kit transistor expands to one m card.
set cards 0
set transistors 0
while {[gets $channel line] >= 0} {
    if {![regexp {^\s*\d+\s*:\s*(\S+)} $line -> name]} {
        continue
    }
    incr cards
    if {[regexp -nocase {^m\S*sky130_fd_pr__[np]fet} $name]} {
        incr transistors
    }
}
close $channel

if {$cards == 0} {
    puts stderr "count_transistors: $path holds no expanded listing"
    exit 1
}
puts "transistors = $transistors"
