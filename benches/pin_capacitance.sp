poise_rf pin capacitance: charge drawn by every input pin over one driven edge, on the blocks the pin drives

.include ../spice/rf_control.sp
.include ../spice/rf_decoder.sp
.include ../spice/rf_timing.sp

* The source resistance is about the output resistance of the kit's buf_2,
* which drives every pin in the macro benches (1.7 kohm pulling down and
* 4.1 kohm pulling up at mid-rail, tt). The charge does not depend on it once
* the pin has settled.
.param source_resistance=2k edge=100p
.param sweep_low=4n sweep_high=176n pitch=2n

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* PIN DRIVE
* Pin k rises k pitches into each sweep and falls 31 pitches after that. The
* first sweep runs with clk low (address latches and flip-flop masters open),
* the second with clk high. The ammeter beside each pin carries its charge.
.subckt pin_drive sense vgnd index=0
vedge edge vgnd pwl(0 0
+ {sweep_low+pitch*index} 0 {sweep_low+pitch*index+edge} {vdd}
+ {sweep_low+pitch*(index+31)} {vdd} {sweep_low+pitch*(index+31)+edge} 0
+ {sweep_high+pitch*index} 0 {sweep_high+pitch*index+edge} {vdd}
+ {sweep_high+pitch*(index+31)} {vdd} {sweep_high+pitch*(index+31)+edge} 0)
rsource edge sense {source_resistance}
.ends

xdrive_raddr_a0 sense_raddr_a0 0 pin_drive index=0
vammeter_raddr_a0 sense_raddr_a0 raddr_a0 0
xdrive_raddr_a1 sense_raddr_a1 0 pin_drive index=1
vammeter_raddr_a1 sense_raddr_a1 raddr_a1 0
xdrive_raddr_a2 sense_raddr_a2 0 pin_drive index=2
vammeter_raddr_a2 sense_raddr_a2 raddr_a2 0
xdrive_raddr_a3 sense_raddr_a3 0 pin_drive index=3
vammeter_raddr_a3 sense_raddr_a3 raddr_a3 0
xdrive_raddr_b0 sense_raddr_b0 0 pin_drive index=4
vammeter_raddr_b0 sense_raddr_b0 raddr_b0 0
xdrive_raddr_b1 sense_raddr_b1 0 pin_drive index=5
vammeter_raddr_b1 sense_raddr_b1 raddr_b1 0
xdrive_raddr_b2 sense_raddr_b2 0 pin_drive index=6
vammeter_raddr_b2 sense_raddr_b2 raddr_b2 0
xdrive_raddr_b3 sense_raddr_b3 0 pin_drive index=7
vammeter_raddr_b3 sense_raddr_b3 raddr_b3 0
xdrive_waddr0 sense_waddr0 0 pin_drive index=8
vammeter_waddr0 sense_waddr0 waddr0 0
xdrive_waddr1 sense_waddr1 0 pin_drive index=9
vammeter_waddr1 sense_waddr1 waddr1 0
xdrive_waddr2 sense_waddr2 0 pin_drive index=10
vammeter_waddr2 sense_waddr2 waddr2 0
xdrive_waddr3 sense_waddr3 0 pin_drive index=11
vammeter_waddr3 sense_waddr3 waddr3 0
xdrive_wdata0 sense_wdata0 0 pin_drive index=12
vammeter_wdata0 sense_wdata0 wdata0 0
xdrive_wdata1 sense_wdata1 0 pin_drive index=13
vammeter_wdata1 sense_wdata1 wdata1 0
xdrive_wdata2 sense_wdata2 0 pin_drive index=14
vammeter_wdata2 sense_wdata2 wdata2 0
xdrive_wdata3 sense_wdata3 0 pin_drive index=15
vammeter_wdata3 sense_wdata3 wdata3 0
xdrive_wdata4 sense_wdata4 0 pin_drive index=16
vammeter_wdata4 sense_wdata4 wdata4 0
xdrive_wdata5 sense_wdata5 0 pin_drive index=17
vammeter_wdata5 sense_wdata5 wdata5 0
xdrive_wdata6 sense_wdata6 0 pin_drive index=18
vammeter_wdata6 sense_wdata6 wdata6 0
xdrive_wdata7 sense_wdata7 0 pin_drive index=19
vammeter_wdata7 sense_wdata7 wdata7 0
xdrive_wdata8 sense_wdata8 0 pin_drive index=20
vammeter_wdata8 sense_wdata8 wdata8 0
xdrive_wdata9 sense_wdata9 0 pin_drive index=21
vammeter_wdata9 sense_wdata9 wdata9 0
xdrive_wdata10 sense_wdata10 0 pin_drive index=22
vammeter_wdata10 sense_wdata10 wdata10 0
xdrive_wdata11 sense_wdata11 0 pin_drive index=23
vammeter_wdata11 sense_wdata11 wdata11 0
xdrive_wdata12 sense_wdata12 0 pin_drive index=24
vammeter_wdata12 sense_wdata12 wdata12 0
xdrive_wdata13 sense_wdata13 0 pin_drive index=25
vammeter_wdata13 sense_wdata13 wdata13 0
xdrive_wdata14 sense_wdata14 0 pin_drive index=26
vammeter_wdata14 sense_wdata14 wdata14 0
xdrive_wdata15 sense_wdata15 0 pin_drive index=27
vammeter_wdata15 sense_wdata15 wdata15 0
xdrive_wen sense_wen 0 pin_drive index=28
vammeter_wen sense_wen wen 0
xdrive_train sense_train 0 pin_drive index=29
vammeter_train sense_train train 0

