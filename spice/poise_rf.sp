.include rf_core.sp

.subckt poise_rf clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3
+ waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8
+ wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen train rdata_a0 rdata_a1 rdata_a2
+ rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12
+ rdata_a13 rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6
+ rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15
+ sae_code0 sae_code1 sae_code2 sae_code3 ready failed vpwr vgnd
xcore clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3 waddr0 waddr1
+ waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10
+ wdata11 wdata12 wdata13 wdata14 wdata15 wen rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4
+ rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14
+ rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8
+ rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15 sae_code0 sae_code1
+ sae_code2 sae_code3 cal_busy cal_wen cal_ra0 cal_ra1 cal_ra2 cal_ra3 cal_rb0 cal_rb1 cal_rb2
+ cal_rb3 cal_wa0 cal_wa1 cal_wa2 cal_wa3 cal_wd0 cal_wd1 cal_wd2 cal_wd3 cal_wd4 cal_wd5
+ cal_wd6 cal_wd7 cal_wd8 cal_wd9 cal_wd10 cal_wd11 cal_wd12 cal_wd13 cal_wd14 cal_wd15
+ cal_code0 cal_code1 cal_code2 cal_code3 flag_a flag_b vpwr vgnd rf_core

* CALIBRATION CONTROLLER
* The train synchroniser and the clock gate are the kit's cells, so the clk
* pin carries their load and the search's clock stops once training has
* ended. The search itself runs in d_cosim on the gated clock. cal_t holds the
* search result T; it is read by the testbenches only.

* TRAIN SYNCHRONISER
* Negative-edge flops, as the flow maps them: dfxtp behind a clock inverter.
* Their clock passes an always-open copy of the clock gate and its root
* buffer, as a balanced tree would have it, so that they switch after the
* search has sampled train_sync at the same edge. Straight from clk they
* switched first, and the search started one cycle early.
xsync_gate clk vpwr vgnd vgnd vpwr vpwr sync_gclk sky130_fd_sc_hd__dlclkp_1
xsync_root sync_gclk vgnd vgnd vpwr vpwr sync_root sky130_fd_sc_hd__clkbuf_4
xsync_clk sync_root vgnd vgnd vpwr vpwr sync_clk sky130_fd_sc_hd__clkinv_1
xsync_meta sync_clk train vgnd vgnd vpwr vpwr train_meta sky130_fd_sc_hd__dfxtp_1
xsync_out sync_clk train_meta vgnd vgnd vpwr vpwr train_sync sky130_fd_sc_hd__dfxtp_1

* CLOCK GATE
* The latch of dlclkp is open while clk is low, so cal_enable, which the
* search changes after a falling edge, gates whole high phases. The clkbuf_4
* stands for the root of the controller's clock tree.
xgate clk cal_enable vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
xgate_root gclk vgnd vgnd vpwr vpwr cal_gclk sky130_fd_sc_hd__clkbuf_4

