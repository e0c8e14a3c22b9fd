# Every "name = number" line of a log, as a dict of name to the list of its values
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# The figures of a signoff run folder's run.log
proc run_figures {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [figures $text]
}

proc last_figure {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    return [lindex [dict get $found $name] end]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of nothing"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Mean and sample standard deviation
proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# READ PATH
# The split at the sense enable is kept at every code for a stored one and a
# stored zero, and the model reads its split from those curves. Even codes
# read a one in the deck's first column and a zero in the opposite column,
# odd codes the reverse. The two differ by the column's leakage, which moves
# the bitlines the same way whatever the data and matters before the
# wordline rises.
#
# The sense-to-output and flag delays are taken at the two lowest codes whose
# split has reached the specification's 80 mV for both data, as after
# training, one with rdata rising and one falling, and the slower of the two
# is kept, because access counts to the last bit and the flag waits for every
# column. A path too weak for two such reads takes them at the two codes with
# the largest split instead: the amplifier resolves a smaller split later, so
# the delays are the path's own at its best reads, and the model's
# split then falls below 80 mV where it is checked. A flag that never rises
# gives a delay longer than any cycle, so the model counts every trial as late.
set flag_never_ns 1000.0

proc read_path_parameters {found} {
    global flag_never_ns
    set delays {}
    set ones {}
    set zeros {}
    set reads {}
    for {set code 0} {$code < 16} {incr code} {
        set sense [last_figure $found sae_ns_$code]
        set out [last_figure $found out_ns_$code]
        set flag [last_figure $found flag_ns_$code]
        set split [last_figure $found split_mv_$code]
        set other [last_figure $found split_other_mv_$code]
        if {$sense <= 0} {
            error "sense enable at code $code never fired"
        }
        if {$code > 0 && $sense <= [lindex $delays end]} {
            error "sense enable at code $code is not later than at code [expr {$code - 1}]"
        }
        lappend delays $sense
        if {$code % 2} {
            lappend ones $other
            lappend zeros $split
        } else {
            lappend ones $split
            lappend zeros $other
        }
        lappend reads [list $code [expr {min($split, $other)}] $sense $out $flag]
    }
    set kept {}
    foreach read $reads {
        if {[lindex $read 1] >= 80 && [llength $kept] < 2} {
            lappend kept $read
        }
    }
    set basis "80 mV"
    if {[llength $kept] < 2} {
        # Largest split first; lsort is stable, so of two equal splits the
        # lower code.
        set kept [lrange [lsort -real -decreasing -index 1 $reads] 0 1]
        set basis "largest split"
    }
    set outputs {}
    set flag_delays {}
    set codes {}
    foreach read $kept {
        lassign $read code split sense out flag
        if {$out <= 0} {
            error "no output at code $code, with $split mV at the sense enable"
        }
        lappend codes $code
        lappend outputs [expr {$out - $sense}]
        lappend flag_delays [expr {$flag > 0 ? $flag - $sense : $flag_never_ns}]
    }
    set wordline [last_figure $found wordline_ns]
    set slew [last_figure $found slew_mv_per_ns]
    if {$wordline <= 0 || $slew <= 0} {
        error "wordline time $wordline ns or slew $slew mV/ns is not positive"
    }
    return [dict create delay_ns $delays split_one_mv $ones split_zero_mv $zeros \
        wordline_ns $wordline slew_mv_per_ns $slew \
        sense_to_output_ns [tcl::mathfunc::max {*}$outputs] \
        flag_ns [tcl::mathfunc::max {*}$flag_delays] \
        output_codes [lsort -integer $codes] output_basis $basis]
}

# PIN TIMING
# Rows of corner, supply (V), address settling, write setup and internal
# clock (ns), from the controller paths bench. The read address must settle
# through the latches before the edge, the write inputs must reach the
# flip-flops, and every input must outlast the internal clock that closes
# them.
proc pin_record {rows corner vdd} {
    set found {}
    foreach {name supply address write clock} $rows {
        if {$name ne $corner || abs($supply - $vdd) > 1e-6} {
            continue
        }
        if {$found ne ""} {
            error "two controller paths runs at $corner and $vdd V"
        }
        foreach value [list $address $write $clock] {
            if {![string is double -strict $value]} {
                error "controller paths figure '$value' at $corner and $vdd V is not a number"
            }
        }
        if {$address <= 0 || $clock <= 0} {
            error "address settling $address ns or internal clock $clock ns at $corner is not positive"
        }
        if {$write <= -$clock} {
            error "write setup $write ns at $corner leaves no window before the hold of $clock ns"
        }
        set found [dict create setup_ns $address hold_ns $clock write_setup_ns $write \
            write_hold_ns $clock]
    }
    if {$found eq ""} {
        error "no controller paths run at $corner and $vdd V"
    }
    return $found
}

# The widest setup and hold over every row, for a corner without a run of its own
proc widest_window {rows} {
    set widest {}
    foreach {name supply address write clock} $rows {
        set timing [pin_record $rows $name $supply]
        if {$widest eq ""} {
            set widest $timing
            continue
        }
        dict for {key value} $timing {
            if {$value > [dict get $widest $key]} {
                dict set widest $key $value
            }
        }
    }
    if {$widest eq ""} {
        error "no controller paths run is recorded"
    }
    return $widest
}

# SUPPLY
# The corner's own supply and temperature, from the [[corner]] tables of a
# limits file
proc corner_conditions {text corner} {
    set blocks {}
    set block ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$block ne ""} {
                lappend blocks $block
            }
            set block [expr {[regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line] ? " " : ""}]
        } elseif {$block ne ""} {
            append block $line \n
        }
    }
    if {$block ne ""} {
        lappend blocks $block
    }
    set found {}
    foreach block $blocks {
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"\s*$} $block -> name] || $name ne $corner} {
            continue
        }
        if {$found ne ""} {
            error "corner $corner is listed twice"
        }
        foreach key {vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $block -> value]
                    || ![string is double -strict $value]} {
                error "corner $corner has no number for $key"
            }
            dict set found $key $value
        }
    }
    if {$found eq ""} {
        error "no corner $corner"
    }
    return $found
}