* REFERENCE
* A known 10 fF on the same drive checks the charge integration.
xdrive_reference sense_reference 0 pin_drive index=30
vammeter_reference sense_reference reference 0
creference reference 0 10f

* CLOCK
* Three pulses: code 0 and code 15 with the controller's clock running, then
* code 3 with its clock gated, as after training. The second sweep runs in the
* third pulse's high phase.
.param clock_rise_0=130n clock_fall_0=140n clock_rise_15=150n clock_fall_15=160n
.param clock_rise_gated=170n clock_fall_gated=302n
vclock clock_edge 0 pwl(0 0
+ {clock_rise_0} 0 {clock_rise_0+edge} {vdd} {clock_fall_0} {vdd} {clock_fall_0+edge} 0
+ {clock_rise_15} 0 {clock_rise_15+edge} {vdd} {clock_fall_15} {vdd} {clock_fall_15+edge} 0
+ {clock_rise_gated} 0 {clock_rise_gated+edge} {vdd} {clock_fall_gated} {vdd}
+ {clock_fall_gated+edge} 0)
rclock clock_edge clock_sense {source_resistance}
vclock_ammeter clock_sense clk 0

* CONTROLLER SIDE
* The training mux selects the pins (cal_busy low). The code steps from 0 to
* 15 and then to 3 in the low phases, through the kit buffers the controller
* drives it with.
vcode_high code_high_s 0 pwl(0 0 147n 0 {147n+edge} {vdd} 166n {vdd} {166n+edge} 0)
vcode_low code_low_s 0 pwl(0 0 147n 0 {147n+edge} {vdd})
xbuf_code_high code_high_s 0 0 vbench vbench cal_code_high sky130_fd_sc_hd__buf_2
xbuf_code_low code_low_s 0 0 vbench vbench cal_code_low sky130_fd_sc_hd__buf_2
venable enable_s 0 pwl(0 {vdd} 167n {vdd} {167n+edge} 0)
xbuf_enable enable_s 0 0 vbench vbench cal_enable sky130_fd_sc_hd__buf_2

* MACRO BLOCKS
xctl clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3
+ waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cal_code_low cal_code_low cal_code_high cal_code_high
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
cw_done_a done_a 0 9f
cw_done_b done_b 0 9f