* SEARCH
* d_cosim takes each vector MSB first.
a_in [ flag_b flag_a rdata_b15 rdata_b14 rdata_b13 rdata_b12 rdata_b11 rdata_b10 rdata_b9 rdata_b8
+ rdata_b7 rdata_b6 rdata_b5 rdata_b4 rdata_b3 rdata_b2 rdata_b1 rdata_b0 rdata_a15 rdata_a14
+ rdata_a13 rdata_a12 rdata_a11 rdata_a10 rdata_a9 rdata_a8 rdata_a7 rdata_a6 rdata_a5
+ rdata_a4 rdata_a3 rdata_a2 rdata_a1 rdata_a0 train_sync cal_gclk ]
+ [ d_flag_b d_flag_a d_rdata_b15 d_rdata_b14 d_rdata_b13 d_rdata_b12 d_rdata_b11 d_rdata_b10
+ d_rdata_b9 d_rdata_b8 d_rdata_b7 d_rdata_b6 d_rdata_b5 d_rdata_b4 d_rdata_b3 d_rdata_b2
+ d_rdata_b1 d_rdata_b0 d_rdata_a15 d_rdata_a14 d_rdata_a13 d_rdata_a12 d_rdata_a11
+ d_rdata_a10 d_rdata_a9 d_rdata_a8 d_rdata_a7 d_rdata_a6 d_rdata_a5 d_rdata_a4 d_rdata_a3
+ d_rdata_a2 d_rdata_a1 d_rdata_a0 d_train_sync d_cal_gclk ] rf_cal_in
a_cal [ d_flag_b d_flag_a d_rdata_b15 d_rdata_b14 d_rdata_b13 d_rdata_b12 d_rdata_b11 d_rdata_b10
+ d_rdata_b9 d_rdata_b8 d_rdata_b7 d_rdata_b6 d_rdata_b5 d_rdata_b4 d_rdata_b3 d_rdata_b2
+ d_rdata_b1 d_rdata_b0 d_rdata_a15 d_rdata_a14 d_rdata_a13 d_rdata_a12 d_rdata_a11
+ d_rdata_a10 d_rdata_a9 d_rdata_a8 d_rdata_a7 d_rdata_a6 d_rdata_a5 d_rdata_a4 d_rdata_a3
+ d_rdata_a2 d_rdata_a1 d_rdata_a0 d_train_sync d_cal_gclk ]
+ [ d_cal_enable d_cal_failed d_cal_ready d_cal_t4 d_cal_t3 d_cal_t2 d_cal_t1 d_cal_t0
+ d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0 d_cal_wd15 d_cal_wd14 d_cal_wd13 d_cal_wd12
+ d_cal_wd11 d_cal_wd10 d_cal_wd9 d_cal_wd8 d_cal_wd7 d_cal_wd6 d_cal_wd5 d_cal_wd4 d_cal_wd3
+ d_cal_wd2 d_cal_wd1 d_cal_wd0 d_cal_wa3 d_cal_wa2 d_cal_wa1 d_cal_wa0 d_cal_rb3 d_cal_rb2
+ d_cal_rb1 d_cal_rb0 d_cal_ra3 d_cal_ra2 d_cal_ra1 d_cal_ra0 d_cal_wen d_cal_busy ] rf_cal
a_out [ d_cal_enable d_cal_failed d_cal_ready d_cal_t4 d_cal_t3 d_cal_t2 d_cal_t1 d_cal_t0
+ d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0 d_cal_wd15 d_cal_wd14 d_cal_wd13 d_cal_wd12
+ d_cal_wd11 d_cal_wd10 d_cal_wd9 d_cal_wd8 d_cal_wd7 d_cal_wd6 d_cal_wd5 d_cal_wd4 d_cal_wd3
+ d_cal_wd2 d_cal_wd1 d_cal_wd0 d_cal_wa3 d_cal_wa2 d_cal_wa1 d_cal_wa0 d_cal_rb3 d_cal_rb2
+ d_cal_rb1 d_cal_rb0 d_cal_ra3 d_cal_ra2 d_cal_ra1 d_cal_ra0 d_cal_wen d_cal_busy ]
+ [ cal_enable cal_failed cal_ready cal_t4 cal_t3 cal_t2 cal_t1 cal_t0 cal_code3 cal_code2
+ cal_code1 cal_code0 cal_wd15 cal_wd14 cal_wd13 cal_wd12 cal_wd11 cal_wd10 cal_wd9 cal_wd8
+ cal_wd7 cal_wd6 cal_wd5 cal_wd4 cal_wd3 cal_wd2 cal_wd1 cal_wd0 cal_wa3 cal_wa2 cal_wa1
+ cal_wa0 cal_rb3 cal_rb2 cal_rb1 cal_rb0 cal_ra3 cal_ra2 cal_ra1 cal_ra0 cal_wen cal_busy ] rf_cal_out

* STATUS PINS
xpin_ready cal_ready ready ready_b vpwr vgnd rf_buf
xpin_failed cal_failed failed failed_b vpwr vgnd rf_buf
.ends

.model rf_cal d_cosim(simulation="$ROOT/build/rtl/rf_cal_cosim.so" delay=100p)
.model rf_cal_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model rf_cal_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
