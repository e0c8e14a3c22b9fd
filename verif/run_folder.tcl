set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build verif]
}
file mkdir $dir
