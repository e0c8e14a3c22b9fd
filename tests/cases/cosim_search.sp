poise_rf calibration search in d_cosim against a behavioural array

.param vdd=1.8
.param period=10n
.param t0=5
.param t0_a={t0}
.param t0_b={t0}
.param tlong=17
.param tlong_a={tlong}
.param tlong_b={tlong}
.param failing_read=0
.param restart=0
.param shift={restart*22*period}

.csparam vdd={vdd}
.csparam period={period}
.csparam t0_a={t0_a}
.csparam t0_b={t0_b}
.csparam tlong_a={tlong_a}
.csparam tlong_b={tlong_b}
.csparam failing_read={failing_read}
.csparam restart={restart}
.csparam train_seen={6.5*period+shift}
.csparam stop={24*period+shift}
.csparam sample={23.5*period+shift}
.csparam last_search_edge={19*period+shift}

* CLOCK AND TRAIN
* Train falls inside the fifth high phase. The synchroniser passes it on at
* the falling edge at 5.5 periods, so the search first sees it low at 6.5.
* A restart raises train again over two falling edges once the gated clock
* has stopped, and everything after it moves by 22 periods.
vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vtrain train 0 pwl(0 {vdd} {4.2*period} {vdd} {4.2*period+100p} 0
+ {24.2*period} 0 {24.2*period+100p} {restart*vdd}
+ {26.2*period} {restart*vdd} {26.2*period+100p} 0)

* SYNCHRONISER AND CLOCK GATE
* Stand-ins for the kit cells that surround the search in the macro: two
* flip-flops on the falling edge, and a latch open while clk is low ANDed
* with clk.
ameta d_train ~d_clk null null d_meta null sync_flop
async d_meta ~d_clk null null d_sync null sync_flop
agate_latch d_clock_enable ~d_clk null null d_enable_latched null gate_latch
agate [d_clk d_enable_latched] d_gclk gate_and
.model sync_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=1)
.model gate_latch d_dlatch(data_delay=100p enable_delay=100p set_delay=100p
+ reset_delay=100p ic=1)
.model gate_and d_and(rise_delay=100p fall_delay=100p)
agclk_out [d_gclk] [gclk] dac_cal

* SEARCH
* d_cosim takes each node list MSB first, so flag_b and clock_enable lead.
aadc_cal [flag_b flag_a rdata_b15 rdata_b14 rdata_b13 rdata_b12 rdata_b11
+ rdata_b10 rdata_b9 rdata_b8 rdata_b7 rdata_b6 rdata_b5 rdata_b4 rdata_b3
+ rdata_b2 rdata_b1 rdata_b0 rdata_a15 rdata_a14 rdata_a13 rdata_a12 rdata_a11
+ rdata_a10 rdata_a9 rdata_a8 rdata_a7 rdata_a6 rdata_a5 rdata_a4 rdata_a3
+ rdata_a2 rdata_a1 rdata_a0 train clk]
+ [d_flag_b d_flag_a d_rdata_b15 d_rdata_b14 d_rdata_b13 d_rdata_b12
+ d_rdata_b11 d_rdata_b10 d_rdata_b9 d_rdata_b8 d_rdata_b7 d_rdata_b6
+ d_rdata_b5 d_rdata_b4 d_rdata_b3 d_rdata_b2 d_rdata_b1 d_rdata_b0
+ d_rdata_a15 d_rdata_a14 d_rdata_a13 d_rdata_a12 d_rdata_a11 d_rdata_a10
+ d_rdata_a9 d_rdata_a8 d_rdata_a7 d_rdata_a6 d_rdata_a5 d_rdata_a4 d_rdata_a3
+ d_rdata_a2 d_rdata_a1 d_rdata_a0 d_train d_clk] adc_cal
acal [d_flag_b d_flag_a d_rdata_b15 d_rdata_b14 d_rdata_b13 d_rdata_b12
+ d_rdata_b11 d_rdata_b10 d_rdata_b9 d_rdata_b8 d_rdata_b7 d_rdata_b6
+ d_rdata_b5 d_rdata_b4 d_rdata_b3 d_rdata_b2 d_rdata_b1 d_rdata_b0
+ d_rdata_a15 d_rdata_a14 d_rdata_a13 d_rdata_a12 d_rdata_a11 d_rdata_a10
+ d_rdata_a9 d_rdata_a8 d_rdata_a7 d_rdata_a6 d_rdata_a5 d_rdata_a4 d_rdata_a3
+ d_rdata_a2 d_rdata_a1 d_rdata_a0 d_sync d_gclk]
+ [d_clock_enable d_failed d_ready d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_code3
+ d_code2 d_code1 d_code0 d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11
+ d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1
+ d_wdata0 d_waddr3 d_waddr2 d_waddr1 d_waddr0 d_raddr_b3 d_raddr_b2
+ d_raddr_b1 d_raddr_b0 d_raddr_a3 d_raddr_a2 d_raddr_a1 d_raddr_a0 d_wen
+ d_busy] rf_cal
adac_cal [d_clock_enable d_failed d_ready d_thr4 d_thr3 d_thr2 d_thr1 d_thr0
+ d_code3 d_code2 d_code1 d_code0 d_wdata15 d_wdata14 d_wdata13 d_wdata12
+ d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1
+ d_wdata0 d_waddr3 d_waddr2 d_waddr1 d_waddr0 d_raddr_b3 d_raddr_b2
+ d_raddr_b1 d_raddr_b0 d_raddr_a3 d_raddr_a2 d_raddr_a1 d_raddr_a0 d_wen
+ d_busy]
+ [clock_enable failed ready thr4 thr3 thr2 thr1 thr0 code3 code2 code1 code0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4
+ wdata3 wdata2 wdata1 wdata0 waddr3 waddr2 waddr1 waddr0 raddr_b3 raddr_b2
+ raddr_b1 raddr_b0 raddr_a3 raddr_a2 raddr_a1 raddr_a0 wen busy] dac_cal

