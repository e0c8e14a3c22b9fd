#!/usr/bin/env tclsh

set root [file normalize [file dirname [info script]]/..]
source [file join $root model figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set samples 10
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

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

proc write_deck {name header body} {
    global dir env cells
    set deck [file join $dir $name.sp]
    write_text $deck [join [list "poise_rf model block run: $name" ".include $header" \
        ".include $env(SIGNOFF_NETLIST)" ".include $cells" $body] \n]
    return $deck
}

proc read_log {name} {
    global dir
    return [read_text [file join $dir $name.log]]
}

# START-UP FILE
# ngspice reads the .spiceinit of the folder it runs in before the one that
# sign-off names, so the block runs take a copy of sign-off's own: the same
# compatibility mode, model check and [spice] init lines as the macro runs.
# Without it a read path deck was read in 90 s where it takes 8 s, and ran
# under another compatibility mode than the macro.
if {![info exists env(SPICE_USERINIT_DIR)]} {
    fail "SPICE_USERINIT_DIR is not set"
}
set startup [file join $env(SPICE_USERINIT_DIR) .spiceinit]
if {[catch {read_text $startup} startup_text]} {
    fail "sign-off's start-up file can't be read: $startup_text"
}
write_text [file join $dir .spiceinit] "$startup_text\nset num_threads=1\n"
cd $dir

# SUPPLIES
# The bench runs at the supply it was started at, for the access rows, and
# again at the corner's own supply, for chip-level checks such as hold at the
# fast corner. A corner whose own supply is the same runs once.
set header [read_text $env(SIGNOFF_HEADER)]
if {[catch {
    set bench_vdd [header_supply $header]
    set conditions [corner_conditions [read_text [file join $root signoff poise_rf.limits.toml]] $corner]
} message]} {
    fail $message
}
set own_vdd [dict get $conditions vdd]
set supplies [list bench $bench_vdd]
if {abs($own_vdd - $bench_vdd) > 1e-6} {
    lappend supplies own $own_vdd
}
if {![regsub {MC_MM_SWITCH=0} $header {MC_MM_SWITCH=1} mismatch_header]
        || ![regexp {seed=[0-9]+} $header]} {
    fail "the header has no mismatch switch or seed"
}

# BATCH
# The read paths go first, because they are the longest, and the offset
# samples fill the other processes beside them. Offsets take fixed seeds, one
# process each, because a run keeps its mismatch draw. Ten seeds serve, where
# the sense_offset row takes thirty, because a 3 sigma offset of about 20 mV
# is crossed by the bitline in 10 to 20 ps, a tenth of a step or less. The
# offset without mismatch is the header's own run.
#
# The decks at the corner's own supply carry _own, and so does the read
# path's waveform file, because both read paths run in this folder.
set read_path [body [file join $root model read_path.sp]]
set sense_offset [body [file join $root benches sense_offset.sp]]
set read_decks {}
set offset_decks {}
foreach {supply vdd} $supplies {
    set suffix [expr {$supply eq "own" ? "_own" : ""}]
    set supply_header [file join $dir header$suffix.spice]
    write_text $supply_header [header_at_supply $header $vdd]
    lappend read_decks [write_deck read_path$suffix $supply_header \
        [string map [list "wrdata read_wave.txt" "wrdata read_wave$suffix.txt"] $read_path]]
    lappend offset_decks [write_deck offset${suffix}_nominal $supply_header $sense_offset]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set sample_header [file join $dir header${suffix}_$seed.spice]
        write_text $sample_header [header_at_supply \
            [regsub {seed=[0-9]+} $mismatch_header seed=$seed] $vdd]
        lappend offset_decks [write_deck offset${suffix}_$seed $sample_header $sense_offset]
    }
}
if {[catch {exec xargs -P 4 -n 1 sh -c {ngspice -b "$0" < /dev/null > "${0%.sp}.log" 2>&1} \
        << [join [concat $read_decks $offset_decks] \n]} message]} {
    fail "ngspice failed on a read path or an offset sample ($message)"
}

# PIN TIMING
# benches/controller_paths.sp runs the macro's control block for 30 minutes
# or more at one corner, too long for this bench, so its address settling,
# write capture and internal clock come from recorded runs on the working
# tree of 2026-12-24: the deck itself at each corner's own supply, and at
# 1.62 V for tt and ff_cold a copy without its code setup search, which the
# model does not use, and with seven capture trials a direction (27 ps). A
# corner or supply without a run takes the widest window of those recorded.
# corner, supply (V), address settling, write setup, internal clock (ns)
set pin_runs {
    tt      1.80 0.643 -0.106 0.416
    fs_cold 1.62 0.772 -0.173 0.549
    ss_cold 1.62 1.015 -0.229 0.686
    ff_cold 1.98 0.470 -0.070 0.288
    sf_hot  1.62 0.736 -0.106 0.464
    tt      1.62 0.770 -0.132 0.521
    ff_cold 1.62 0.668 -0.104 0.435
}

