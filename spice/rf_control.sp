.subckt rf_control clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3
+ waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8
+ wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen cal_busy cal_wen cal_ra0 cal_ra1
+ cal_ra2 cal_ra3 cal_rb0 cal_rb1 cal_rb2 cal_rb3 cal_wa0 cal_wa1 cal_wa2 cal_wa3 cal_wd0
+ cal_wd1 cal_wd2 cal_wd3 cal_wd4 cal_wd5 cal_wd6 cal_wd7 cal_wd8 cal_wd9 cal_wd10 cal_wd11
+ cal_wd12 cal_wd13 cal_wd14 cal_wd15 cal_code0 cal_code1 cal_code2 cal_code3 ra0 ra1 ra2 ra3
+ rab0 rab1 rab2 rab3 rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3 wa0 wa1 wa2 wa3 wab0 wab1 wab2 wab3 d0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ db10 db11 db12 db13 db14 db15 we web wclk pcb_a pcb_b c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_code0
+ sae_code1 sae_code2 sae_code3 vpwr vgnd

* CLOCKS
xclk clk ck ckb pcb_a pcb_b vpwr vgnd rf_clock

* TRAINING SELECT
xsel cal_busy sel selb vpwr vgnd rf_buf

* READ ADDRESSES
xbuf_ra0 cal_ra0 cal_ra0_q cal_ra0_qb vpwr vgnd rf_buf
xmux_ra0 raddr_a0 cal_ra0_q sel selb m_ra0 vpwr vgnd rf_mux2
xlat_ra0 m_ra0 ck ckb ra0 rab0 vpwr vgnd rf_latch
xbuf_ra1 cal_ra1 cal_ra1_q cal_ra1_qb vpwr vgnd rf_buf
xmux_ra1 raddr_a1 cal_ra1_q sel selb m_ra1 vpwr vgnd rf_mux2
xlat_ra1 m_ra1 ck ckb ra1 rab1 vpwr vgnd rf_latch
xbuf_ra2 cal_ra2 cal_ra2_q cal_ra2_qb vpwr vgnd rf_buf
xmux_ra2 raddr_a2 cal_ra2_q sel selb m_ra2 vpwr vgnd rf_mux2
xlat_ra2 m_ra2 ck ckb ra2 rab2 vpwr vgnd rf_latch
xbuf_ra3 cal_ra3 cal_ra3_q cal_ra3_qb vpwr vgnd rf_buf
xmux_ra3 raddr_a3 cal_ra3_q sel selb m_ra3 vpwr vgnd rf_mux2
xlat_ra3 m_ra3 ck ckb ra3 rab3 vpwr vgnd rf_latch
xbuf_rb0 cal_rb0 cal_rb0_q cal_rb0_qb vpwr vgnd rf_buf
xmux_rb0 raddr_b0 cal_rb0_q sel selb m_rb0 vpwr vgnd rf_mux2
xlat_rb0 m_rb0 ck ckb rb0 rbb0 vpwr vgnd rf_latch
xbuf_rb1 cal_rb1 cal_rb1_q cal_rb1_qb vpwr vgnd rf_buf
xmux_rb1 raddr_b1 cal_rb1_q sel selb m_rb1 vpwr vgnd rf_mux2
xlat_rb1 m_rb1 ck ckb rb1 rbb1 vpwr vgnd rf_latch
xbuf_rb2 cal_rb2 cal_rb2_q cal_rb2_qb vpwr vgnd rf_buf
xmux_rb2 raddr_b2 cal_rb2_q sel selb m_rb2 vpwr vgnd rf_mux2
xlat_rb2 m_rb2 ck ckb rb2 rbb2 vpwr vgnd rf_latch
xbuf_rb3 cal_rb3 cal_rb3_q cal_rb3_qb vpwr vgnd rf_buf
xmux_rb3 raddr_b3 cal_rb3_q sel selb m_rb3 vpwr vgnd rf_mux2
xlat_rb3 m_rb3 ck ckb rb3 rbb3 vpwr vgnd rf_latch