* CONTROLLER CELLS ON CLK AND TRAIN
* As placed in poise_rf: the train synchroniser behind its clock inverter,
* and the clock gate with the clkbuf_4 that stands for its tree's root.
xsync_clk clk 0 0 vpwr vpwr sync_clk sky130_fd_sc_hd__clkinv_1
xsync_meta sync_clk train 0 0 vpwr vpwr train_meta sky130_fd_sc_hd__dfxtp_1
xsync_out sync_clk train_meta 0 0 vpwr vpwr train_sync sky130_fd_sc_hd__dfxtp_1
xgate clk cal_enable 0 0 vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
xgate_root gclk 0 0 vpwr vpwr cal_gclk sky130_fd_sc_hd__clkbuf_4

.csparam swing={vdd}
.csparam sweep_low={sweep_low}
.csparam sweep_high={sweep_high}
.csparam pitch={pitch}
.csparam clock_rise_0={clock_rise_0}
.csparam clock_fall_0={clock_fall_0}
.csparam clock_rise_15={clock_rise_15}
.csparam clock_fall_15={clock_fall_15}
.csparam clock_rise_gated={clock_rise_gated}
.csparam clock_fall_gated={clock_fall_gated}
.save clk raddr_a0 wdata0 train reference gclk xtim.sae_a i(vclock_ammeter)
.save i(vammeter_raddr_a0) i(vammeter_raddr_a1) i(vammeter_raddr_a2) i(vammeter_raddr_a3) i(vammeter_raddr_b0) i(vammeter_raddr_b1)
+ i(vammeter_raddr_b2) i(vammeter_raddr_b3) i(vammeter_waddr0) i(vammeter_waddr1) i(vammeter_waddr2) i(vammeter_waddr3)
+ i(vammeter_wdata0) i(vammeter_wdata1) i(vammeter_wdata2) i(vammeter_wdata3) i(vammeter_wdata4) i(vammeter_wdata5)
+ i(vammeter_wdata6) i(vammeter_wdata7) i(vammeter_wdata8) i(vammeter_wdata9) i(vammeter_wdata10) i(vammeter_wdata11)
+ i(vammeter_wdata12) i(vammeter_wdata13) i(vammeter_wdata14) i(vammeter_wdata15) i(vammeter_wen) i(vammeter_train)
+ i(vammeter_reference)

.control
set num_threads=1
tran 10p 308n 0 50p

* DATA PINS
* Each window opens just before the pin's edge and closes before the next
* pin moves.
let sweep_start = vector(2)
let sweep_start[0] = sweep_low
let sweep_start[1] = sweep_high
let index = 0
foreach pin raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3 waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen train reference
  let sweep = 0
  foreach phase low high
    let direction = 0
    foreach edge_name rise fall
      let from = sweep_start[sweep] + pitch*(index + 31*direction) - 50e-12
      let to = from + pitch - 100e-12
      meas tran charge integ i(vammeter_{$pin}) from=$&from to=$&to
      let charge_fc = charge*1e15
      echo charge_{$pin}_{$phase}_{$edge_name}_fc = $&charge_fc
      let direction = direction + 1
    end
    let sweep = sweep + 1
  end
  let index = index + 1
end

* CLOCK PIN
let clock_edges = vector(6)
let clock_edges[0] = clock_rise_0
let clock_edges[1] = clock_fall_0
let clock_edges[2] = clock_rise_15
let clock_edges[3] = clock_fall_15
let clock_edges[4] = clock_rise_gated
let clock_edges[5] = clock_fall_gated
let edge_index = 0
foreach state code0 code15 gated
  foreach edge_name rise fall
    let from = clock_edges[edge_index] - 50e-12
    let to = from + 5e-9
    meas tran charge integ i(vclock_ammeter) from=$&from to=$&to
    let charge_fc = charge*1e15
    echo charge_clk_{$state}_{$edge_name}_fc = $&charge_fc
    let edge_index = edge_index + 1
  end
end
echo "swing_v = $&swing"
.endc