# CORNER FILES
# corner.txt is at the bench's supply and corner_own.txt at the corner's own,
# a copy where the two are the same.
set results [dict create]
foreach {supply vdd} $supplies {
    set suffix [expr {$supply eq "own" ? "_own" : ""}]
    if {[catch {read_path_parameters [figures [read_log read_path$suffix]]} path]} {
        fail "read path at $vdd V: $path"
    }
    if {[catch {last_figure [figures [read_log offset${suffix}_nominal]] offset_mv} nominal]} {
        fail "no offset without mismatch at $vdd V"
    }
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        if {[catch {last_figure [figures [read_log offset${suffix}_$seed]] offset_mv} offset]} {
            fail "no offset in sample $seed at $vdd V"
        }
        lappend offsets $offset
    }
    lassign [mean_sigma $offsets] mean sigma

    set comments [list \
        "poise_rf model corner $corner at $vdd V and $env(SIGNOFF_TEMP) C, written by model/model_bench.tcl"]
    if {[dict get $path output_basis] ne "80 mV"} {
        lappend comments "Fewer than two reads split 80 mV, so the output and flag delays come from the reads with the largest split, at codes [join [dict get $path output_codes] { and }] (READ PATH in model/figures.tcl)."
        puts stderr "model_bench: read path at $vdd V: fewer than two reads split 80 mV; output and flag delays from codes [join [dict get $path output_codes] { and }]"
    }
    if {[catch {pin_record $pin_runs $corner $vdd} timing]} {
        if {[catch {widest_window $pin_runs} timing]} {
            fail $timing
        }
        lappend comments "No controller paths run was recorded at $corner and $vdd V, so setup and hold are the widest of those recorded (PIN TIMING in model/model_bench.tcl)."
    } else {
        lappend comments "Setup and hold come from the recorded controller paths run at $corner and $vdd V (PIN TIMING in model/model_bench.tcl)."
    }
    dict set results $supply [dict create path $path nominal $nominal mean $mean sigma $sigma \
        text [corner_text $comments $path $nominal $mean $sigma $timing]]
}
write_text [file join $dir corner.txt] [dict get $results bench text]
if {[dict exists $results own]} {
    write_text [file join $dir corner_own.txt] [dict get $results own text]
} else {
    write_text [file join $dir corner_own.txt] [dict get $results bench text]
}

# MODEL RUNS
set sources [list [file join $root model poise_rf_tb.sv] [file join $root model poise_rf.sv]]
foreach source [lsort [glob -directory [file join $root rtl] rf_cal*.sv]] {
    if {[file tail $source] ne "rf_cal_cosim.sv"} {
        lappend sources $source
    }
}
set model [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $model {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set required {cal_code applied_code t0_code bit_errors access_ns split_mv train_ready train_failed}
set models [dict create]
foreach {name file} {bench corner.txt own corner_own.txt} {
    if {[catch {exec vvp -n $model +poise_rf_corner=[file join $dir $file] 2>@1} text]} {
        fail "the model run on $file failed: $text"
    }
    set found [figures $text]
    foreach key $required {
        if {![dict exists $found $key]} {
            fail "the model printed no $key on $file"
        }
    }
    dict set models $name $found
}

# FIGURES
# The figures at the bench's supply keep their names, for the rows, and
# those at the corner's own supply carry own_.
set bench [dict get $results bench]
set delays [dict get $bench path delay_ns]
set output [dict get $bench path sense_to_output_ns]
set figures [dict create \
    d0_ns [lindex $delays 0] \
    step_ns [expr {([lindex $delays 15] - [lindex $delays 0]) / 15.0}] \
    wordline_ns [dict get $bench path wordline_ns] \
    slew_mv_per_ns [dict get $bench path slew_mv_per_ns] \
    sense_to_output_ns $output \
    flag_ns [dict get $bench path flag_ns] \
    offset_mv [dict get $bench nominal] \
    offset_mean_mv [dict get $bench mean] \
    offset_sigma_mv [dict get $bench sigma] \
    access15_ns [expr {[lindex $delays 15] + $output}] \
    access0_ns [expr {[lindex $delays 0] + $output}]]
set own_supply [expr {[dict exists $results own] ? "own" : "bench"}]
set own [dict get $results $own_supply]
set own_delays [dict get $own path delay_ns]
set own_output [dict get $own path sense_to_output_ns]
dict set figures own_vdd $own_vdd
dict set figures own_d0_ns [lindex $own_delays 0]
dict set figures own_sense_to_output_ns $own_output
dict set figures own_flag_ns [dict get $own path flag_ns]
dict set figures own_offset_mv [dict get $own nominal]
dict set figures own_access15_ns [expr {[lindex $own_delays 15] + $own_output}]
dict set figures own_access0_ns [expr {[lindex $own_delays 0] + $own_output}]
dict for {key value} $figures {
    puts [format "%s = %.4f" $key $value]
}
foreach data {one zero} {
    for {set code 0} {$code < 16} {incr code} {
        puts [format "path_split_%s_mv_%d = %.4f" $data $code \
            [lindex [dict get $bench path split_${data}_mv] $code]]
    }
}
dict for {key value} [dict get $models bench] {
    puts "$key = [lindex $value end]"
}
dict for {key value} [dict get $models own] {
    puts "own_$key = [lindex $value end]"
}