# The supply of a header, and the same header at another supply
proc header_supply {header} {
    if {[regexp -all -line {^\.param vdd=} $header] != 1
            || ![regexp -line {^\.param vdd=(\S+)$} $header -> vdd]
            || ![string is double -strict $vdd]} {
        error "the header has no single .param vdd line"
    }
    return $vdd
}

proc header_at_supply {header vdd} {
    header_supply $header
    return [regsub -line {^\.param vdd=\S+$} $header ".param vdd=$vdd"]
}

# CORNER FILE
# The model's offset is that of the amplifier without mismatch, as in the
# corner runs of the transistors. The ten samples' mean and sigma stay in the
# file for a die with mismatch.
proc corner_text {comments path offset mean sigma timing} {
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines "# Every amplifier takes offset_mv. Without that line each draws from offset_mean_mv and offset_sigma_mv with seed."
    lappend lines "delay_ns [lmap value [dict get $path delay_ns] {format %.5f $value}]"
    foreach key {split_one_mv split_zero_mv} {
        lappend lines "$key [lmap value [dict get $path $key] {format %.4f $value}]"
    }
    foreach key {sense_to_output_ns flag_ns} {
        lappend lines [format "%s %.4f" $key [dict get $path $key]]
    }
    lappend lines [format "offset_mv %.4f" $offset]
    lappend lines [format "offset_mean_mv %.4f" $mean]
    lappend lines [format "offset_sigma_mv %.4f" $sigma]
    foreach key {setup_ns hold_ns write_setup_ns write_hold_ns} {
        lappend lines [format "%s %.4f" $key [dict get $timing $key]]
    }
    lappend lines "seed 1"
    return "[join $lines \n]\n"
}
