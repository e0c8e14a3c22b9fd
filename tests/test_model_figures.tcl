set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model figures.tcl]
source [file join $here expect.tcl]

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 1e-9}]
}

# A read path whose reads are right from code 3 and split 80 mV from code 5,
# with 0.5 mV of leakage towards a one at every code. The first column reads
# a one at even codes and the opposite column a zero, and the reverse at odd
# codes. The delay from sense
# enable to data falls from 0.50 ns at code 5 to 0.40 ns at code 15 (or rises
# from 0.40 ns, with rising set), and the flag follows the sense enable by
# 0.06 ns at odd codes and 0.04 ns at even ones (or the reverse, with rising
# set).
proc read_path_log {rising} {
    set lines {"Circuit: poise_rf read path"}
    for {set code 0} {$code < 16} {incr code} {
        set sense [expr {1.0 + 0.1 * $code}]
        set output [expr {$rising ? 0.40 + 0.01 * ($code - 5) : 0.50 - 0.01 * ($code - 5)}]
        set flag [expr {($code % 2) != $rising ? 0.06 : 0.04}]
        lappend lines "sae_ns_$code = [format %.4f $sense]"
        lappend lines "out_ns_$code = [format %.4f [expr {$code >= 3 ? $sense + $output : -1}]]"
        lappend lines "flag_ns_$code = [format %.4f [expr {$code >= 1 ? $sense + $flag : -1}]]"
        set split [expr {$code < 3 ? 0 : 40 * $code - 119}]
        lappend lines "split_mv_$code = [expr {$split + ($code % 2 ? -0.5 : 0.5)}]"
        lappend lines "split_other_mv_$code = [expr {$split + ($code % 2 ? 0.5 : -0.5)}]"
    }
    lappend lines "wordline_ns = 1.25" "t80_ns = 0.04" "slew_mv_per_ns = 2000"
    return [join $lines \n]
}

# READ PATH
foreach rising {0 1} {
    set path [read_path_parameters [figures [read_path_log $rising]]]
    set wanted [expr {$rising ? 0.41 : 0.50}]
    expect "sense to output, rising $rising" [near [dict get $path sense_to_output_ns] $wanted] 1
    expect "flag, slower of codes 5 and 6, rising $rising" [near [dict get $path flag_ns] 0.06] 1
    expect "delay at code 0" [near [lindex [dict get $path delay_ns] 0] 1.0] 1
    expect "delay at code 15" [near [lindex [dict get $path delay_ns] 15] 2.5] 1
    expect "one at code 0, from the first column" [near [lindex [dict get $path split_one_mv] 0] 0.5] 1
    expect "zero at code 0, from the opposite column" [near [lindex [dict get $path split_zero_mv] 0] -0.5] 1
    expect "one at code 1, from the opposite column" [near [lindex [dict get $path split_one_mv] 1] 0.5] 1
    expect "zero at code 1, from the first column" [near [lindex [dict get $path split_zero_mv] 1] -0.5] 1
    expect "one at code 4" [near [lindex [dict get $path split_one_mv] 4] 41.5] 1
    expect "zero at code 15" [near [lindex [dict get $path split_zero_mv] 15] 480.5] 1
    expect "split at every code" [list [llength [dict get $path split_one_mv]] \
        [llength [dict get $path split_zero_mv]]] {16 16}
    expect "wordline" [dict get $path wordline_ns] 1.25
    expect "slew" [dict get $path slew_mv_per_ns] 2000
}
expect "median, odd count, both orders" [list [median {3 1 2}] [median {1 2 3}] [median {2 3 1}]] {2 2 2}
expect "median, even count" [median {4 1 3 2}] 2.5
lassign [mean_sigma {1 2 3 4 5}] mean sigma
expect "mean" [near $mean 3.0] 1
expect "sample sigma" [expr {abs($sigma - 1.5811388) < 1e-6}] 1
lassign [mean_sigma {5 4 3 2 1}] mean sigma
expect "sigma, reversed" [expr {abs($sigma - 1.5811388) < 1e-6}] 1
expect "repeated figure takes the last" [last_figure [figures "a = 1\na = 2\n"] a] 2