* The library path is relative to build/cosim, where make cosim-test runs.
.model rf_cal d_cosim(simulation="../rtl/rf_cal_cosim.so" delay=100p)
.model adc_cal adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=100p fall_delay=100p)
.model dac_cal dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ARRAY
xarray clk wen waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4
+ wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14
+ wdata15 raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2
+ raddr_b3 code0 code1 code2 code3 rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4
+ rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12
+ rdata_a13 rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4
+ rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12
+ rdata_b13 rdata_b14 rdata_b15 flag_a flag_b
+ array_standin t0_a={t0_a} t0_b={t0_b} tlong_a={tlong_a} tlong_b={tlong_b}
+ failing_read={failing_read}

.subckt array_standin clk wen waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2
+ wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12
+ wdata13 wdata14 wdata15 raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1
+ raddr_b2 raddr_b3 code0 code1 code2 code3 rdata_a0 rdata_a1 rdata_a2 rdata_a3
+ rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11
+ rdata_a12 rdata_a13 rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3
+ rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11
+ rdata_b12 rdata_b13 rdata_b14 rdata_b15 flag_a flag_b
+ t0_a=16 t0_b=16 tlong_a=17 tlong_b=17 failing_read=0

* CODE WINDOW
bcode value 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bfire_a fire_a 0 v = v(value) < {tlong_a-0.5} ? {vdd} : 0
bfire_b fire_b 0 v = v(value) < {tlong_b-0.5} ? {vdd} : 0
bsense_a sense_a 0 v = v(value) > {t0_a-0.5} && v(fire_a) > {vdd/2}
+ ? {vdd} : 0
bsense_b sense_b 0 v = v(value) > {t0_b-0.5} && v(fire_b) > {vdd/2}
+ ? {vdd} : 0

