.subckt rf_decoder ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 rb0 rb1 rb2 rb3 rbb0 rbb1 rbb2 rbb3 wa0
+ wa1 wa2 wa3 wab0 wab1 wab2 wab3 rclk_a rclk_b wclk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8
+ rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9
+ rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 vpwr vgnd

* READ PORT A
xra_lo ra0 rab0 ra1 rab1 ra_lo0 ra_lo1 ra_lo2 ra_lo3 vpwr vgnd rf_predecode
xra_hi ra2 rab2 ra3 rab3 ra_hi0 ra_hi1 ra_hi2 ra_hi3 vpwr vgnd rf_predecode
xrwa0 ra_lo0 ra_hi0 rclk_a rwa0 vpwr vgnd rf_wordline
xrwa1 ra_lo1 ra_hi0 rclk_a rwa1 vpwr vgnd rf_wordline
xrwa2 ra_lo2 ra_hi0 rclk_a rwa2 vpwr vgnd rf_wordline
xrwa3 ra_lo3 ra_hi0 rclk_a rwa3 vpwr vgnd rf_wordline
xrwa4 ra_lo0 ra_hi1 rclk_a rwa4 vpwr vgnd rf_wordline
xrwa5 ra_lo1 ra_hi1 rclk_a rwa5 vpwr vgnd rf_wordline
xrwa6 ra_lo2 ra_hi1 rclk_a rwa6 vpwr vgnd rf_wordline
xrwa7 ra_lo3 ra_hi1 rclk_a rwa7 vpwr vgnd rf_wordline
xrwa8 ra_lo0 ra_hi2 rclk_a rwa8 vpwr vgnd rf_wordline
xrwa9 ra_lo1 ra_hi2 rclk_a rwa9 vpwr vgnd rf_wordline
xrwa10 ra_lo2 ra_hi2 rclk_a rwa10 vpwr vgnd rf_wordline
xrwa11 ra_lo3 ra_hi2 rclk_a rwa11 vpwr vgnd rf_wordline
xrwa12 ra_lo0 ra_hi3 rclk_a rwa12 vpwr vgnd rf_wordline
xrwa13 ra_lo1 ra_hi3 rclk_a rwa13 vpwr vgnd rf_wordline
xrwa14 ra_lo2 ra_hi3 rclk_a rwa14 vpwr vgnd rf_wordline
xrwa15 ra_lo3 ra_hi3 rclk_a rwa15 vpwr vgnd rf_wordline

* READ PORT B
xrb_lo rb0 rbb0 rb1 rbb1 rb_lo0 rb_lo1 rb_lo2 rb_lo3 vpwr vgnd rf_predecode
xrb_hi rb2 rbb2 rb3 rbb3 rb_hi0 rb_hi1 rb_hi2 rb_hi3 vpwr vgnd rf_predecode
xrwb0 rb_lo0 rb_hi0 rclk_b rwb0 vpwr vgnd rf_wordline
xrwb1 rb_lo1 rb_hi0 rclk_b rwb1 vpwr vgnd rf_wordline
xrwb2 rb_lo2 rb_hi0 rclk_b rwb2 vpwr vgnd rf_wordline
xrwb3 rb_lo3 rb_hi0 rclk_b rwb3 vpwr vgnd rf_wordline
xrwb4 rb_lo0 rb_hi1 rclk_b rwb4 vpwr vgnd rf_wordline
xrwb5 rb_lo1 rb_hi1 rclk_b rwb5 vpwr vgnd rf_wordline
xrwb6 rb_lo2 rb_hi1 rclk_b rwb6 vpwr vgnd rf_wordline
xrwb7 rb_lo3 rb_hi1 rclk_b rwb7 vpwr vgnd rf_wordline
xrwb8 rb_lo0 rb_hi2 rclk_b rwb8 vpwr vgnd rf_wordline
xrwb9 rb_lo1 rb_hi2 rclk_b rwb9 vpwr vgnd rf_wordline
xrwb10 rb_lo2 rb_hi2 rclk_b rwb10 vpwr vgnd rf_wordline
xrwb11 rb_lo3 rb_hi2 rclk_b rwb11 vpwr vgnd rf_wordline
xrwb12 rb_lo0 rb_hi3 rclk_b rwb12 vpwr vgnd rf_wordline
xrwb13 rb_lo1 rb_hi3 rclk_b rwb13 vpwr vgnd rf_wordline
xrwb14 rb_lo2 rb_hi3 rclk_b rwb14 vpwr vgnd rf_wordline
xrwb15 rb_lo3 rb_hi3 rclk_b rwb15 vpwr vgnd rf_wordline

* WRITE PORT
xwa_lo wa0 wab0 wa1 wab1 wa_lo0 wa_lo1 wa_lo2 wa_lo3 vpwr vgnd rf_predecode
xwa_hi wa2 wab2 wa3 wab3 wa_hi0 wa_hi1 wa_hi2 wa_hi3 vpwr vgnd rf_predecode
xwwl0 wa_lo0 wa_hi0 wclk wwl0 vpwr vgnd rf_wordline
xwwl1 wa_lo1 wa_hi0 wclk wwl1 vpwr vgnd rf_wordline
xwwl2 wa_lo2 wa_hi0 wclk wwl2 vpwr vgnd rf_wordline
xwwl3 wa_lo3 wa_hi0 wclk wwl3 vpwr vgnd rf_wordline
xwwl4 wa_lo0 wa_hi1 wclk wwl4 vpwr vgnd rf_wordline
xwwl5 wa_lo1 wa_hi1 wclk wwl5 vpwr vgnd rf_wordline
xwwl6 wa_lo2 wa_hi1 wclk wwl6 vpwr vgnd rf_wordline
xwwl7 wa_lo3 wa_hi1 wclk wwl7 vpwr vgnd rf_wordline
xwwl8 wa_lo0 wa_hi2 wclk wwl8 vpwr vgnd rf_wordline
xwwl9 wa_lo1 wa_hi2 wclk wwl9 vpwr vgnd rf_wordline
xwwl10 wa_lo2 wa_hi2 wclk wwl10 vpwr vgnd rf_wordline
xwwl11 wa_lo3 wa_hi2 wclk wwl11 vpwr vgnd rf_wordline
xwwl12 wa_lo0 wa_hi3 wclk wwl12 vpwr vgnd rf_wordline
xwwl13 wa_lo1 wa_hi3 wclk wwl13 vpwr vgnd rf_wordline
xwwl14 wa_lo2 wa_hi3 wclk wwl14 vpwr vgnd rf_wordline
xwwl15 wa_lo3 wa_hi3 wclk wwl15 vpwr vgnd rf_wordline

* CLOCK WIRE
* 16 final gates over about 70 um
cw_rclk_a rclk_a vgnd 15f
cw_rclk_b rclk_b vgnd 15f
cw_wclk wclk vgnd 15f
.ends