# A flag that never rises at the codes kept makes every trial late in the model.
set log [regsub -all {flag_ns_([56]) = [0-9.]+} [read_path_log 0] {flag_ns_\1 = -1}]
expect "flag never rises" [dict get [read_path_parameters [figures $log]] flag_ns] $flag_never_ns

set log [regsub {sae_ns_3 = [0-9.]+} [read_path_log 0] {sae_ns_3 = 1.3.0}]
expect "garbled delay fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {sae_ns_7 = [0-9.]+} [read_path_log 0] {sae_ns_7 = 1.6000}]
expect "delay that does not rise fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {split_mv_9 = [0-9.]+\n} [read_path_log 0] {}]
expect "missing split fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {split_other_mv_9 = [0-9.]+\n} [read_path_log 0] {}]
expect "missing opposite split fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {split_other_mv_5 = [0-9.]+} [read_path_log 0] {split_other_mv_5 = 70}]
expect "80 mV needs both data" [near [dict get [read_path_parameters [figures $log]] sense_to_output_ns] 0.49] 1
set log [regsub {out_ns_5 = [0-9.]+} [read_path_log 0] {out_ns_5 = -1}]
expect "no output at an 80 mV code fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {wordline_ns = [0-9.]+\n} [read_path_log 0] {}]
expect "missing wordline fails" [catch {read_path_parameters [figures $log]}] 1
# A path too weak for two reads of 80 mV: the two codes with the largest
# split give the delays, whichever way the split runs with the code. Without
# rising set the output delay is 0.50 - 0.01 (code - 5) ns.
proc weak_path_log {splits} {
    set log [regsub -all {split_mv_([0-9]+) = -?[0-9.]+} [read_path_log 0] {split_mv_\1 = 10}]
    foreach {code split} $splits {
        set log [regsub "split_mv_$code = 10\n" $log "split_mv_$code = $split\n"]
    }
    return $log
}
set path [read_path_parameters [figures [weak_path_log {9 50 11 60 13 70}]]]
expect "no read with 80 mV, largest at the highest codes" \
    [list [dict get $path output_codes] [dict get $path output_basis] \
        [near [dict get $path sense_to_output_ns] 0.44]] {{11 13} {largest split} 1}
set path [read_path_parameters [figures [weak_path_log {9 70 11 60 13 50}]]]
expect "no read with 80 mV, largest at the lowest codes" \
    [list [dict get $path output_codes] [near [dict get $path sense_to_output_ns] 0.46]] {{9 11} 1}
set path [read_path_parameters [figures [weak_path_log {12 30 15 480.5}]]]
expect "one read with 80 mV takes the next largest beside it" \
    [list [dict get $path output_codes] [dict get $path output_basis] \
        [near [dict get $path sense_to_output_ns] 0.43]] {{12 15} {largest split} 1}
expect "80 mV reads give their basis" [dict get [read_path_parameters [figures [read_path_log 0]]] output_basis] "80 mV"
set log [regsub {out_ns_13 = [0-9.]+} [weak_path_log {11 60 13 70}] {out_ns_13 = -1}]
expect "largest split without an output fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {out_ns_14 = [0-9.]+\n} [read_path_log 0] {}]
expect "missing output at an unused code fails" [catch {read_path_parameters [figures $log]}] 1
set log [regsub {sae_ns_0 = [0-9.]+} [read_path_log 0] {sae_ns_0 = -1}]
expect "sense enable that never fires fails" [catch {read_path_parameters [figures $log]}] 1
expect "empty log fails" [catch {read_path_parameters [figures ""]}] 1
expect "one sample has no sigma" [catch {mean_sigma {1.0}}] 1

