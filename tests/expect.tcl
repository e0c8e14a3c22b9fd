set failures 0

proc expect {name got wanted} {
    global failures
    if {$got eq $wanted} {
        puts "pass $name"
    } else {
        puts "FAIL $name: got {$got}, wanted {$wanted}"
        incr failures
    }
}
