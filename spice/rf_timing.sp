.subckt rf_timing clk c0 c1 c2 c3 cb0 cb1 cb2 cb3 sae_a0 sae_a1 sae_a2 sae_a3 sae_a4 sae_a5
+ sae_a6 sae_a7 sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 sae_b0 sae_b1
+ sae_b2 sae_b3 sae_b4 sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13
+ sae_b14 sae_b15 rclk_a rclk_b done_a done_b flag_a flag_b vpwr vgnd

* SHARED BIAS
xbias vbp vpwr vgnd rf_bias

* PORT A
xdla clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae_a saeb_a sae_a0 sae_a1 sae_a2 sae_a3 sae_a4
+ sae_a5 sae_a6 sae_a7 sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 vpwr vgnd
+ rf_delay_line
xwla clk saeb_a vbp rclk_a vpwr vgnd rf_wl_delay
xfla sae_a clk done_a flag_a vpwr vgnd rf_sae_flag

* PORT B
xdlb clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae_b saeb_b sae_b0 sae_b1 sae_b2 sae_b3 sae_b4
+ sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13 sae_b14 sae_b15 vpwr vgnd
+ rf_delay_line
xwlb clk saeb_b vbp rclk_b vpwr vgnd rf_wl_delay
xflb sae_b clk done_b flag_b vpwr vgnd rf_sae_flag
.ends