# SUPPLY
set limits {
kind = "models"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
vdd = 1.98
temp = -40

[[spec]]
name = "slow"
vdd = 3.3
}
expect "supply of the fast corner" [dict get [corner_conditions $limits fast] vdd] 1.98
expect "temperature of the slow corner" [dict get [corner_conditions $limits slow] temp] -40
expect "a row named like a corner is no corner" [dict get [corner_conditions $limits slow] vdd] 1.62
expect "missing corner fails" [catch {corner_conditions $limits typical}] 1
expect "garbled supply fails" [catch {corner_conditions [string map {1.98 1.9.8} $limits] fast}] 1
expect "corner without a supply fails" [catch {corner_conditions [string map {"vdd = 1.98" ""} $limits] fast}] 1
expect "corner listed twice fails" [catch {corner_conditions "$limits\n\[\[corner\]\]\nname = \"fast\"\nvdd = 1.8\ntemp = 0\n" fast}] 1

set header "* tt vdd=1.62\n.param MC_MM_SWITCH=0\n.temp 25\n.param vdd=1.62\n"
expect "header supply" [header_supply $header] 1.62
set moved [header_at_supply $header 1.98]
expect "header at another supply" [header_supply $moved] 1.98
expect "only the parameter line moves" [regexp {\* tt vdd=1.62} $moved] 1
expect "header without a supply fails" [catch {header_supply ".temp 25\n"}] 1
expect "header with two supplies fails" [catch {header_at_supply "$header.param vdd=1.8\n" 1.98}] 1

# PIN TIMING
set rows {
    slow 1.62 1.015 -0.178 0.635
    fast 1.98 0.471 -0.067 0.286
    fast 1.62 0.700 -0.100 0.400
}
set timing [pin_record $rows fast 1.98]
expect "address setup" [dict get $timing setup_ns] 0.471
expect "write setup, negative" [dict get $timing write_setup_ns] -0.067
expect "read hold is the internal clock" [dict get $timing hold_ns] 0.286
expect "write hold is the internal clock" [dict get $timing write_hold_ns] 0.286
expect "the supply picks the row" [dict get [pin_record $rows fast 1.62] setup_ns] 0.700
expect "missing supply fails" [catch {pin_record $rows slow 1.8}] 1
expect "missing corner fails" [catch {pin_record $rows typical 1.62}] 1
expect "garbled figure fails" [catch {pin_record {slow 1.62 1.0x -0.1 0.6} slow 1.62}] 1
expect "negative hold fails" [catch {pin_record {slow 1.62 1.0 -0.1 -0.6} slow 1.62}] 1
expect "empty write window fails" [catch {pin_record {slow 1.62 1.0 -0.7 0.6} slow 1.62}] 1
set widest [widest_window {fast 1.98 0.471 -0.067 0.286 slow 1.62 1.015 -0.178 0.250}]
expect "widest address setup" [dict get $widest setup_ns] 1.015
expect "widest write setup, either order" [dict get [widest_window {a 1 1.0 -0.178 0.3 b 1 0.5 -0.067 0.2}] write_setup_ns] -0.067
expect "widest hold from another row" [dict get $widest hold_ns] 0.286
expect "no rows fails" [catch {widest_window {}}] 1
expect "row listed twice fails" [catch {pin_record [concat $rows {slow 1.62 1.0 0.1 0.6}] slow 1.62}] 1

# CORNER FILE AND MODEL
# The model loads the corner file that the bench writes, and its pin checks
# spoil the word they guard. The test corner reads right from code 3.
set path [read_path_parameters [figures [read_path_log 0]]]
dict set path split_one_mv [lreplace [dict get $path split_one_mv] 0 3 -10 -10 -10 20]
dict set path split_zero_mv [lreplace [dict get $path split_zero_mv] 0 3 -10 -10 -10 20]
dict set path sense_to_output_ns 0.3
dict set path flag_ns 0.3
set text [corner_text {"test corner"} $path 0.0 0.0 5.0 \
    [dict create setup_ns 0.5 hold_ns 0.4 write_setup_ns -0.2 write_hold_ns 0.6]]
expect "corner file title" [lindex [split $text \n] 0] "# test corner"
expect "corner file split" [regexp -line {^split_one_mv -10\.0000 -10\.0000 -10\.0000 20\.0000 41\.5000 } $text] 1
expect "corner file offset" [regexp -line {^offset_mv 0\.0000$} $text] 1