* ADDRESS SELECT
* A read with a failing code is sent to the unwritten upper half, which
* returns 0000 on port A and FFFF on port B. A failing_read of 1 or 2 limits
* the failure to the straight or the crossed read of each trial.
bweak weak 0 v = {failing_read} == 0
+ || {failing_read} == 1 && v(raddr_a0) > {vdd/2}
+ || {failing_read} == 2 && v(raddr_a0) < {vdd/2} ? {vdd} : 0
bstale_a stale_a 0 v = v(wen) < {vdd/2} && v(weak) > {vdd/2}
+ && v(sense_a) < {vdd/2} ? {vdd} : 0
bstale_b stale_b 0 v = v(wen) < {vdd/2} && v(weak) > {vdd/2}
+ && v(sense_b) < {vdd/2} ? {vdd} : 0
baddr_a0 addr_a0 0 v = v(wen) > {vdd/2} ? v(waddr0) : v(raddr_a0)
baddr_a1 addr_a1 0 v = v(wen) > {vdd/2} ? v(waddr1) : v(raddr_a1)
baddr_a2 addr_a2 0 v = v(wen) > {vdd/2} ? v(waddr2) : v(raddr_a2)
baddr_a3 addr_a3 0 v = v(wen) > {vdd/2} ? v(waddr3) : v(raddr_a3)
baddr_b0 addr_b0 0 v = v(wen) > {vdd/2} ? v(waddr0) : v(raddr_b0)
baddr_b1 addr_b1 0 v = v(wen) > {vdd/2} ? v(waddr1) : v(raddr_b1)
baddr_b2 addr_b2 0 v = v(wen) > {vdd/2} ? v(waddr2) : v(raddr_b2)
baddr_b3 addr_b3 0 v = v(wen) > {vdd/2} ? v(waddr3) : v(raddr_b3)

* STORAGE
aadc [clk wen addr_a0 addr_a1 addr_a2 addr_a3 addr_b0 addr_b1 addr_b2 addr_b3
+ stale_a stale_b fire_a fire_b wdata0 wdata1 wdata2 wdata3 wdata4 wdata5
+ wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15]
+ [d_clk d_wen d_addr_a0 d_addr_a1 d_addr_a2 d_addr_a3 d_addr_b0 d_addr_b1
+ d_addr_b2 d_addr_b3 d_stale_a d_stale_b d_fire_a d_fire_b d_wdata0 d_wdata1
+ d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7 d_wdata8 d_wdata9
+ d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14 d_wdata15] adc_array
awrite [d_clk d_wen] d_write write_gate
aselect d_select select
aram_a [d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6
+ d_wdata7 d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14
+ d_wdata15]
+ [d_rdata_a0 d_rdata_a1 d_rdata_a2 d_rdata_a3 d_rdata_a4 d_rdata_a5
+ d_rdata_a6 d_rdata_a7 d_rdata_a8 d_rdata_a9 d_rdata_a10 d_rdata_a11
+ d_rdata_a12 d_rdata_a13 d_rdata_a14 d_rdata_a15]
+ [d_addr_a0 d_addr_a1 d_addr_a2 d_addr_a3 d_stale_a] d_write [d_select]
+ ram_zero
aram_b [d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6
+ d_wdata7 d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14
+ d_wdata15]
+ [d_rdata_b0 d_rdata_b1 d_rdata_b2 d_rdata_b3 d_rdata_b4 d_rdata_b5
+ d_rdata_b6 d_rdata_b7 d_rdata_b8 d_rdata_b9 d_rdata_b10 d_rdata_b11
+ d_rdata_b12 d_rdata_b13 d_rdata_b14 d_rdata_b15]
+ [d_addr_b0 d_addr_b1 d_addr_b2 d_addr_b3 d_stale_b] d_write [d_select]
+ ram_one

* SENSE FLAGS
* Both flags drop for 1 ns after every rising clock edge and come back only
* while the code fires the sense amplifiers inside the cycle.
aclk_late d_clk d_clk_late flag_delay
aclear [d_clk ~d_clk_late] d_clear flag_gate
aflag_a [d_fire_a ~d_clear] d_flag_a flag_gate
aflag_b [d_fire_b ~d_clear] d_flag_b flag_gate
adac [d_rdata_a0 d_rdata_a1 d_rdata_a2 d_rdata_a3 d_rdata_a4 d_rdata_a5
+ d_rdata_a6 d_rdata_a7 d_rdata_a8 d_rdata_a9 d_rdata_a10 d_rdata_a11
+ d_rdata_a12 d_rdata_a13 d_rdata_a14 d_rdata_a15 d_rdata_b0 d_rdata_b1
+ d_rdata_b2 d_rdata_b3 d_rdata_b4 d_rdata_b5 d_rdata_b6 d_rdata_b7 d_rdata_b8
+ d_rdata_b9 d_rdata_b10 d_rdata_b11 d_rdata_b12 d_rdata_b13 d_rdata_b14
+ d_rdata_b15 d_flag_a d_flag_b]
+ [rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7
+ rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14
+ rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6
+ rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14
+ rdata_b15 flag_a flag_b] dac_array

