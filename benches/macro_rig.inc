* Shared by the whole-circuit benches. The bench gives the supply source
* (vsource into node source), the clock period, the time the clock stops
* (clock_stop), the d_source model vectors with its input file and the
* array's starting state. The high phase can be narrowed for the late-trial
* run.

.param high={period/2}

rsource source vpwr 1
vbench vbench 0 {vdd}

* INPUTS
vclock clock_in 0 pulse(0 {vdd} {period/2} 100p 100p {high-100p} {period})
vrun clock_run 0 pwl(0 {vdd} {clock_stop} {vdd} {clock_stop+100p} 0)
xbuf_clk clock_in clock_run 0 0 vbench vbench clk sky130_fd_sc_hd__and2_2

a_vectors [train_d wen_d waddr3_d waddr2_d waddr1_d waddr0_d
+ wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d
+ wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d
+ raddr_a3_d raddr_a2_d raddr_a1_d raddr_a0_d raddr_b3_d raddr_b2_d raddr_b1_d raddr_b0_d] vectors
a_drive [train_d wen_d waddr3_d waddr2_d waddr1_d waddr0_d
+ wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d
+ wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d
+ raddr_a3_d raddr_a2_d raddr_a1_d raddr_a0_d raddr_b3_d raddr_b2_d raddr_b1_d raddr_b0_d]
+ [train_s wen_s waddr3_s waddr2_s waddr1_s waddr0_s
+ wdata15_s wdata14_s wdata13_s wdata12_s wdata11_s wdata10_s wdata9_s wdata8_s
+ wdata7_s wdata6_s wdata5_s wdata4_s wdata3_s wdata2_s wdata1_s wdata0_s
+ raddr_a3_s raddr_a2_s raddr_a1_s raddr_a0_s raddr_b3_s raddr_b2_s raddr_b1_s raddr_b0_s] edges
.model edges dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.include inputs.inc

* MACRO
xdut clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3
+ waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen train
+ rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7
+ rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15
+ rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7
+ rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15
+ sae_code0 sae_code1 sae_code2 sae_code3 ready failed vpwr 0 poise_rf

.include outputs.inc

* POWER-UP
* The run starts from these values (uic). From them the bias settles before the
* first training read at 75 ns. Its start-up from zero is the bias_start bench's.
.ic v(vpwr)={vdd} v(xdut.xcore.xtim.vbp)={vdd-1.1}
