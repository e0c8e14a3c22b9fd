poise_rf controller paths bench: how long before the rising edge of clk the controller's outputs must be stable

.include ../spice/rf_control.sp
.include ../spice/rf_decoder.sp
.include ../spice/rf_timing.sp

* EVENTS
* The settling run keeps clk low, so that the latches are transparent, and
* moves one controller output at a time. The capture trials raise clk once,
* at clock_rise, and move cal_wd0 at lead before it.
.param busy_on=1n busy_off=42n
.param address_on=10n address_off=18n
.param code_on=26n code_off=34n
.param clock_rise=60n lead=1n data_rise=1

* The code steps from code_from to code_to at code_change. The settling run
* moves bit 0 alone, up at code_on and down at code_off.
.param code_from=0 code_to=1 code_change={code_on} code_back={code_off}

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
vclock clock_in 0 pwl(0 0 {clock_rise} 0 {clock_rise+100p} {vdd})
xbuf_clk clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* CONTROLLER OUTPUTS
* Each moving output comes from a kit buffer, as in the macro benches, into
* the macro's rf_buf and 3 fF of wire. cal_rb0 is held at 1 against a user
* address of 0, so that busy moves port B's address.
vbusy busy_s 0 pwl(0 0 {busy_on} 0 {busy_on+100p} {vdd} {busy_off} {vdd} {busy_off+100p} 0)
xdrive_busy busy_s 0 0 vbench vbench cal_busy sky130_fd_sc_hd__buf_2
cw_busy cal_busy 0 3f
vaddress address_s 0 pwl(0 0 {address_on} 0 {address_on+100p} {vdd} {address_off} {vdd}
+ {address_off+100p} 0)
xdrive_address address_s 0 0 vbench vbench cal_ra0 sky130_fd_sc_hd__buf_2
cw_address cal_ra0 0 3f
.subckt code_bit out vbench vgnd before=0 after=0 change=1 back=2
vbit bit vgnd pwl(0 {before*vdd} {change} {before*vdd} {change+100p} {after*vdd} {back}
+ {after*vdd} {back+100p} {before*vdd})
xdrive bit vgnd vgnd vbench vbench out sky130_fd_sc_hd__buf_2
cw_code out vgnd 3f
.ends
xcode0 cal_code0 vbench 0 code_bit before={code_from-2*floor(code_from/2)}
+ after={code_to-2*floor(code_to/2)} change={code_change} back={code_back}
xcode1 cal_code1 vbench 0 code_bit before={floor(code_from/2)-2*floor(code_from/4)}
+ after={floor(code_to/2)-2*floor(code_to/4)} change={code_change} back={code_back}
xcode2 cal_code2 vbench 0 code_bit before={floor(code_from/4)-2*floor(code_from/8)}
+ after={floor(code_to/4)-2*floor(code_to/8)} change={code_change} back={code_back}
xcode3 cal_code3 vbench 0 code_bit before={floor(code_from/8)} after={floor(code_to/8)}
+ change={code_change} back={code_back}
vdata data_s 0 pwl(0 {vdd*(1-data_rise)} {clock_rise-lead} {vdd*(1-data_rise)}
+ {clock_rise-lead+100p} {vdd*data_rise})
xdrive_data data_s 0 0 vbench vbench cal_wd0 sky130_fd_sc_hd__buf_2
cw_data cal_wd0 0 3f

