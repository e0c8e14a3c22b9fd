# MACRO FIGURES
# Read access at code 15 (latest) and code 0 (earliest), delay_line clk to SAE
# plus SAE to data, from the model bench's block runs (access15_ns, access0_ns)
# of 2026-12-23: ss_cold at 1.62 V, ff_cold at 1.98 V
set read_latest_slow 3.68
set read_earliest_slow 1.24
set read_latest_fast 1.72
set read_earliest_fast 0.58

# The SAE flags rise once the port's output latches have the word, so they
# come later than the data: delay_line clk to SAE plus SAE to flag (flag_ns)
# from the model bench's block runs of the working tree of 2026-12-24, at the
# same corners and supplies.
set flag_latest_slow 4.12
set flag_earliest_slow 1.68
set flag_latest_fast 1.83
set flag_earliest_fast 0.69

# Least time before the rising edge for each output group, and clk to the
# latches' ck, from benches/controller_paths.sp at ss_cold and ff_cold
# (2026-12-23, the code driven by rf_code_buf). The code's figure is the
# latest change that still fires the sense enable within 5 ps of its time.
set address_slow 1.015
set write_slow -0.178
set code_slow 0.181
set select_slow 1.595
set ck_slow 0.635
set address_fast 0.471
set write_fast -0.067
set code_fast 0.118
set select_fast 0.749
set ck_fast 0.286

# The timing session names its one corner in timing_corner. The flow loads
# both corners at once, so there the later figure bounds setup and the
# earlier one bounds hold.
proc at_corner {slow fast side} {
    if {[info exists ::timing_corner]} {
        return [expr {$::timing_corner eq "slow" ? $slow : $fast}]
    }
    return [expr {$side eq "max" ? max($slow, $fast) : min($slow, $fast)}]
}

# CLOCK
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CLOCK UNCERTAINTY
# The chip's clock is budgeted 0.15 ns of peak period jitter (1.5% of the
# period, for a clock from an on-chip PLL), and every setup check carries
# it. Its duty cycle may be off by 0.25 ns either way (47.5 to 52.5%), 0.1 ns
# from the source and 0.15 ns from about four clkbuf stages of the chip's
# tree, because a clkbuf_4 of the kit falls 38 ps later than it rises at
# ss_n40C_1v60. The half-cycle paths carry both terms, 0.4 ns, and hold
# checks keep 0.05 ns for noise on the tree.
set clock_jitter 0.15
set duty_cycle_error 0.25
set half_cycle_uncertainty [expr {$clock_jitter + $duty_cycle_error}]
set_clock_uncertainty -setup $clock_jitter [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_uncertainty -setup -rise_from [get_clocks clk] -fall_to [get_clocks clk] $half_cycle_uncertainty
set_clock_uncertainty -setup -fall_from [get_clocks clk] -rise_to [get_clocks clk] $half_cycle_uncertainty

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Outputs see the macro's rf_buf input (1.6 fF) and 3 fF of wire, as in the
# controller_paths bench. The code drives rf_code_buf, whose input gates are
# four times wider.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_load 0.011 [get_ports {code[*]}]

# INPUTS
# The controller's clk is the macro's clk pin, from which the macro's figures
# count, so every budget is taken against the port and the tree's latency is
# timed as it is.
set read_ports [get_ports {rdata_a[*] rdata_b[*]}]
set_input_delay -clock clk -max [at_corner $read_latest_slow $read_latest_fast max] $read_ports
set_input_delay -clock clk -min [at_corner $read_earliest_slow $read_earliest_fast min] $read_ports
set flag_ports [get_ports {flag_a flag_b}]
set_input_delay -clock clk -max [at_corner $flag_latest_slow $flag_latest_fast max] $flag_ports
set_input_delay -clock clk -min [at_corner $flag_earliest_slow $flag_earliest_fast min] $flag_ports

# train is asynchronous and reaches only the synchroniser's first stage. Its
# wire is bounded, to keep that stage near the pin, and has no hold check.
set_input_delay -clock clk 0.0 [get_ports train]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports train]
set_false_path -hold -from [get_ports train]

# OUTPUTS
# The macro's latches and flip-flops close on ck, so an output has to hold
# until ck rises, which the path through rf_buf and rf_mux2 only makes
# easier. The code has to hold until the line has fired at code 15, which
# the read at code 15 bounds.
proc output_budget {ports slow fast hold_slow hold_fast} {
    set_output_delay -clock clk -max [at_corner $slow $fast max] $ports
    set_output_delay -clock clk -min [at_corner [expr {-$hold_slow}] [expr {-$hold_fast}] min] $ports
}
output_budget [get_ports {raddr_a[*] raddr_b[*]}] $address_slow $address_fast $ck_slow $ck_fast
output_budget [get_ports {waddr[*] wdata[*] wen}] $write_slow $write_fast $ck_slow $ck_fast
output_budget [get_ports busy] $select_slow $select_fast $ck_slow $ck_fast
output_budget [get_ports {code[*]}] $code_slow $code_fast $read_latest_slow $read_latest_fast

# threshold is read by the testbenches only. It is held to the next falling
# edge, where the controller registers it itself.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports {threshold[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {threshold[*]}]

# ready and failed are taken at a rising edge outside the macro, which keeps
# 1 ns of the low phase for its pin driver and the user's flip-flop.
output_budget [get_ports {ready failed}] 1.0 1.0 0.0 0.0
