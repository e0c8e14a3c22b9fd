poise_rf timing core: drawn delay line at all 16 codes, monotonic and DNL

.param period=12n

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
* A 12 ns period, so that the longest codes fire inside the high phase at
* the slow corners and the whole curve is measured.
vclock clock_in 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xbuf_clk clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* CODE
* Code k is applied 1 ns after the falling edge that precedes rising edge k.
* Kit inverters stand in for the macro's code buffers.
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
xinv_code0 code0_s 0 0 vpwr vpwr cb0 sky130_fd_sc_hd__inv_1
xinv_code1 code1_s 0 0 vpwr vpwr cb1 sky130_fd_sc_hd__inv_1
xinv_code2 code2_s 0 0 vpwr vpwr cb2 sky130_fd_sc_hd__inv_1
xinv_code3 code3_s 0 0 vpwr vpwr cb3 sky130_fd_sc_hd__inv_1
xbuf_code0 cb0 0 0 vpwr vpwr c0 sky130_fd_sc_hd__inv_2
xbuf_code1 cb1 0 0 vpwr vpwr c1 sky130_fd_sc_hd__inv_2
xbuf_code2 cb2 0 0 vpwr vpwr c2 sky130_fd_sc_hd__inv_2
xbuf_code3 cb3 0 0 vpwr vpwr c3 sky130_fd_sc_hd__inv_2
* the other line's tree on the same code wires
ccode0 c0 0 24f
ccode1 c1 0 24f
ccode2 c2 0 24f
ccode3 c3 0 24f
ccodeb0 cb0 0 24f
ccodeb1 cb1 0 24f
ccodeb2 cb2 0 24f
ccodeb3 cb3 0 24f

* LINE
xbias vbp vpwr 0 rf_bias
xdl clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae saeb
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 vpwr 0 rf_delay_line

* SAE LOAD
* 16 drawn sense amplifiers on balanced inputs and the drawn read clock delay.
* Kit cells and devices stand in for the flag on sae and the enable gates of
* the port's 16 read wordlines on rclk, with their wire.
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
xflag sae 0 0 vpwr vpwr flag sky130_fd_sc_hd__inv_1
xrclk clk saeb vbp rclk vpwr 0 rf_wl_delay
xen_p vpwr rclk vpwr vpwr sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=1.95 as=2.19 pd=18.1 ps=20.4
xen_n 0 rclk 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=16 ad=2.92 as=3.29 pd=24.6 ps=27.6
cw_rclk rclk 0 15f

.csparam vhalf={vdd/2}
.csparam clock_period={period}
.csparam stop_time={16.5*period}
.save clk sae i(vsource)
.save xdl.t15

.control
tran 10p $&stop_time 0 100p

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

let d0_ns = delay[0]*1e9
let d15_ns = delay[15]*1e9
let step_ns = step_mean*1e9
echo "monotonic = $&monotonic"
echo "dnl_lsb = $&dnl"
echo "d0_ns = $&d0_ns"
echo "d15_ns = $&d15_ns"
echo "step_ns = $&step_ns"
.endc
