#!/usr/bin/env tclsh

set root [file normalize [file dirname [info script]]/..]
source [file join $root model figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set samples 10
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# DECKS
# Each deck is the bench body after the corner's header and the cell
# netlist, so the block runs see the same models and extracted cells as the
# macro runs.
proc body {path} {
    set file [open $path]
    gets $file
    set text [read $file]
    close $file
    return $text
}

proc write_deck {name lines} {
    global dir
    set deck [file join $dir $name.sp]
    set file [open $deck w]
    puts $file "poise_rf model block run: $name"
    puts $file [join $lines \n]
    close $file
    return $deck
}

proc read_log {name} {
    global dir
    set file [open [file join $dir $name.log]]
    set text [read $file]
    close $file
    return $text
}

set common [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $cells"]
set spiceinit [open [file join $dir .spiceinit] w]
puts $spiceinit "set num_threads=1"
close $spiceinit
cd $dir

# READ PATH
# Written here and run with the offset samples below, because neither needs
# the other's figures.
set read_path_deck [write_deck read_path [concat $common [list [body [file join $root model read_path.sp]]]]]

# AMPLIFIER OFFSET
# Fixed seeds, one process each, because a run keeps its mismatch draw. The
# header is copied with mismatch on and the sample's seed. Ten seeds serve,
# where the sense_offset row takes thirty, because a 3 sigma offset of about
# 20 mV is crossed by the bitline in 10 to 20 ps, a tenth of a step or less.
set file [open $env(SIGNOFF_HEADER)]
set header [read $file]
close $file
if {![regsub {MC_MM_SWITCH=0} $header {MC_MM_SWITCH=1} header]
        || ![regexp {seed=[0-9]+} $header]} {
    puts stderr "model_bench: the header has no mismatch switch or seed"
    exit 1
}

# The samples run three at a time beside the read path deck, each in its own
# process on one thread.
set decks [list $read_path_deck]
for {set seed 1} {$seed <= $samples} {incr seed} {
    set sample_header [file join $dir header_$seed.spice]
    set file [open $sample_header w]
    puts -nonewline $file [regsub {seed=[0-9]+} $header seed=$seed]
    close $file
    lappend decks [write_deck offset_$seed [list ".include $sample_header" \
        ".include $env(SIGNOFF_NETLIST)" ".include $cells" \
        [body [file join $root benches sense_offset.sp]]]]
}
if {[catch {exec xargs -P 4 -n 1 sh -c {ngspice -b "$0" < /dev/null > "${0%.sp}.log" 2>&1} \
        << [join $decks \n]} message]} {
    puts stderr "model_bench: ngspice failed on the read path or an offset sample ($message)"
    exit 1
}
if {[catch {read_path_parameters [figures [read_log read_path]]} path]} {
    puts stderr "model_bench: $path"
    exit 1
}
set offsets {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    if {[catch {last_figure [figures [read_log offset_$seed]] offset_mv} offset]} {
        puts stderr "model_bench: no offset in sample $seed"
        exit 1
    }
    lappend offsets $offset
}
lassign [mean_sigma $offsets] offset_mean offset_sigma

# CORNER FILE
set corner_file [file join $dir corner.txt]
set file [open $corner_file w]
puts $file "# poise_rf model corner $env(SIGNOFF_CORNER) at $env(SIGNOFF_VDD) V, written by model/model_bench.tcl"
puts $file "delay_ns [dict get $path delay_ns]"
foreach key {wordline_ns slew_mv_per_ns sense_to_output_ns flag_ns} {
    puts $file [format "%s %.4f" $key [dict get $path $key]]
}
puts $file [format "offset_mean_mv %.4f" $offset_mean]
puts $file [format "offset_sigma_mv %.4f" $offset_sigma]
puts $file "seed 1"
close $file

# MODEL RUN
set model [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $model [file join $root model poise_rf_tb.sv] \
        [file join $root model poise_rf.sv] [file join $root rtl rf_cal.sv] 2>@1} message]} {
    puts stderr "model_bench: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $model +poise_rf_corner=$corner_file 2>@1} text]} {
    puts stderr "model_bench: the model run failed: $text"
    exit 1
}
set result [figures $text]
foreach key {cal_code applied_code t0_code bit_errors access_ns} {
    if {![dict exists $result $key]} {
        puts stderr "model_bench: the model printed no $key"
        exit 1
    }
}

# FIGURES
set delays [dict get $path delay_ns]
set output [dict get $path sense_to_output_ns]
set figures [dict create \
    d0_ns [lindex $delays 0] \
    step_ns [expr {([lindex $delays 15] - [lindex $delays 0]) / 15.0}] \
    wordline_ns [dict get $path wordline_ns] \
    slew_mv_per_ns [dict get $path slew_mv_per_ns] \
    sense_to_output_ns $output \
    flag_ns [dict get $path flag_ns] \
    offset_mean_mv $offset_mean \
    offset_sigma_mv $offset_sigma \
    access15_ns [expr {[lindex $delays 15] + $output}] \
    access0_ns [expr {[lindex $delays 0] + $output}]]
dict for {key value} $figures {
    puts [format "%s = %.4f" $key $value]
}
dict for {key value} $result {
    puts "$key = [lindex $value end]"
}
