poise_rf weakest read stack: bitline split of 128 mismatched stacks at the trained code

* The code that training applies at ss_cold with the drawn core, T = 2 plus
* the guard step (macro bench at ss_cold, 1.62 V, run of 2026-12-23). A
* change that moves it must move this value.
.param code=3
.param period=10n

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK AND PRECHARGE
vclock clock_in 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xbuf_clk clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbuf_pcb clock_in 0 0 vbench vbench pcb sky130_fd_sc_hd__buf_4

* CODE
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*floor(code/8)}
vcb0 cb0 0 {vdd - vdd*(code - 2*floor(code/2))}
vcb1 cb1 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vcb2 cb2 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vcb3 cb3 0 {vdd - vdd*floor(code/8)}

* TIMING
xbias vbp vpwr 0 rf_bias
xdl clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae saeb
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 vpwr 0 rf_delay_line
xrclk clk saeb vbp rclk vpwr 0 rf_wl_delay
xflag sae clk done flag vpwr 0 rf_sae_flag
cw_done done 0 9f
cw_rclk rclk 0 15f

* WORDLINES
* Word k is selected in cycle k, from the falling edge before its rising edge.
vselect0 select0 0 pulse(0 {vdd} {(10*0+0.5)*1n} 100p 100p 9.6n 200n)
vselect1 select1 0 pulse(0 {vdd} {(10*1+0.5)*1n} 100p 100p 9.6n 200n)
vselect2 select2 0 pulse(0 {vdd} {(10*2+0.5)*1n} 100p 100p 9.6n 200n)
vselect3 select3 0 pulse(0 {vdd} {(10*3+0.5)*1n} 100p 100p 9.6n 200n)
vselect4 select4 0 pulse(0 {vdd} {(10*4+0.5)*1n} 100p 100p 9.6n 200n)
vselect5 select5 0 pulse(0 {vdd} {(10*5+0.5)*1n} 100p 100p 9.6n 200n)
vselect6 select6 0 pulse(0 {vdd} {(10*6+0.5)*1n} 100p 100p 9.6n 200n)
vselect7 select7 0 pulse(0 {vdd} {(10*7+0.5)*1n} 100p 100p 9.6n 200n)
vselect8 select8 0 pulse(0 {vdd} {(10*8+0.5)*1n} 100p 100p 9.6n 200n)
vselect9 select9 0 pulse(0 {vdd} {(10*9+0.5)*1n} 100p 100p 9.6n 200n)
vselect10 select10 0 pulse(0 {vdd} {(10*10+0.5)*1n} 100p 100p 9.6n 200n)
vselect11 select11 0 pulse(0 {vdd} {(10*11+0.5)*1n} 100p 100p 9.6n 200n)
vselect12 select12 0 pulse(0 {vdd} {(10*12+0.5)*1n} 100p 100p 9.6n 200n)
vselect13 select13 0 pulse(0 {vdd} {(10*13+0.5)*1n} 100p 100p 9.6n 200n)
vselect14 select14 0 pulse(0 {vdd} {(10*14+0.5)*1n} 100p 100p 9.6n 200n)
vselect15 select15 0 pulse(0 {vdd} {(10*15+0.5)*1n} 100p 100p 9.6n 200n)
xword0 select0 vpwr rclk wl0 vpwr 0 rf_wordline
cw_wl0 wl0 0 12f
xword1 select1 vpwr rclk wl1 vpwr 0 rf_wordline
cw_wl1 wl1 0 12f
xword2 select2 vpwr rclk wl2 vpwr 0 rf_wordline
cw_wl2 wl2 0 12f
xword3 select3 vpwr rclk wl3 vpwr 0 rf_wordline
cw_wl3 wl3 0 12f
xword4 select4 vpwr rclk wl4 vpwr 0 rf_wordline
cw_wl4 wl4 0 12f
xword5 select5 vpwr rclk wl5 vpwr 0 rf_wordline
cw_wl5 wl5 0 12f
xword6 select6 vpwr rclk wl6 vpwr 0 rf_wordline
cw_wl6 wl6 0 12f
xword7 select7 vpwr rclk wl7 vpwr 0 rf_wordline
cw_wl7 wl7 0 12f
xword8 select8 vpwr rclk wl8 vpwr 0 rf_wordline
cw_wl8 wl8 0 12f
xword9 select9 vpwr rclk wl9 vpwr 0 rf_wordline
cw_wl9 wl9 0 12f
xword10 select10 vpwr rclk wl10 vpwr 0 rf_wordline
cw_wl10 wl10 0 12f
xword11 select11 vpwr rclk wl11 vpwr 0 rf_wordline
cw_wl11 wl11 0 12f
xword12 select12 vpwr rclk wl12 vpwr 0 rf_wordline
cw_wl12 wl12 0 12f
xword13 select13 vpwr rclk wl13 vpwr 0 rf_wordline
cw_wl13 wl13 0 12f
xword14 select14 vpwr rclk wl14 vpwr 0 rf_wordline
cw_wl14 wl14 0 12f
xword15 select15 vpwr rclk wl15 vpwr 0 rf_wordline
cw_wl15 wl15 0 12f

