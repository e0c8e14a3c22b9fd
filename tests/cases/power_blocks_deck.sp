power_blocks test deck: every block a resistor from its supply, 1 V
.subckt load_1k vpwr vgnd
r1 vpwr vgnd 1k
.ends
.subckt rf_control a vpwr vgnd
xr vpwr vgnd load_1k
.ends
.subckt rf_decoder a vpwr vgnd
r1 vpwr vgnd 2k
.ends
.subckt rf_timing a vpwr vgnd
r1 vpwr vgnd 4k
.ends
.subckt rf_array a vpwr vgnd
r1 vpwr vgnd 5k
.ends
.subckt rf_buf a q qb vpwr vgnd
r1 vpwr vgnd 10k
.ends
.subckt sky130_fd_sc_hd__kit A VGND VNB VPB VPWR Y
r1 VPWR VGND 20k
.ends
.subckt rf_core a vpwr vgnd
xctl a vpwr vgnd rf_control
xdec a vpwr vgnd rf_decoder
xtim a vpwr vgnd rf_timing
xarr a vpwr vgnd rf_array
.ends
.subckt poise_rf a vpwr vgnd
xcore a vpwr vgnd rf_core
xsync_gate a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xsync_root a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xsync_clk a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xsync_meta a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xsync_out a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xgate a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xgate_root a vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__kit
xpin_ready a q qb vpwr vgnd rf_buf
xpin_failed a q qb vpwr vgnd rf_buf
.ends
vsource vpwr 0 1
xdut a vpwr 0 poise_rf
.control
tran 1n 340n
.endc
.end