set work [file join $root build tests model_checks]
file delete -force $work
file mkdir $work
proc write_corner {name text} {
    global work
    set path [file join $work $name.txt]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set sources [list [file join $here cases model_checks_tb.sv] [file join $root model poise_rf.sv]]
foreach source [lsort [glob -directory [file join $root rtl] rf_cal*.sv]] {
    if {[file tail $source] ne "rf_cal_cosim.sv"} {
        lappend sources $source
    }
}
set bench [file join $work checks.vvp]
if {[catch {exec iverilog -g2012 -o $bench {*}$sources 2>@1} message]} {
    expect "model checks bench builds" $message ""
} else {
    proc run_case {corner moving offset} {
        global bench
        set codes {none 0 wdata 1 waddr 2 wen 3 raddr 4}
        if {[catch {exec vvp -n $bench +poise_rf_corner=$corner +moving=[dict get $codes $moving] \
                +offset=$offset 2>@1} text]} {
            return [list failed $text]
        }
        return [figures [regsub -all {= x\y} $text {= -1}]]
    }
    proc words {found} {
        return [lmap name {read_word port_b_word word_3 word_4} {
            expr {[dict exists $found $name] ? [lindex [dict get $found $name] end] : "none"}}]
    }
    set good [write_corner good $text]
    # Words read, port B's read, word 3 (written 1234) and word 4 (0f0f); -1 is unknown
    foreach {moving offset wanted} {
        none  0.0  {0f0f 0f0f 1234 0f0f}
        wdata 0.3  {0f0f 0f0f -1 0f0f}
        wdata 0.1  {0f0f 0f0f edcb 0f0f}
        wdata -0.1 {0f0f 0f0f edcb 0f0f}
        wdata 0.7  {0f0f 0f0f 1234 0f0f}
        waddr 0.3  {-1 -1 -1 -1}
        waddr 0.7  {0f0f 0f0f 1234 0f0f}
        wen   0.3  {0f0f 0f0f -1 0f0f}
        raddr -0.3 {-1 0f0f 1234 0f0f}
        raddr 0.2  {-1 0f0f 1234 0f0f}
        raddr 0.45 {0f0f 0f0f 1234 0f0f}
        raddr -0.6 {00ff 0f0f 1234 0f0f}
    } {
        set found [run_case $good $moving $offset]
        set wanted [lmap word $wanted {expr {$word eq "-1" ? -1 : "0x$word"}}]
        expect "model, $moving moves at $offset ns" [words $found] $wanted
    }

    # A garbled or missing key stops the model.
    foreach {name change} {
        "missing split" {^split_zero_mv [^\n]*\n}
        "short split" {(^split_one_mv( \S+){14}) \S+}
        "garbled flag" {(^flag_ns )\S+}
        "missing offset mean" {^offset_mean_mv [^\n]*\n}
        "negative hold" {(^hold_ns )\S+}
    } {
        set replacement [dict get {
            "missing split" "" "short split" "\\1" "garbled flag" "\\10.3x"
            "missing offset mean" "" "negative hold" "\\1-0.4"} $name]
        set broken [regsub -line $change $text $replacement]
        expect "$name changes the file" [expr {$broken ne $text}] 1
        set found [run_case [write_corner [string map {" " _} $name] $broken] none 0.0]
        expect "$name stops the model" [lindex $found 0] failed
    }
    set both [write_corner both "${text}wordline_ns 1.0\nslew_mv_per_ns 100\n"]
    expect "split and slew together stop the model" [lindex [run_case $both none 0.0] 0] failed
    set flat [write_corner flat [regsub -line {^delay_ns (\S+) (\S+)} $text {delay_ns \1 \1}]]
    expect "delays that do not rise stop the model" [lindex [run_case $flat none 0.0] 0] failed
}

if {$failures} {
    puts "model figures: $failures failed"
    exit 1
}
puts "model figures: all passed"