.model adc_array adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=100p fall_delay=100p)
.model dac_array dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model write_gate d_and(rise_delay=100p fall_delay=100p)
.model select d_pullup(load=0)
.model ram_zero d_ram(select_value=1 ic=0 read_delay=500p)
.model ram_one d_ram(select_value=1 ic=1 read_delay=500p)
.model flag_delay d_buffer(rise_delay=1n fall_delay=1n)
.model flag_gate d_and(rise_delay=100p fall_delay=100p)
.ends

* RESULT DECODE
bthr_value thr_value 0 v = (16*v(thr4) + 8*v(thr3) + 4*v(thr2) + 2*v(thr1) +
+ v(thr0)) / {vdd}
bcode_value code_value 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) +
+ v(code0)) / {vdd}

.control
* CASE SELECTION
if $?t0
  alterparam t0 = $t0
end
if $?t0_a
  alterparam t0_a = $t0_a
end
if $?t0_b
  alterparam t0_b = $t0_b
end
if $?tlong
  alterparam tlong = $tlong
end
if $?tlong_a
  alterparam tlong_a = $tlong_a
end
if $?tlong_b
  alterparam tlong_b = $tlong_b
end
if $?failing_read
  alterparam failing_read = $failing_read
end
if $?restart
  alterparam restart = $restart
end
reset

tran 50p $&stop

* RESULT
let half = vdd / 2
let threshold_level = 0
let code_level = 0
let ready_level = 0
let failed_level = 0
let enable_level = 0
let busy_fall = 0
let gclk_rise = 0
meas tran threshold_level find v(thr_value) at=$&sample
meas tran code_level find v(code_value) at=$&sample
meas tran ready_level find v(ready) at=$&sample
meas tran failed_level find v(failed) at=$&sample
meas tran enable_level find v(clock_enable) at=$&sample
meas tran busy_fall when v(busy)=$&half fall=last
meas tran gclk_rise when v(gclk)=$&half rise=last
let threshold = floor(threshold_level + 0.5)
let code = floor(code_level + 0.5)
let ready = ready_level gt half
let failed = failed_level gt half
let clock_enable = enable_level gt half
let training_cycles = floor((busy_fall - train_seen) / period + 0.5)
let gated_after = floor((gclk_rise - last_search_edge) / period + 0.5)

* EXPECTED RESULT
* The search must end on the lowest code that reads clean or late, kept
* within 1 to 16. The confirming reads at the applied code then pass if that
* code reads right on both ports and is not late on either.
compose clean_from values $&t0_a $&t0_b
let clean = vecmax(clean_from)
compose limits values $&clean $&tlong_a $&tlong_b 16
let lowest = vecmin(limits)
let expect_threshold = lowest + (lowest lt 1)
let expect_code = expect_threshold + 1
let expect_code = expect_code - (expect_code gt 15) * (expect_code - 15)
compose late_from values $&tlong_a $&tlong_b
let expect_ready = expect_threshold le 15 and expect_code ge clean
let expect_ready = expect_ready and expect_code lt vecmin(late_from)

echo "t0_a = $&t0_a"
echo "t0_b = $&t0_b"
echo "tlong_a = $&tlong_a"
echo "tlong_b = $&tlong_b"
echo "failing_read = $&failing_read"
echo "restart = $&restart"
echo "threshold = $&threshold"
echo "code = $&code"
echo "ready = $&ready"
echo "failed = $&failed"
echo "clock_enable = $&clock_enable"
echo "training_cycles = $&training_cycles"
echo "gated_after = $&gated_after"
let search_ok = threshold eq expect_threshold and code eq expect_code
let status_ok = ready eq expect_ready and failed eq (1 - expect_ready)
let timing_ok = training_cycles eq 12 and clock_enable eq 0 and gated_after eq 0
if search_ok and status_ok and timing_ok
  echo "PASS cosim_search"
  quit 0
else
  echo "FAIL cosim_search"
  echo "expect_threshold = $&expect_threshold"
  echo "expect_code = $&expect_code"
  echo "expect_ready = $&expect_ready"
  quit 1
end
.endc

.end
