# Copies the power bench's signoff run folder with each block of the macro on
# its own supply net, fed from vpwr through a 0 V source, and adds the
# average power of each block in the bench's windows to its control section.

set blocks {
    rf_core  {xctl control xdec decoder xtim timing xarr array}
    poise_rf {xsync_gate controller xsync_root controller xsync_clk controller
              xsync_meta controller xsync_out controller
              xgate controller xgate_root controller xpin_ready controller
              xpin_failed controller}
}
set windows {
    reading_writing 185n 285n
    idle 285n 315n
    stopped 325n 335n
}

# The block's supply is the vpwr that ends its line (SPICE cells) or both
# vpwr pins before its output (kit cells).
proc rewire {line name} {
    if {[regsub { vpwr vgnd (rf_[a-z0-9_]+)$} $line " vpwr_$name vgnd \\1" line]} {
        return $line
    }
    if {[regsub { vpwr vpwr (\S+) (sky130_fd_sc_hd__[a-z0-9_]+)$} $line " vpwr_$name vpwr_$name \\1 \\2" line]} {
        return $line
    }
    error "no supply pins found on: [string range $line 0 60]"
}

proc split_supplies {text} {
    global blocks windows
    set out {}
    set parent ""
    set found {}
    set names {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            set parent [lindex $fields 1]
            set meters {}
        }
        if {[dict exists $blocks $parent]} {
            set instances [dict get $blocks $parent]
            if {[dict exists $instances $word]} {
                set name [dict get $instances $word]
                set line [rewire $line $name]
                dict incr found "$parent $word"
                if {[lsearch $meters $name] < 0} { lappend meters $name }
            }
            if {$word eq ".ends"} {
                foreach name $meters {
                    lappend out "vmeter_$name vpwr vpwr_$name 0"
                    lappend names [list $parent $name]
                }
            }
        }
        if {$word eq ".endc"} {
            if {[llength $names] == 0} { error "no block was found before .endc" }
            foreach pair $names {
                lassign $pair parent name
                set path [expr {$parent eq "rf_core" ? "xdut.xcore" : "xdut"}]
                lappend out "let power_$name = v(vpwr)*i(v.$path.vmeter_$name)"
                foreach {window from to} $windows {
                    lappend out "meas tran ${name}_$window avg power_$name from=$from to=$to"
                    lappend out "let ${name}_${window}_uw = ${name}_$window*1e6"
                    lappend out "echo \"block ${name} ${window}_uw = \$&${name}_${window}_uw\""
                }
            }
        }
        lappend out $line
    }
    dict for {parent instances} $blocks {
        dict for {instance name} $instances {
            if {![dict exists $found "$parent $instance"]} {
                error "instance $instance of $parent is not in the deck"
            }
            if {[dict get $found "$parent $instance"] != 1} {
                error "instance $instance of $parent is in the deck more than once"
            }
        }
    }
    return [join $out \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/power_blocks.tcl RUN_FOLDER OUT_FOLDER"
        exit 1
    }
    lassign $argv from to
    if {[catch {
        set in [open [file join $from run.sp]]
        set text [read $in]
        close $in
        set text [split_supplies $text]
        file mkdir $to
        foreach name [glob -directory $from -tails *] {
            if {$name ne "run.sp" && ![string match *.log* $name]} {
                file copy -force [file join $from $name] [file join $to $name]
            }
        }
        set out [open [file join $to run.sp] w]
        puts -nonewline $out $text
        close $out
    } message]} {
        puts stderr "power_blocks: $message"
        exit 1
    }
}
