.include rf_control.sp
.include rf_decoder.sp
.include rf_timing.sp
.include rf_array.sp

.subckt rf_core clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3
+ waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8
+ wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen rdata_a0 rdata_a1 rdata_a2 rdata_a3
+ rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13
+ rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7
+ rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12 rdata_b13 rdata_b14 rdata_b15 sae_code0
+ sae_code1 sae_code2 sae_code3 cal_busy cal_wen cal_ra0 cal_ra1 cal_ra2 cal_ra3 cal_rb0 cal_rb1
+ cal_rb2 cal_rb3 cal_wa0 cal_wa1 cal_wa2 cal_wa3 cal_wd0 cal_wd1 cal_wd2 cal_wd3 cal_wd4
+ cal_wd5 cal_wd6 cal_wd7 cal_wd8 cal_wd9 cal_wd10 cal_wd11 cal_wd12 cal_wd13 cal_wd14 cal_wd15
+ cal_code0 cal_code1 cal_code2 cal_code3 flag_a flag_b vpwr vgnd
xctl clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3 waddr0 waddr1
+ waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10
+ wdata11 wdata12 wdata13 wdata14 wdata15 wen cal_busy cal_wen cal_ra0 cal_ra1 cal_ra2 cal_ra3
+ cal_rb0 cal_rb1 cal_rb2 cal_rb3 cal_wa0 cal_wa1 cal_wa2 cal_wa3 cal_wd0 cal_wd1 cal_wd2
+ cal_wd3 cal_wd4 cal_wd5 cal_wd6 cal_wd7 cal_wd8 cal_wd9 cal_wd10 cal_wd11 cal_wd12 cal_wd13
+ cal_wd14 cal_wd15 cal_code0 cal_code1 cal_code2 cal_code3 ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3
+ rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3 wa0 wa1 wa2 wa3 wab0 wab1 wab2 wab3 d0 d1 d2 d3 d4 d5 d6
+ d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13
+ db14 db15 we web wclk pcb_a pcb_b c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_code0 sae_code1 sae_code2
+ sae_code3 vpwr vgnd rf_control
xdec ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3 wa0 wa1 wa2 wa3
+ wab0 wab1 wab2 wab3 rclk_a rclk_b wclk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11
+ rwa12 rwa13 rwa14 rwa15 rwb0 rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12
+ rwb13 rwb14 rwb15 vpwr vgnd rf_decoder
xtim clk c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_a0 sae_a1 sae_a2 sae_a3 sae_a4 sae_a5 sae_a6 sae_a7
+ sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 sae_b0 sae_b1 sae_b2 sae_b3
+ sae_b4 sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13 sae_b14 sae_b15
+ rclk_a rclk_b done_a done_b flag_a flag_b vpwr vgnd rf_timing
xarr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d0 d1 d2 d3 d4 d5
+ d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12
+ db13 db14 db15 we web pcb_a pcb_b sae_a0 sae_a1 sae_a2 sae_a3 sae_a4 sae_a5 sae_a6 sae_a7
+ sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 sae_b0 sae_b1 sae_b2 sae_b3
+ sae_b4 sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13 sae_b14 sae_b15
+ rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9
+ rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2
+ rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12
+ rdata_b13 rdata_b14 rdata_b15 done_a done_b vpwr vgnd rf_array
.ends
