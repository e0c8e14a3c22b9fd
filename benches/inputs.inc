* Kit buffers between the vector sources and the macro pins.

xbuf_train train_s 0 0 vbench vbench train sky130_fd_sc_hd__buf_2
xbuf_wen wen_s 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuf_waddr0 waddr0_s 0 0 vbench vbench waddr0 sky130_fd_sc_hd__buf_2
xbuf_waddr1 waddr1_s 0 0 vbench vbench waddr1 sky130_fd_sc_hd__buf_2
xbuf_waddr2 waddr2_s 0 0 vbench vbench waddr2 sky130_fd_sc_hd__buf_2
xbuf_waddr3 waddr3_s 0 0 vbench vbench waddr3 sky130_fd_sc_hd__buf_2
xbuf_wdata0 wdata0_s 0 0 vbench vbench wdata0 sky130_fd_sc_hd__buf_2
xbuf_wdata1 wdata1_s 0 0 vbench vbench wdata1 sky130_fd_sc_hd__buf_2
xbuf_wdata2 wdata2_s 0 0 vbench vbench wdata2 sky130_fd_sc_hd__buf_2
xbuf_wdata3 wdata3_s 0 0 vbench vbench wdata3 sky130_fd_sc_hd__buf_2
xbuf_wdata4 wdata4_s 0 0 vbench vbench wdata4 sky130_fd_sc_hd__buf_2
xbuf_wdata5 wdata5_s 0 0 vbench vbench wdata5 sky130_fd_sc_hd__buf_2
xbuf_wdata6 wdata6_s 0 0 vbench vbench wdata6 sky130_fd_sc_hd__buf_2
xbuf_wdata7 wdata7_s 0 0 vbench vbench wdata7 sky130_fd_sc_hd__buf_2
xbuf_wdata8 wdata8_s 0 0 vbench vbench wdata8 sky130_fd_sc_hd__buf_2
xbuf_wdata9 wdata9_s 0 0 vbench vbench wdata9 sky130_fd_sc_hd__buf_2
xbuf_wdata10 wdata10_s 0 0 vbench vbench wdata10 sky130_fd_sc_hd__buf_2
xbuf_wdata11 wdata11_s 0 0 vbench vbench wdata11 sky130_fd_sc_hd__buf_2
xbuf_wdata12 wdata12_s 0 0 vbench vbench wdata12 sky130_fd_sc_hd__buf_2
xbuf_wdata13 wdata13_s 0 0 vbench vbench wdata13 sky130_fd_sc_hd__buf_2
xbuf_wdata14 wdata14_s 0 0 vbench vbench wdata14 sky130_fd_sc_hd__buf_2
xbuf_wdata15 wdata15_s 0 0 vbench vbench wdata15 sky130_fd_sc_hd__buf_2
xbuf_raddr_a0 raddr_a0_s 0 0 vbench vbench raddr_a0 sky130_fd_sc_hd__buf_2
xbuf_raddr_a1 raddr_a1_s 0 0 vbench vbench raddr_a1 sky130_fd_sc_hd__buf_2
xbuf_raddr_a2 raddr_a2_s 0 0 vbench vbench raddr_a2 sky130_fd_sc_hd__buf_2
xbuf_raddr_a3 raddr_a3_s 0 0 vbench vbench raddr_a3 sky130_fd_sc_hd__buf_2
xbuf_raddr_b0 raddr_b0_s 0 0 vbench vbench raddr_b0 sky130_fd_sc_hd__buf_2
xbuf_raddr_b1 raddr_b1_s 0 0 vbench vbench raddr_b1 sky130_fd_sc_hd__buf_2
xbuf_raddr_b2 raddr_b2_s 0 0 vbench vbench raddr_b2 sky130_fd_sc_hd__buf_2
xbuf_raddr_b3 raddr_b3_s 0 0 vbench vbench raddr_b3 sky130_fd_sc_hd__buf_2