* WRITE ADDRESS, DATA AND ENABLE
xbuf_wa0 cal_wa0 cal_wa0_q cal_wa0_qb vpwr vgnd rf_buf
xmux_wa0 waddr0 cal_wa0_q sel selb m_wa0 vpwr vgnd rf_mux2
xff_wa0 m_wa0 ck ckb wa0 wab0 vpwr vgnd rf_dff
xbuf_wa1 cal_wa1 cal_wa1_q cal_wa1_qb vpwr vgnd rf_buf
xmux_wa1 waddr1 cal_wa1_q sel selb m_wa1 vpwr vgnd rf_mux2
xff_wa1 m_wa1 ck ckb wa1 wab1 vpwr vgnd rf_dff
xbuf_wa2 cal_wa2 cal_wa2_q cal_wa2_qb vpwr vgnd rf_buf
xmux_wa2 waddr2 cal_wa2_q sel selb m_wa2 vpwr vgnd rf_mux2
xff_wa2 m_wa2 ck ckb wa2 wab2 vpwr vgnd rf_dff
xbuf_wa3 cal_wa3 cal_wa3_q cal_wa3_qb vpwr vgnd rf_buf
xmux_wa3 waddr3 cal_wa3_q sel selb m_wa3 vpwr vgnd rf_mux2
xff_wa3 m_wa3 ck ckb wa3 wab3 vpwr vgnd rf_dff
xbuf_d0 cal_wd0 cal_d0_q cal_d0_qb vpwr vgnd rf_buf
xmux_d0 wdata0 cal_d0_q sel selb m_d0 vpwr vgnd rf_mux2
xff_d0 m_d0 ck ckb d0 db0 vpwr vgnd rf_dff
xbuf_d1 cal_wd1 cal_d1_q cal_d1_qb vpwr vgnd rf_buf
xmux_d1 wdata1 cal_d1_q sel selb m_d1 vpwr vgnd rf_mux2
xff_d1 m_d1 ck ckb d1 db1 vpwr vgnd rf_dff
xbuf_d2 cal_wd2 cal_d2_q cal_d2_qb vpwr vgnd rf_buf
xmux_d2 wdata2 cal_d2_q sel selb m_d2 vpwr vgnd rf_mux2
xff_d2 m_d2 ck ckb d2 db2 vpwr vgnd rf_dff
xbuf_d3 cal_wd3 cal_d3_q cal_d3_qb vpwr vgnd rf_buf
xmux_d3 wdata3 cal_d3_q sel selb m_d3 vpwr vgnd rf_mux2
xff_d3 m_d3 ck ckb d3 db3 vpwr vgnd rf_dff
xbuf_d4 cal_wd4 cal_d4_q cal_d4_qb vpwr vgnd rf_buf
xmux_d4 wdata4 cal_d4_q sel selb m_d4 vpwr vgnd rf_mux2
xff_d4 m_d4 ck ckb d4 db4 vpwr vgnd rf_dff
xbuf_d5 cal_wd5 cal_d5_q cal_d5_qb vpwr vgnd rf_buf
xmux_d5 wdata5 cal_d5_q sel selb m_d5 vpwr vgnd rf_mux2
xff_d5 m_d5 ck ckb d5 db5 vpwr vgnd rf_dff
xbuf_d6 cal_wd6 cal_d6_q cal_d6_qb vpwr vgnd rf_buf
xmux_d6 wdata6 cal_d6_q sel selb m_d6 vpwr vgnd rf_mux2
xff_d6 m_d6 ck ckb d6 db6 vpwr vgnd rf_dff
xbuf_d7 cal_wd7 cal_d7_q cal_d7_qb vpwr vgnd rf_buf
xmux_d7 wdata7 cal_d7_q sel selb m_d7 vpwr vgnd rf_mux2
xff_d7 m_d7 ck ckb d7 db7 vpwr vgnd rf_dff
xbuf_d8 cal_wd8 cal_d8_q cal_d8_qb vpwr vgnd rf_buf
xmux_d8 wdata8 cal_d8_q sel selb m_d8 vpwr vgnd rf_mux2
xff_d8 m_d8 ck ckb d8 db8 vpwr vgnd rf_dff
xbuf_d9 cal_wd9 cal_d9_q cal_d9_qb vpwr vgnd rf_buf
xmux_d9 wdata9 cal_d9_q sel selb m_d9 vpwr vgnd rf_mux2
xff_d9 m_d9 ck ckb d9 db9 vpwr vgnd rf_dff
xbuf_d10 cal_wd10 cal_d10_q cal_d10_qb vpwr vgnd rf_buf
xmux_d10 wdata10 cal_d10_q sel selb m_d10 vpwr vgnd rf_mux2
xff_d10 m_d10 ck ckb d10 db10 vpwr vgnd rf_dff
xbuf_d11 cal_wd11 cal_d11_q cal_d11_qb vpwr vgnd rf_buf
xmux_d11 wdata11 cal_d11_q sel selb m_d11 vpwr vgnd rf_mux2
xff_d11 m_d11 ck ckb d11 db11 vpwr vgnd rf_dff
xbuf_d12 cal_wd12 cal_d12_q cal_d12_qb vpwr vgnd rf_buf
xmux_d12 wdata12 cal_d12_q sel selb m_d12 vpwr vgnd rf_mux2
xff_d12 m_d12 ck ckb d12 db12 vpwr vgnd rf_dff
xbuf_d13 cal_wd13 cal_d13_q cal_d13_qb vpwr vgnd rf_buf
xmux_d13 wdata13 cal_d13_q sel selb m_d13 vpwr vgnd rf_mux2
xff_d13 m_d13 ck ckb d13 db13 vpwr vgnd rf_dff
xbuf_d14 cal_wd14 cal_d14_q cal_d14_qb vpwr vgnd rf_buf
xmux_d14 wdata14 cal_d14_q sel selb m_d14 vpwr vgnd rf_mux2
xff_d14 m_d14 ck ckb d14 db14 vpwr vgnd rf_dff
xbuf_d15 cal_wd15 cal_d15_q cal_d15_qb vpwr vgnd rf_buf
xmux_d15 wdata15 cal_d15_q sel selb m_d15 vpwr vgnd rf_mux2
xff_d15 m_d15 ck ckb d15 db15 vpwr vgnd rf_dff
xbuf_wen cal_wen cal_wen_q cal_wen_qb vpwr vgnd rf_buf
xmux_wen wen cal_wen_q sel selb m_wen vpwr vgnd rf_mux2
xff_wen m_wen ck ckb wen_q wen_qb vpwr vgnd rf_dff
xwctl clk wen_q we web wclk vpwr vgnd rf_write_ctl

* CODE
xbuf_code0 cal_code0 c0 cb0 vpwr vgnd rf_code_buf
xpin_code0 c0 sae_code0 sae_code_b0 vpwr vgnd rf_buf
xbuf_code1 cal_code1 c1 cb1 vpwr vgnd rf_code_buf
xpin_code1 c1 sae_code1 sae_code_b1 vpwr vgnd rf_buf
xbuf_code2 cal_code2 c2 cb2 vpwr vgnd rf_code_buf
xpin_code2 c2 sae_code2 sae_code_b2 vpwr vgnd rf_buf
xbuf_code3 cal_code3 c3 cb3 vpwr vgnd rf_code_buf
xpin_code3 c3 sae_code3 sae_code_b3 vpwr vgnd rf_buf

* CLOCK AND SELECT WIRE
* 29 latch and flip-flop clock pins, 16 precharge columns, 29 mux selects, each over about 150 um
cw_ck ck vgnd 20f
cw_ckb ckb vgnd 20f
cw_pcb_a pcb_a vgnd 20f
cw_pcb_b pcb_b vgnd 20f
cw_sel sel vgnd 20f
cw_selb selb vgnd 20f
.ends