* COLUMNS
* Eight columns of port A. The other eight amplifiers load the line.
xcell0_0 0 vpwr vpwr wl0 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_1 0 vpwr vpwr wl1 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_2 0 vpwr vpwr wl2 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_3 0 vpwr vpwr wl3 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_4 0 vpwr vpwr wl4 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_5 0 vpwr vpwr wl5 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_6 0 vpwr vpwr wl6 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_7 0 vpwr vpwr wl7 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_8 0 vpwr vpwr wl8 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_9 0 vpwr vpwr wl9 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_10 0 vpwr vpwr wl10 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_11 0 vpwr vpwr wl11 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_12 0 vpwr vpwr wl12 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_13 0 vpwr vpwr wl13 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_14 0 vpwr vpwr wl14 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xcell0_15 0 vpwr vpwr wl15 rbl0 rblb0 0 vpwr vpwr vpwr 0 rf_cell
xprecharge0 pcb rbl0 rblb0 vpwr rf_precharge
xsense0 rbl0 rblb0 sl0 out0 outb0 vpwr 0 rf_sense_amp
xdone0 out0 outb0 done 0 rf_done_stack
cw_rbl0 rbl0 0 7.4f
cw_rblb0 rblb0 0 7.4f
xcell1_0 0 vpwr vpwr wl0 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_1 0 vpwr vpwr wl1 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_2 0 vpwr vpwr wl2 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_3 0 vpwr vpwr wl3 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_4 0 vpwr vpwr wl4 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_5 0 vpwr vpwr wl5 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_6 0 vpwr vpwr wl6 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_7 0 vpwr vpwr wl7 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_8 0 vpwr vpwr wl8 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_9 0 vpwr vpwr wl9 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_10 0 vpwr vpwr wl10 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_11 0 vpwr vpwr wl11 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_12 0 vpwr vpwr wl12 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_13 0 vpwr vpwr wl13 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_14 0 vpwr vpwr wl14 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xcell1_15 0 vpwr vpwr wl15 rbl1 rblb1 0 vpwr vpwr vpwr 0 rf_cell
xprecharge1 pcb rbl1 rblb1 vpwr rf_precharge
xsense1 rbl1 rblb1 sl1 out1 outb1 vpwr 0 rf_sense_amp
xdone1 out1 outb1 done 0 rf_done_stack
cw_rbl1 rbl1 0 7.4f
cw_rblb1 rblb1 0 7.4f
xcell2_0 0 vpwr vpwr wl0 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_1 0 vpwr vpwr wl1 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_2 0 vpwr vpwr wl2 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_3 0 vpwr vpwr wl3 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_4 0 vpwr vpwr wl4 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_5 0 vpwr vpwr wl5 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_6 0 vpwr vpwr wl6 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_7 0 vpwr vpwr wl7 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_8 0 vpwr vpwr wl8 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_9 0 vpwr vpwr wl9 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_10 0 vpwr vpwr wl10 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_11 0 vpwr vpwr wl11 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_12 0 vpwr vpwr wl12 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_13 0 vpwr vpwr wl13 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_14 0 vpwr vpwr wl14 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xcell2_15 0 vpwr vpwr wl15 rbl2 rblb2 0 vpwr vpwr vpwr 0 rf_cell
xprecharge2 pcb rbl2 rblb2 vpwr rf_precharge
xsense2 rbl2 rblb2 sl2 out2 outb2 vpwr 0 rf_sense_amp
xdone2 out2 outb2 done 0 rf_done_stack
cw_rbl2 rbl2 0 7.4f
cw_rblb2 rblb2 0 7.4f
xcell3_0 0 vpwr vpwr wl0 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_1 0 vpwr vpwr wl1 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_2 0 vpwr vpwr wl2 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_3 0 vpwr vpwr wl3 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_4 0 vpwr vpwr wl4 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_5 0 vpwr vpwr wl5 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_6 0 vpwr vpwr wl6 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_7 0 vpwr vpwr wl7 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_8 0 vpwr vpwr wl8 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_9 0 vpwr vpwr wl9 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_10 0 vpwr vpwr wl10 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_11 0 vpwr vpwr wl11 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_12 0 vpwr vpwr wl12 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_13 0 vpwr vpwr wl13 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_14 0 vpwr vpwr wl14 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xcell3_15 0 vpwr vpwr wl15 rbl3 rblb3 0 vpwr vpwr vpwr 0 rf_cell
xprecharge3 pcb rbl3 rblb3 vpwr rf_precharge
xsense3 rbl3 rblb3 sl3 out3 outb3 vpwr 0 rf_sense_amp
xdone3 out3 outb3 done 0 rf_done_stack
cw_rbl3 rbl3 0 7.4f
cw_rblb3 rblb3 0 7.4f
xcell4_0 0 vpwr vpwr wl0 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_1 0 vpwr vpwr wl1 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_2 0 vpwr vpwr wl2 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_3 0 vpwr vpwr wl3 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_4 0 vpwr vpwr wl4 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_5 0 vpwr vpwr wl5 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_6 0 vpwr vpwr wl6 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_7 0 vpwr vpwr wl7 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_8 0 vpwr vpwr wl8 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_9 0 vpwr vpwr wl9 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_10 0 vpwr vpwr wl10 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_11 0 vpwr vpwr wl11 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_12 0 vpwr vpwr wl12 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_13 0 vpwr vpwr wl13 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_14 0 vpwr vpwr wl14 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xcell4_15 0 vpwr vpwr wl15 rbl4 rblb4 0 vpwr vpwr vpwr 0 rf_cell
xprecharge4 pcb rbl4 rblb4 vpwr rf_precharge
xsense4 rbl4 rblb4 sl4 out4 outb4 vpwr 0 rf_sense_amp
xdone4 out4 outb4 done 0 rf_done_stack
cw_rbl4 rbl4 0 7.4f
cw_rblb4 rblb4 0 7.4f
xcell5_0 0 vpwr vpwr wl0 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_1 0 vpwr vpwr wl1 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_2 0 vpwr vpwr wl2 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_3 0 vpwr vpwr wl3 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_4 0 vpwr vpwr wl4 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_5 0 vpwr vpwr wl5 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_6 0 vpwr vpwr wl6 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_7 0 vpwr vpwr wl7 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_8 0 vpwr vpwr wl8 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_9 0 vpwr vpwr wl9 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_10 0 vpwr vpwr wl10 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_11 0 vpwr vpwr wl11 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_12 0 vpwr vpwr wl12 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_13 0 vpwr vpwr wl13 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_14 0 vpwr vpwr wl14 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xcell5_15 0 vpwr vpwr wl15 rbl5 rblb5 0 vpwr vpwr vpwr 0 rf_cell
xprecharge5 pcb rbl5 rblb5 vpwr rf_precharge
xsense5 rbl5 rblb5 sl5 out5 outb5 vpwr 0 rf_sense_amp
xdone5 out5 outb5 done 0 rf_done_stack
cw_rbl5 rbl5 0 7.4f
cw_rblb5 rblb5 0 7.4f
xcell6_0 0 vpwr vpwr wl0 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_1 0 vpwr vpwr wl1 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_2 0 vpwr vpwr wl2 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_3 0 vpwr vpwr wl3 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_4 0 vpwr vpwr wl4 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_5 0 vpwr vpwr wl5 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_6 0 vpwr vpwr wl6 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_7 0 vpwr vpwr wl7 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_8 0 vpwr vpwr wl8 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_9 0 vpwr vpwr wl9 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_10 0 vpwr vpwr wl10 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_11 0 vpwr vpwr wl11 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_12 0 vpwr vpwr wl12 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_13 0 vpwr vpwr wl13 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_14 0 vpwr vpwr wl14 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xcell6_15 0 vpwr vpwr wl15 rbl6 rblb6 0 vpwr vpwr vpwr 0 rf_cell
xprecharge6 pcb rbl6 rblb6 vpwr rf_precharge
xsense6 rbl6 rblb6 sl6 out6 outb6 vpwr 0 rf_sense_amp
xdone6 out6 outb6 done 0 rf_done_stack
cw_rbl6 rbl6 0 7.4f
cw_rblb6 rblb6 0 7.4f
xcell7_0 0 vpwr vpwr wl0 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_1 0 vpwr vpwr wl1 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_2 0 vpwr vpwr wl2 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_3 0 vpwr vpwr wl3 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_4 0 vpwr vpwr wl4 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_5 0 vpwr vpwr wl5 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_6 0 vpwr vpwr wl6 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_7 0 vpwr vpwr wl7 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_8 0 vpwr vpwr wl8 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_9 0 vpwr vpwr wl9 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_10 0 vpwr vpwr wl10 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_11 0 vpwr vpwr wl11 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_12 0 vpwr vpwr wl12 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_13 0 vpwr vpwr wl13 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_14 0 vpwr vpwr wl14 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xcell7_15 0 vpwr vpwr wl15 rbl7 rblb7 0 vpwr vpwr vpwr 0 rf_cell
xprecharge7 pcb rbl7 rblb7 vpwr rf_precharge
xsense7 rbl7 rblb7 sl7 out7 outb7 vpwr 0 rf_sense_amp
xdone7 out7 outb7 done 0 rf_done_stack
cw_rbl7 rbl7 0 7.4f
cw_rblb7 rblb7 0 7.4f
xsense8 vpwr vpwr sl8 out8 outb8 vpwr 0 rf_sense_amp
xdone8 out8 outb8 done 0 rf_done_stack
xsense9 vpwr vpwr sl9 out9 outb9 vpwr 0 rf_sense_amp
xdone9 out9 outb9 done 0 rf_done_stack
xsense10 vpwr vpwr sl10 out10 outb10 vpwr 0 rf_sense_amp
xdone10 out10 outb10 done 0 rf_done_stack
xsense11 vpwr vpwr sl11 out11 outb11 vpwr 0 rf_sense_amp
xdone11 out11 outb11 done 0 rf_done_stack
xsense12 vpwr vpwr sl12 out12 outb12 vpwr 0 rf_sense_amp
xdone12 out12 outb12 done 0 rf_done_stack
xsense13 vpwr vpwr sl13 out13 outb13 vpwr 0 rf_sense_amp
xdone13 out13 outb13 done 0 rf_done_stack
xsense14 vpwr vpwr sl14 out14 outb14 vpwr 0 rf_sense_amp
xdone14 out14 outb14 done 0 rf_done_stack
xsense15 vpwr vpwr sl15 out15 outb15 vpwr 0 rf_sense_amp
xdone15 out15 outb15 done 0 rf_done_stack