* MACRO CONTROL, DECODER AND TIMING
* Every user input is 0.
xctl clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cal_busy 0 cal_ra0 0 0 0 vpwr 0 0 0 0 0 0 0
+ cal_wd0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cal_code0 cal_code1 cal_code2 cal_code3
+ ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3
+ wa0 wa1 wa2 wa3 wab0 wab1 wab2 wab3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 we web wclk pcb_a pcb_b
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_code0 sae_code1 sae_code2 sae_code3 vpwr 0 rf_control
xdec ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3 wa0 wa1 wa2 wa3
+ wab0 wab1 wab2 wab3 rclk_a rclk_b wclk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11
+ rwa12 rwa13 rwa14 rwa15 rwb0 rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12
+ rwb13 rwb14 rwb15 vpwr 0 rf_decoder
xtim clk c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_a0 sae_a1 sae_a2 sae_a3 sae_a4 sae_a5 sae_a6 sae_a7
+ sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 sae_b0 sae_b1 sae_b2 sae_b3
+ sae_b4 sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13 sae_b14 sae_b15
+ rclk_a rclk_b done_a done_b flag_a flag_b vpwr 0 rf_timing

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam settle_stop={busy_off+8n}
.save clk xctl.ck cal_busy cal_ra0 cal_code0 cal_code3 cal_wd0 c0 cb0 d0 xtim.sae_a
.save xdec.ra_lo0 xdec.ra_lo1 xdec.rb_lo0 xdec.rb_lo1

.control
set num_threads=1

* Vectors made before the first run stay visible in the plot of every later run.
let select = 0
let address = 0
let code = 0
let write = -1
let found = 0
let direction = 1
let late = 0
let early = 0
let middle = 0
let passed = 0
let lead_passed = 0
let trial = 0
let ck = 0
let code_setup = -1
let pair = 0
let reference = 0
let sense_rise = 0
let code_edge = 0
let step_from = 0
let step_to = 0
let enough = 0
let short = 0
let change_at = 0
let steps_from = vector(4)
let steps_to = vector(4)
let steps_from[0] = 7
let steps_to[0] = 8
let steps_from[1] = 8
let steps_to[1] = 7
let steps_from[2] = 0
let steps_to[2] = 15
let steps_from[3] = 15
let steps_to[3] = 0

* SETTLING
* Each output is settled when every line that it moves is within 10% of its
* rail: the two predecoded lines of bit 0, or the code wires into both trees.
tran 10p $&settle_stop 0 50p

meas tran busy_rise when v(cal_busy)=$&vhalf rise=1
meas tran busy_rise_up when v(xdec.rb_lo1)=$&vhigh rise=1 td=$&busy_rise
meas tran busy_rise_down when v(xdec.rb_lo0)=$&vlow fall=1 td=$&busy_rise
meas tran busy_fall when v(cal_busy)=$&vhalf fall=1
meas tran busy_fall_up when v(xdec.rb_lo0)=$&vhigh rise=1 td=$&busy_fall
meas tran busy_fall_down when v(xdec.rb_lo1)=$&vlow fall=1 td=$&busy_fall
let select = max(max(busy_rise_up, busy_rise_down) - busy_rise, max(busy_fall_up, busy_fall_down) - busy_fall)

meas tran address_rise when v(cal_ra0)=$&vhalf rise=1
meas tran address_rise_up when v(xdec.ra_lo1)=$&vhigh rise=1 td=$&address_rise
meas tran address_rise_down when v(xdec.ra_lo0)=$&vlow fall=1 td=$&address_rise
meas tran address_fall when v(cal_ra0)=$&vhalf fall=1
meas tran address_fall_up when v(xdec.ra_lo0)=$&vhigh rise=1 td=$&address_fall
meas tran address_fall_down when v(xdec.ra_lo1)=$&vlow fall=1 td=$&address_fall
let address = max(max(address_rise_up, address_rise_down) - address_rise, max(address_fall_up, address_fall_down) - address_fall)

meas tran code_rise when v(cal_code0)=$&vhalf rise=1
meas tran code_rise_up when v(c0)=$&vhigh rise=1 td=$&code_rise
meas tran code_rise_down when v(cb0)=$&vlow fall=1 td=$&code_rise
meas tran code_fall when v(cal_code0)=$&vhalf fall=1
meas tran code_fall_up when v(cb0)=$&vhigh rise=1 td=$&code_fall
meas tran code_fall_down when v(c0)=$&vlow fall=1 td=$&code_fall
let code = max(max(code_rise_up, code_rise_down) - code_rise, max(code_fall_up, code_fall_down) - code_fall)

