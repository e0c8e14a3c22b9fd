# MODEL CORNERS
# The corner files are taken as they are. The bench reads only the keys
# below from them, to set the least high phase and to name the flag's lead.
proc corner_keys {path} {
    if {[catch {open $path} file]} {
        error "can't read $path"
    }
    set keys {}
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set keys [lindex $line 0] [lrange $line 1 end]
    }
    close $file
    if {[dict exists $keys delay_ns]} {
        dict set keys delay_a_ns [dict get $keys delay_ns]
        dict set keys delay_b_ns [dict get $keys delay_ns]
    }
    foreach key {delay_a_ns delay_b_ns sense_to_output_ns flag_ns} {
        if {![dict exists $keys $key]} {
            error "$path has no $key"
        }
    }
    foreach key {delay_a_ns delay_b_ns} {
        set values [dict get $keys $key]
        if {[llength $values] != 16 || [lsearch -exact [lmap value $values { string is double -strict $value }] 0] >= 0} {
            error "$path: $key is not 16 numbers"
        }
    }
    foreach key {sense_to_output_ns flag_ns} {
        set value [dict get $keys $key]
        if {[llength $value] != 1 || ![string is double -strict $value]} {
            error "$path: $key is not one number"
        }
    }
    return $keys
}

# The corner's access at code 15, the later of its data and its flag.
proc latest_access {keys} {
    set sense [expr {max([lindex [dict get $keys delay_a_ns] 15], [lindex [dict get $keys delay_b_ns] 15])}]
    return [expr {$sense + max([dict get $keys sense_to_output_ns], [dict get $keys flag_ns])}]
}
