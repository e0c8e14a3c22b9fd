poise_rf bias start-up: supply ramp from zero, no initial conditions

.param ramp=20n
.param clock_start=400n

* SUPPLY
vsource vpwr 0 pwl(0 0 {ramp} {vdd})

* CLOCK
vclock clk 0 pulse(0 {vdd} {clock_start} 100p 100p 5n 10n 3)

* LINE AT CODE 8
vhigh high 0 {vdd}
xbias vbp vpwr 0 rf_bias
xdl clk 0 high 0 high 0 high high 0 vbp sae saeb
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 vpwr 0 rf_delay_line

* THE REST OF THE MACRO ON THE BIAS
xother clk 0 high 0 high 0 high high 0 vbp other_sae other_saeb
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 vpwr 0 rf_delay_line
xwl_a clk saeb vbp rclk_a vpwr 0 rf_wl_delay
xwl_b clk other_saeb vbp rclk_b vpwr 0 rf_wl_delay

.csparam vhalf={vdd/2}
.csparam ramp_end={ramp}
.csparam settled_at={clock_start-10n}
.save clk sae vbp i(vsource)

.control
tran 20p 430n 0 1n

* BIAS SETTLING
* Errors are counted up to 10 ns before the first clock edge, whose coupling
* onto the bias nodes is not part of the start-up.
meas tran vbp_final find v(vbp) at=$&settled_at
let before_clock = time lt settled_at
let error = abs(v(vbp) - vbp_final)*before_clock
meas tran settled when error=5e-3 fall=last
let settle_ns = (settled - ramp_end)*1e9
meas tran supply_current avg i(vsource) from=370n to=390n
let bias_ua = -supply_current*1e6

* LINE AFTER START-UP
meas tran third_clock when v(clk)=$&vhalf rise=3
meas tran third_sense when v(sae)=$&vhalf rise=1 td=$&third_clock
let delay_ns = (third_sense - third_clock)*1e9

echo "vbp_v = $&vbp_final"
echo "settle_ns = $&settle_ns"
echo "bias_ua = $&bias_ua"
echo "delay_ns = $&delay_ns"
.endc