* DATA
* Neighbouring cells hold opposite bits, so every column reads both ways.
.ic v(xcell0_0.q)={vdd} v(xcell0_0.qb)=0
.ic v(xcell0_1.q)=0 v(xcell0_1.qb)={vdd}
.ic v(xcell0_2.q)={vdd} v(xcell0_2.qb)=0
.ic v(xcell0_3.q)=0 v(xcell0_3.qb)={vdd}
.ic v(xcell0_4.q)={vdd} v(xcell0_4.qb)=0
.ic v(xcell0_5.q)=0 v(xcell0_5.qb)={vdd}
.ic v(xcell0_6.q)={vdd} v(xcell0_6.qb)=0
.ic v(xcell0_7.q)=0 v(xcell0_7.qb)={vdd}
.ic v(xcell0_8.q)={vdd} v(xcell0_8.qb)=0
.ic v(xcell0_9.q)=0 v(xcell0_9.qb)={vdd}
.ic v(xcell0_10.q)={vdd} v(xcell0_10.qb)=0
.ic v(xcell0_11.q)=0 v(xcell0_11.qb)={vdd}
.ic v(xcell0_12.q)={vdd} v(xcell0_12.qb)=0
.ic v(xcell0_13.q)=0 v(xcell0_13.qb)={vdd}
.ic v(xcell0_14.q)={vdd} v(xcell0_14.qb)=0
.ic v(xcell0_15.q)=0 v(xcell0_15.qb)={vdd}
.ic v(xcell1_0.q)=0 v(xcell1_0.qb)={vdd}
.ic v(xcell1_1.q)={vdd} v(xcell1_1.qb)=0
.ic v(xcell1_2.q)=0 v(xcell1_2.qb)={vdd}
.ic v(xcell1_3.q)={vdd} v(xcell1_3.qb)=0
.ic v(xcell1_4.q)=0 v(xcell1_4.qb)={vdd}
.ic v(xcell1_5.q)={vdd} v(xcell1_5.qb)=0
.ic v(xcell1_6.q)=0 v(xcell1_6.qb)={vdd}
.ic v(xcell1_7.q)={vdd} v(xcell1_7.qb)=0
.ic v(xcell1_8.q)=0 v(xcell1_8.qb)={vdd}
.ic v(xcell1_9.q)={vdd} v(xcell1_9.qb)=0
.ic v(xcell1_10.q)=0 v(xcell1_10.qb)={vdd}
.ic v(xcell1_11.q)={vdd} v(xcell1_11.qb)=0
.ic v(xcell1_12.q)=0 v(xcell1_12.qb)={vdd}
.ic v(xcell1_13.q)={vdd} v(xcell1_13.qb)=0
.ic v(xcell1_14.q)=0 v(xcell1_14.qb)={vdd}
.ic v(xcell1_15.q)={vdd} v(xcell1_15.qb)=0
.ic v(xcell2_0.q)={vdd} v(xcell2_0.qb)=0
.ic v(xcell2_1.q)=0 v(xcell2_1.qb)={vdd}
.ic v(xcell2_2.q)={vdd} v(xcell2_2.qb)=0
.ic v(xcell2_3.q)=0 v(xcell2_3.qb)={vdd}
.ic v(xcell2_4.q)={vdd} v(xcell2_4.qb)=0
.ic v(xcell2_5.q)=0 v(xcell2_5.qb)={vdd}
.ic v(xcell2_6.q)={vdd} v(xcell2_6.qb)=0
.ic v(xcell2_7.q)=0 v(xcell2_7.qb)={vdd}
.ic v(xcell2_8.q)={vdd} v(xcell2_8.qb)=0
.ic v(xcell2_9.q)=0 v(xcell2_9.qb)={vdd}
.ic v(xcell2_10.q)={vdd} v(xcell2_10.qb)=0
.ic v(xcell2_11.q)=0 v(xcell2_11.qb)={vdd}
.ic v(xcell2_12.q)={vdd} v(xcell2_12.qb)=0
.ic v(xcell2_13.q)=0 v(xcell2_13.qb)={vdd}
.ic v(xcell2_14.q)={vdd} v(xcell2_14.qb)=0
.ic v(xcell2_15.q)=0 v(xcell2_15.qb)={vdd}
.ic v(xcell3_0.q)=0 v(xcell3_0.qb)={vdd}
.ic v(xcell3_1.q)={vdd} v(xcell3_1.qb)=0
.ic v(xcell3_2.q)=0 v(xcell3_2.qb)={vdd}
.ic v(xcell3_3.q)={vdd} v(xcell3_3.qb)=0
.ic v(xcell3_4.q)=0 v(xcell3_4.qb)={vdd}
.ic v(xcell3_5.q)={vdd} v(xcell3_5.qb)=0
.ic v(xcell3_6.q)=0 v(xcell3_6.qb)={vdd}
.ic v(xcell3_7.q)={vdd} v(xcell3_7.qb)=0
.ic v(xcell3_8.q)=0 v(xcell3_8.qb)={vdd}
.ic v(xcell3_9.q)={vdd} v(xcell3_9.qb)=0
.ic v(xcell3_10.q)=0 v(xcell3_10.qb)={vdd}
.ic v(xcell3_11.q)={vdd} v(xcell3_11.qb)=0
.ic v(xcell3_12.q)=0 v(xcell3_12.qb)={vdd}
.ic v(xcell3_13.q)={vdd} v(xcell3_13.qb)=0
.ic v(xcell3_14.q)=0 v(xcell3_14.qb)={vdd}
.ic v(xcell3_15.q)={vdd} v(xcell3_15.qb)=0
.ic v(xcell4_0.q)={vdd} v(xcell4_0.qb)=0
.ic v(xcell4_1.q)=0 v(xcell4_1.qb)={vdd}
.ic v(xcell4_2.q)={vdd} v(xcell4_2.qb)=0
.ic v(xcell4_3.q)=0 v(xcell4_3.qb)={vdd}
.ic v(xcell4_4.q)={vdd} v(xcell4_4.qb)=0
.ic v(xcell4_5.q)=0 v(xcell4_5.qb)={vdd}
.ic v(xcell4_6.q)={vdd} v(xcell4_6.qb)=0
.ic v(xcell4_7.q)=0 v(xcell4_7.qb)={vdd}
.ic v(xcell4_8.q)={vdd} v(xcell4_8.qb)=0
.ic v(xcell4_9.q)=0 v(xcell4_9.qb)={vdd}
.ic v(xcell4_10.q)={vdd} v(xcell4_10.qb)=0
.ic v(xcell4_11.q)=0 v(xcell4_11.qb)={vdd}
.ic v(xcell4_12.q)={vdd} v(xcell4_12.qb)=0
.ic v(xcell4_13.q)=0 v(xcell4_13.qb)={vdd}
.ic v(xcell4_14.q)={vdd} v(xcell4_14.qb)=0
.ic v(xcell4_15.q)=0 v(xcell4_15.qb)={vdd}
.ic v(xcell5_0.q)=0 v(xcell5_0.qb)={vdd}
.ic v(xcell5_1.q)={vdd} v(xcell5_1.qb)=0
.ic v(xcell5_2.q)=0 v(xcell5_2.qb)={vdd}
.ic v(xcell5_3.q)={vdd} v(xcell5_3.qb)=0
.ic v(xcell5_4.q)=0 v(xcell5_4.qb)={vdd}
.ic v(xcell5_5.q)={vdd} v(xcell5_5.qb)=0
.ic v(xcell5_6.q)=0 v(xcell5_6.qb)={vdd}
.ic v(xcell5_7.q)={vdd} v(xcell5_7.qb)=0
.ic v(xcell5_8.q)=0 v(xcell5_8.qb)={vdd}
.ic v(xcell5_9.q)={vdd} v(xcell5_9.qb)=0
.ic v(xcell5_10.q)=0 v(xcell5_10.qb)={vdd}
.ic v(xcell5_11.q)={vdd} v(xcell5_11.qb)=0
.ic v(xcell5_12.q)=0 v(xcell5_12.qb)={vdd}
.ic v(xcell5_13.q)={vdd} v(xcell5_13.qb)=0
.ic v(xcell5_14.q)=0 v(xcell5_14.qb)={vdd}
.ic v(xcell5_15.q)={vdd} v(xcell5_15.qb)=0
.ic v(xcell6_0.q)={vdd} v(xcell6_0.qb)=0
.ic v(xcell6_1.q)=0 v(xcell6_1.qb)={vdd}
.ic v(xcell6_2.q)={vdd} v(xcell6_2.qb)=0
.ic v(xcell6_3.q)=0 v(xcell6_3.qb)={vdd}
.ic v(xcell6_4.q)={vdd} v(xcell6_4.qb)=0
.ic v(xcell6_5.q)=0 v(xcell6_5.qb)={vdd}
.ic v(xcell6_6.q)={vdd} v(xcell6_6.qb)=0
.ic v(xcell6_7.q)=0 v(xcell6_7.qb)={vdd}
.ic v(xcell6_8.q)={vdd} v(xcell6_8.qb)=0
.ic v(xcell6_9.q)=0 v(xcell6_9.qb)={vdd}
.ic v(xcell6_10.q)={vdd} v(xcell6_10.qb)=0
.ic v(xcell6_11.q)=0 v(xcell6_11.qb)={vdd}
.ic v(xcell6_12.q)={vdd} v(xcell6_12.qb)=0
.ic v(xcell6_13.q)=0 v(xcell6_13.qb)={vdd}
.ic v(xcell6_14.q)={vdd} v(xcell6_14.qb)=0
.ic v(xcell6_15.q)=0 v(xcell6_15.qb)={vdd}
.ic v(xcell7_0.q)=0 v(xcell7_0.qb)={vdd}
.ic v(xcell7_1.q)={vdd} v(xcell7_1.qb)=0
.ic v(xcell7_2.q)=0 v(xcell7_2.qb)={vdd}
.ic v(xcell7_3.q)={vdd} v(xcell7_3.qb)=0
.ic v(xcell7_4.q)=0 v(xcell7_4.qb)={vdd}
.ic v(xcell7_5.q)={vdd} v(xcell7_5.qb)=0
.ic v(xcell7_6.q)=0 v(xcell7_6.qb)={vdd}
.ic v(xcell7_7.q)={vdd} v(xcell7_7.qb)=0
.ic v(xcell7_8.q)=0 v(xcell7_8.qb)={vdd}
.ic v(xcell7_9.q)={vdd} v(xcell7_9.qb)=0
.ic v(xcell7_10.q)=0 v(xcell7_10.qb)={vdd}
.ic v(xcell7_11.q)={vdd} v(xcell7_11.qb)=0
.ic v(xcell7_12.q)=0 v(xcell7_12.qb)={vdd}
.ic v(xcell7_13.q)={vdd} v(xcell7_13.qb)=0
.ic v(xcell7_14.q)=0 v(xcell7_14.qb)={vdd}
.ic v(xcell7_15.q)={vdd} v(xcell7_15.qb)=0
.ic v(vbp)={vdd-1.1}

