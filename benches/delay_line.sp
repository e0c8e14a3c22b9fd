poise_rf delay line bench: delay at all 16 codes, DNL, bias current and tracking of the bitline

.param period=10n

* SUPPLY
vsource vpwr 0 {vdd}
vbias_supply vbias 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
* The macro's 10 ns period: code 15 fires 3.16 ns after clk at ss_cold (CI
* run at commit 2f20ab4), inside the 5 ns high phase, so the whole curve is
* measured. At 9 ns the shorter low phase moved the DNL at ss_cold from 0.216
* to 0.235 LSB (one-off run, 2026-12-24), so the line is not run faster than
* the macro's clock.
vclock clock_in 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xbuf_clk clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* CODE
* Code k is applied 1 ns after the falling edge that precedes rising edge k,
* as the controller does, and reaches the tree through the macro's buffers.
vcode0 code0_s 0 pwl(0 0 {1*period+1n} 0 {1*period+1.1n} {vdd} {2*period+1n} {vdd}
+ {2*period+1.1n} 0 {3*period+1n} 0 {3*period+1.1n} {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0
+ {5*period+1n} 0 {5*period+1.1n} {vdd} {6*period+1n} {vdd} {6*period+1.1n} 0 {7*period+1n} 0
+ {7*period+1.1n} {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0 {9*period+1n} 0 {9*period+1.1n}
+ {vdd} {10*period+1n} {vdd} {10*period+1.1n} 0 {11*period+1n} 0 {11*period+1.1n} {vdd}
+ {12*period+1n} {vdd} {12*period+1.1n} 0 {13*period+1n} 0 {13*period+1.1n} {vdd} {14*period+1n}
+ {vdd} {14*period+1.1n} 0 {15*period+1n} 0 {15*period+1.1n} {vdd})
vcode1 code1_s 0 pwl(0 0 {2*period+1n} 0 {2*period+1.1n} {vdd} {4*period+1n} {vdd}
+ {4*period+1.1n} 0 {6*period+1n} 0 {6*period+1.1n} {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0
+ {10*period+1n} 0 {10*period+1.1n} {vdd} {12*period+1n} {vdd} {12*period+1.1n} 0 {14*period+1n}
+ 0 {14*period+1.1n} {vdd})
vcode2 code2_s 0 pwl(0 0 {4*period+1n} 0 {4*period+1.1n} {vdd} {8*period+1n} {vdd}
+ {8*period+1.1n} 0 {12*period+1n} 0 {12*period+1.1n} {vdd})
vcode3 code3_s 0 pwl(0 0 {8*period+1n} 0 {8*period+1.1n} {vdd})
xbuf_code0 code0_s c0 cb0 vpwr 0 rf_code_buf
xbuf_code1 code1_s c1 cb1 vpwr 0 rf_code_buf
xbuf_code2 code2_s c2 cb2 vpwr 0 rf_code_buf
xbuf_code3 code3_s c3 cb3 vpwr 0 rf_code_buf
* the other line's tree on the same code wires
xother_code0 c0 cb0 vpwr 0 code_load
xother_code1 c1 cb1 vpwr 0 code_load
xother_code2 c2 cb2 vpwr 0 code_load
xother_code3 c3 cb3 vpwr 0 code_load
.subckt code_load c cb vpwr vgnd
cgate_c c vgnd 12f
cgate_cb cb vgnd 12f
.ends

* LINE
xbias vbp vbias 0 rf_bias
xdl clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae saeb
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 vpwr 0 rf_delay_line

* SAE LOAD
* 16 sense amplifiers on balanced inputs, the flag and the read clock gate
xsa0 vpwr vpwr sl0 o0 ob0 vpwr 0 rf_sense_amp
xsa1 vpwr vpwr sl1 o1 ob1 vpwr 0 rf_sense_amp
xsa2 vpwr vpwr sl2 o2 ob2 vpwr 0 rf_sense_amp
xsa3 vpwr vpwr sl3 o3 ob3 vpwr 0 rf_sense_amp
xsa4 vpwr vpwr sl4 o4 ob4 vpwr 0 rf_sense_amp
xsa5 vpwr vpwr sl5 o5 ob5 vpwr 0 rf_sense_amp
xsa6 vpwr vpwr sl6 o6 ob6 vpwr 0 rf_sense_amp
xsa7 vpwr vpwr sl7 o7 ob7 vpwr 0 rf_sense_amp
xsa8 vpwr vpwr sl8 o8 ob8 vpwr 0 rf_sense_amp
xsa9 vpwr vpwr sl9 o9 ob9 vpwr 0 rf_sense_amp
xsa10 vpwr vpwr sl10 o10 ob10 vpwr 0 rf_sense_amp
xsa11 vpwr vpwr sl11 o11 ob11 vpwr 0 rf_sense_amp
xsa12 vpwr vpwr sl12 o12 ob12 vpwr 0 rf_sense_amp
xsa13 vpwr vpwr sl13 o13 ob13 vpwr 0 rf_sense_amp
xsa14 vpwr vpwr sl14 o14 ob14 vpwr 0 rf_sense_amp
xsa15 vpwr vpwr sl15 o15 ob15 vpwr 0 rf_sense_amp
xflag sae clk done flag vpwr 0 rf_sae_flag
xdone0 o0 ob0 done 0 rf_done_stack
xdone1 o1 ob1 done 0 rf_done_stack
xdone2 o2 ob2 done 0 rf_done_stack
xdone3 o3 ob3 done 0 rf_done_stack
xdone4 o4 ob4 done 0 rf_done_stack
xdone5 o5 ob5 done 0 rf_done_stack
xdone6 o6 ob6 done 0 rf_done_stack
xdone7 o7 ob7 done 0 rf_done_stack
xdone8 o8 ob8 done 0 rf_done_stack
xdone9 o9 ob9 done 0 rf_done_stack
xdone10 o10 ob10 done 0 rf_done_stack
xdone11 o11 ob11 done 0 rf_done_stack
xdone12 o12 ob12 done 0 rf_done_stack
xdone13 o13 ob13 done 0 rf_done_stack
xdone14 o14 ob14 done 0 rf_done_stack
xdone15 o15 ob15 done 0 rf_done_stack
cw_done done 0 9f
xrclk clk saeb vbp rclk vpwr 0 rf_wl_delay
cw_rclk rclk 0 15f

* BITLINE
* One column of port A with its cell 0 read by a wordline that rises with
* clk, to compare the step with the time the bitline takes to split 80 mV.
xword vpwr vpwr clk_late word vpwr 0 rf_wordline
xclk_late clk clk_late vpwr 0 slow_edge
.subckt slow_edge a y vpwr vgnd
xn1 m a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y m vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y m vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
cw_word word 0 12f
xcell0 0 wbl wblb word rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell1 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell2 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell3 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell4 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell5 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell6 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell7 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell8 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell9 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell10 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell11 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell12 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell13 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell14 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell15 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xprecharge clk rbl rblb vpwr rf_precharge
xsense rbl rblb 0 so sob vpwr 0 rf_sense_amp
cw_rbl rbl 0 7.4f
cw_rblb rblb 0 7.4f
cw_wbl wbl 0 8f
cw_wblb wblb 0 8f
cw_rbl_b rbl_b 0 8f
cw_rblb_b rblb_b 0 8f
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0

.option chgtol=2e-16
.csparam vhalf={vdd/2}
.csparam clock_period={period}
.csparam stop_time={16.5*period}
.save clk sae rbl rblb word i(vbias_supply)
.save xdl.t1 xdl.t2 xdl.t3 xdl.t4 xdl.t5 xdl.t6 xdl.t7
.save xdl.t8 xdl.t9 xdl.t10 xdl.t11 xdl.t12 xdl.t13 xdl.t14 xdl.t15

.control
tran 10p $&stop_time 0 100p

* BIAS
meas tran bias_current avg i(vbias_supply) from=2n to=4n
let bias_ua = -bias_current*1e6

* DELAY AT EACH CODE
let delay = vector(16)
let k = 0
while k lt 16
  let start = (k + 0.5)*clock_period - 1e-9
  meas tran clock_rise when v(clk)=$&vhalf rise=1 td=$&start
  meas tran sense_rise when v(sae)=$&vhalf rise=1 td=$&clock_rise
  let delay[k] = sense_rise - clock_rise
  let k = k + 1
end

* STEPS
let step_mean = (delay[15] - delay[0])/15
let dnl = 0
let monotonic = 1
let k = 1
while k lt 16
  let step = delay[k] - delay[k-1]
  let error = abs(step/step_mean - 1)
  let dnl = dnl + (error - dnl)*(error gt dnl)
  let monotonic = monotonic*(step gt 0)
  let k = k + 1
end

* BITLINE SPLIT TIME
let split = v(rbl) - v(rblb)
meas tran word_rise when v(word)=$&vhalf rise=1
meas tran split_80 when split=0.08 rise=1 td=$&word_rise
let t80 = split_80 - word_rise

let d0_ns = delay[0]*1e9
let d15_ns = delay[15]*1e9
let step_ns = step_mean*1e9
let t80_ns = t80*1e9
let step_over_t80 = step_mean/t80
echo "monotonic = $&monotonic"
echo "dnl_lsb = $&dnl"
echo "d0_ns = $&d0_ns"
echo "d15_ns = $&d15_ns"
echo "step_ns = $&step_ns"
echo "bias_ua = $&bias_ua"
echo "t80_ns = $&t80_ns"
echo "step_over_t80 = $&step_over_t80"
.endc