* CAPTURE
* Bisection, for each direction, on how late cal_wd0 may move before clk
* rises and still reach d0 of the write flip-flop. A trial is judged 3.5 ns
* after the clock source rises, and its lead is measured at the pins, cal_wd0 to clk.
alterparam clock_rise = 5n
while direction ge 0
  alterparam data_rise = $&direction
  let late = -1e-9
  let early = 2.5e-9
  let passed = 0
  let trial = 0
  while trial lt 10
    let middle = (late + early)/2
    alterparam lead = $&middle
    reset
    tran 10p 8.6n 0 50p
    meas tran clock_edge when v(clk)=$&vhalf rise=1
    meas tran data_edge when v(cal_wd0)=$&vhalf cross=1 td=1n
    meas tran clock_inner when v(xctl.ck)=$&vhalf rise=1
    meas tran stored find v(d0) at=8.5n
    let ck = clock_inner - clock_edge
    if (stored - vhalf)*(2*direction - 1) gt 0
      let early = middle
      let lead_passed = clock_edge - data_edge
      let passed = 1
    else
      let late = middle
    end
    let trial = trial + 1
  end
  if passed eq 1
    let write = max(write, lead_passed)
    let found = found + 1
  end
  let direction = direction - 1
end

* CODE SETUP
* Bisection, for each step of the code, on how late the code may change
* against the clock pin and still fire port A's sense enable within 5 ps of
* its time with the code set long before. The lead is measured at the pins,
* cal_code3 to clk, and may be negative. 7 to 8 and back moves every bit
* and both line stops, 0 to 15 and back every bit between the ends.
alterparam code_back = 1
while pair lt 4
  let step_from = steps_from[pair]
  let step_to = steps_to[pair]
  alterparam code_from = $&step_from
  alterparam code_to = $&step_to
  alterparam code_change = 0.5n
  reset
  tran 10p 11n 0 50p
  let sense_rise = 0
  meas tran clock_edge when v(clk)=$&vhalf rise=1
  meas tran sense_rise when v(xtim.sae_a)=$&vhalf rise=1 td=$&clock_edge
  let reference = sense_rise - clock_edge
  if reference le 0
    echo "no sense enable with the code set early, step $&step_from to $&step_to"
    let code_setup = 1
  end
  let enough = 4e-9
  let short = -1.5e-9
  let lead_passed = 4e-9
  let trial = 0
  while trial lt 9
    let middle = (enough + short)/2
    let change_at = 5e-9 - middle
    alterparam code_change = $&change_at
    reset
    tran 10p 11n 0 50p
    let sense_rise = 0
    meas tran clock_edge when v(clk)=$&vhalf rise=1
    meas tran code_edge when v(cal_code3)=$&vhalf cross=1
    meas tran sense_rise when v(xtim.sae_a)=$&vhalf rise=1 td=$&clock_edge
    if sense_rise gt clock_edge and abs(sense_rise - clock_edge - reference) lt 5e-12
      let enough = middle
      let lead_passed = clock_edge - code_edge
    else
      let short = middle
    end
    let trial = trial + 1
  end
  let lead_ns = lead_passed*1e9
  echo "code step $&step_from to $&step_to needs a lead of $&lead_ns ns"
  let code_setup = max(code_setup, lead_passed)
  let pair = pair + 1
end

let address_ns = address*1e9
let code_ns = code*1e9
let code_setup_ns = code_setup*1e9
let select_ns = select*1e9
let write_ns = write*1e9
let ck_ns = ck*1e9
echo "address_ns = $&address_ns"
echo "code_ns = $&code_ns"
echo "code_setup_ns = $&code_setup_ns"
echo "select_ns = $&select_ns"
echo "ck_ns = $&ck_ns"
if found eq 2
  echo "write_ns = $&write_ns"
else
  echo "no capture in one direction at the earliest trial"
end
.endc