.csparam vhalf={vdd/2}
.save clk sae
.save rbl0 rblb0
.save rbl1 rblb1
.save rbl2 rblb2
.save rbl3 rblb3
.save rbl4 rblb4
.save rbl5 rblb5
.save rbl6 rblb6
.save rbl7 rblb7
.save wl0
.save wl1
.save wl2
.save wl3
.save wl4
.save wl5
.save wl6
.save wl7
.save wl8
.save wl9
.save wl10
.save wl11
.save wl12
.save wl13
.save wl14
.save wl15

.control
tran 10p 165n 0 100p

* SPLIT OF EVERY STACK AT SAE
let splits = vector(128)
let wordline_late = 0
let k = 0
while k lt 16
  let start = (k + 0.5)*10e-9 - 1e-9
  meas tran clock_rise when v(clk)=$&vhalf rise=1 td=$&start
  meas tran sense_rise when v(sae)=$&vhalf rise=1 td=$&clock_rise
  meas tran word_fall when v(wl{$&k})=$&vhalf fall=1 td=$&clock_rise
  let late = word_fall - sense_rise
  let wordline_late = wordline_late + (late - wordline_late)*(late gt wordline_late)
  let j = 0
  while j lt 8
    meas tran high_side find v(rbl{$&j}) at=$&sense_rise
    meas tran low_side find v(rblb{$&j}) at=$&sense_rise
    let splits[16*j + k] = abs(high_side - low_side)
    let j = j + 1
  end
  let k = k + 1
end

* TAIL OF 1,024 STACKS
* The least of 1,024 normal samples lies about 3.2 sigma below their mean.
let split_mean = mean(splits)
let split_sigma = sqrt(mean((splits - split_mean)^2))
let weakest = split_mean - 3.2*split_sigma
let least = vecmin(splits)
let mean_mv = split_mean*1e3
let sigma_mv = split_sigma*1e3
let weakest_mv = weakest*1e3
let least_mv = least*1e3
let wordline_after_sae_ns = wordline_late*1e9
echo "split_mean_mv = $&mean_mv"
echo "split_sigma_mv = $&sigma_mv"
echo "least_split_mv = $&least_mv"
echo "weakest_split_mv = $&weakest_mv"
echo "wordline_after_sae_ns = $&wordline_after_sae_ns"
.endc
