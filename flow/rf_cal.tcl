# PLACES
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run $root/build/flow
}
set flow $env(FLOW_HOME)
set libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict create \
    slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib]
set results $run/results/sky130hd/rf_cal/base
set logs $run/logs/sky130hd/rf_cal/base
set reports $run/reports/sky130hd/rf_cal/base

proc fail {message} {
    puts stderr "rf_cal.tcl: $message"
    exit 1
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc read_file {path} {
    if {![file exists $path]} { fail "no $path" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} { fail "[file tail [lindex $args 0]] failed, see $log" }
}

# RUN FOLDER
foreach folder {results logs reports objects} { file delete -force $run/$folder }
file mkdir $run
file copy -force $root/flow/rf_cal.sdc $run/rf_cal.sdc

# The stock CTS step repairs nothing (SKIP_CTS_REPAIR_TIMING). Timing is
# repaired here instead, with the SDC read again so that the clock is
# propagated through the tree that has just been built.
write_file $run/post_cts.tcl {set ::clock_tree_built 1
read_sdc $::env(RF_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
}

# Ports get plain buffers, because the stock choice is a delay buffer, 0.38 ns
# at the slow corner on the read words' half-cycle path. Three- and
# four-input ORs and NORs are left out, because their stacked PMOS take 0.9
# to 1.5 ns at ss and -40 C in the compare that picks the next code. CTS
# builds only the gated net (core.clk) and clk drives the gate and the
# synchroniser from the pin, because the stock tree put 0.63 ns of buffers
# ahead of the gate, which every low-phase path to the macro pays.
write_file $run/config.mk "export DESIGN_NAME = rf_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/rf_cal.sv $root/rtl/rf_cal_core.sv $root/flow/rf_cal_gate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $run/rf_cal.sdc
export RF_CAL_SDC = $run/rf_cal.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = [dict get $liberty slow]
export FAST_LIB_FILES = [dict get $liberty fast]
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets core.clk
export POST_CTS_TCL = $run/post_cts.tcl

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export DONT_USE_CELLS = sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4*
export NUM_CORES = 1
"

# STOCK FLOW
run $run/flow.log make -C $flow DESIGN_CONFIG=$run/config.mk WORK_HOME=$run \
    RESULTS_DIR=$results LOG_DIR=$logs REPORTS_DIR=$reports \
    OBJECTS_DIR=$run/objects/sky130hd/rf_cal/base finish

# ROUTING VIOLATIONS
set route_drc 0
foreach line [split [read_file $reports/5_route_drc.rpt] \n] {
    if {[string match "violation type:*" [string trim $line]]} { incr route_drc }
}

# TIMING
# One openroad session for each corner, with that corner's Liberty alone.
set session {
    read_liberty $liberty
    read_db $results/6_final.odb
    read_spef $results/6_final.spef
    set ::timing_corner $corner
    set ::clock_tree_built 1
    read_sdc $sdc

    proc worst {args} {
        set slack ""
        foreach end [find_timing_paths -path_delay max -group_path_count 1 {*}$args] {
            set value [get_property $end slack]
            if {$slack eq "" || $value < $slack} { set slack $value }
        }
        if {$slack eq ""} { error "no path $args" }
        return $slack
    }

    sta::redirect_file_begin $checks
    check_setup -verbose
    sta::redirect_file_end

    sta::redirect_file_begin $report
    report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
    report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
    report_checks -path_delay max -from [get_ports {rdata_a[*] rdata_b[*] flag_a flag_b}] -digits 3
    report_checks -path_delay max -to [all_outputs] -digits 3
    sta::redirect_file_end

    puts "figure setup [worst_slack -max]"
    puts "figure hold [worst_slack -min]"
    puts "figure inputs [worst -from [get_ports {rdata_a[*] rdata_b[*] flag_a flag_b}]]"
    puts "figure outputs [worst -to [all_outputs]]"
    puts "figure antennas [check_antennas]"

    # The clock gate's enable is a low-phase path too, checked at the gate.
    set gates [get_cells -hierarchical -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
    if {[llength $gates] > 0} {
        puts "figure gating [worst -to [get_pins -of_objects $gates -filter {direction == input}]]"
    }
    puts "figure half_cycle_uncertainty $::half_cycle_uncertainty"
    puts "figure access15 [at_corner [expr {max($::read_latest_slow, $::flag_latest_slow)}] [expr {max($::read_latest_fast, $::flag_latest_fast)}] max]"

    # CELLS AND DIE AREA
    # Fill and tap cells are left out of the count.
    set block [ord::get_db_block]
    set cells 0
    set gates 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
        if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"} { incr gates }
    }
    puts "figure clock_gates $gates"
    set micron [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    puts "figure cells $cells"
    puts "figure area [expr {double([$die dx])*[$die dy]/$micron/$micron}]"
}

foreach corner {slow fast} {
    set script $run/timing_$corner.tcl
    write_file $script [join [list \
        [list set liberty [dict get $liberty $corner]] \
        [list set results $results] \
        [list set corner $corner] \
        [list set sdc $run/rf_cal.sdc] \
        [list set report $run/timing_$corner.rpt] \
        [list set checks $run/checks_$corner.rpt] \
        $session] \n]
    run $run/timing_$corner.log openroad -exit -no_init -threads 1 $script
    foreach {line name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} [read_file $run/timing_$corner.log]] {
        if {![string is double -strict $value]} { fail "$name at $corner is $value" }
        dict set figures $corner $name $value
    }
    if {![dict exists $figures $corner clock_gates] || [dict get $figures $corner clock_gates] != 1} {
        fail "the routed controller at $corner holds no single sky130_fd_sc_hd__dlclkp_1"
    }
    foreach name {setup hold inputs outputs gating antennas half_cycle_uncertainty access15 cells area} {
        if {![dict exists $figures $corner $name]} { fail "no $name figure at $corner" }
    }
    if {[string trim [read_file $run/checks_$corner.rpt]] ne ""} { fail "check_setup at $corner, see $run/checks_$corner.rpt" }
}

# POWER
# OpenSTA at the kit's tt Liberty with the power bench's activity: clk at
# 100 MHz, every rdata bit toggling every other cycle and each flag twice a
# cycle. While training the gated clock runs with clk. After training the
# gate's output is held still, which OpenSTA carries down the gated tree.
set power_session {
    read_liberty $liberty
    read_db $results/6_final.odb
    read_spef $results/6_final.spef
    set ::clock_tree_built 1
    read_sdc $sdc
    set_power_activity -input -activity 0
    set_power_activity -input_ports [get_ports {rdata_a[*] rdata_b[*]}] -activity 0.5 -duty 0.5
    set_power_activity -input_ports [get_ports {flag_a flag_b}] -activity 2.0 -duty 0.5

    sta::redirect_file_begin $report
    report_power -digits 4
    set training [lindex [sta::design_power [sta::cmd_scene]] 3]
    set gates [get_cells -hierarchical -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
    set_power_activity -pins [get_pins -of_objects $gates -filter {direction == output}] -activity 0 -duty 0
    report_power -digits 4
    set gated [lindex [sta::design_power [sta::cmd_scene]] 3]
    sta::redirect_file_end
    puts "figure training $training"
    puts "figure gated $gated"
}

set script $run/power_tt.tcl
write_file $script [join [list \
    [list set liberty $libs/sky130_fd_sc_hd__tt_025C_1v80.lib] \
    [list set results $results] \
    [list set sdc $run/rf_cal.sdc] \
    [list set report $run/power_tt.rpt] \
    $power_session] \n]
run $run/power_tt.log openroad -exit -no_init -threads 1 $script
foreach {line name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} [read_file $run/power_tt.log]] {
    if {![string is double -strict $value]} { fail "$name power is $value" }
    dict set power $name [expr {$value * 1e6}]
}
foreach name {training gated} {
    if {![dict exists $power $name]} { fail "no $name power, see $run/power_tt.log" }
}

# The gated figure keeps the free clock, the synchroniser and the read
# inputs, so it must lie above zero and below the training figure.
if {!([dict get $power gated] > 0 && [dict get $power gated] < [dict get $power training])} {
    fail "gated power [dict get $power gated] uW against [dict get $power training] uW while training"
}

# FIGURES
# A phase is long enough when the worst half-cycle path of that phase has no
# slack left. The slacks already take off the clock's half-cycle terms, so
# each minimum is the 5 ns phase less both, the phase that the paths need at
# the clk pin. The clock itself leaves at least 5 ns less those terms for the
# high phase, which must also cover the macro's access and flag at code 15.
set high 0.0
set low 0.0
set access 0.0
foreach corner {slow fast} {
    set terms [dict get $figures $corner half_cycle_uncertainty]
    set high [expr {max($high, 5.0 - [dict get $figures $corner inputs] - $terms)}]
    set low [expr {max($low, 5.0 - min([dict get $figures $corner outputs], [dict get $figures $corner gating]) - $terms)}]
    set access [expr {max($access, [dict get $figures $corner access15])}]
}
set training_high [expr {5.0 - [dict get $figures slow half_cycle_uncertainty]}]
puts "violations = [expr {$route_drc + [dict get $figures slow antennas]}]"
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures $corner setup]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures $corner hold]]
}
puts [format "high_phase_min_ns = %.3f" $high]
puts [format "low_phase_min_ns = %.3f" $low]
puts [format "training_high_ns = %.3f" $training_high]
puts [format "access15_ns = %.3f" $access]
puts [format "training_high_margin_ns = %.3f" [expr {$training_high - max($high, $access)}]]
puts "clock_gates = [dict get $figures slow clock_gates]"
puts "cells = [dict get $figures slow cells]"
puts [format "area_um2 = %.1f" [dict get $figures slow area]]
puts [format "controller_training_uw = %.1f" [dict get $power training]]
puts [format "controller_gated_uw = %.1f" [dict get $power gated]]
