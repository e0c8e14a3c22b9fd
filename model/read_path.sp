poise_rf read path: one read port from clk to rdata at all 16 codes

.param period=10n

* SUPPLY
vsource vpwr 0 {vdd}
vbias_supply vbias 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
* The macro's 10 ns period: at ss_cold, 1.62 V, code 15 fires the column's
* sense enable 3.25 ns after clk, its data follows 0.43 ns later and the flag
* 0.87 ns later (model bench, working tree of 2026-12-24), inside the 5 ns
* high phase.
vclock clock_in 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xbuf_clk clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
* The other port's line, read clock delay and flag, as the charge they draw
* from clk over a rising edge: 28 fF at ss_cold, 34 fF at tt and ff_cold at
* their own supplies (one-off deck of these cells alone, working tree of
* 2026-12-24). Without it the reads here came 2 to 5% before the macro's at
* the same code.
cw_clk_other clk 0 30f

* CODE
* Code k is applied 1 ns after the falling edge that precedes rising edge k,
* as the controller does, and reaches the tree through the macro's buffers.
vcode0 code0_s 0 pwl(0 0 {1*period+1n} 0 {1*period+1.1n} {vdd} {2*period+1n} {vdd}
+ {2*period+1.1n} 0 {3*period+1n} 0 {3*period+1.1n} {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0
+ {5*period+1n} 0 {5*period+1.1n} {vdd} {6*period+1n} {vdd} {6*period+1.1n} 0 {7*period+1n} 0
+ {7*period+1.1n} {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0 {9*period+1n} 0 {9*period+1.1n}
+ {vdd} {10*period+1n} {vdd} {10*period+1.1n} 0 {11*period+1n} 0 {11*period+1.1n} {vdd}
+ {12*period+1n} {vdd} {12*period+1.1n} 0 {13*period+1n} 0 {13*period+1.1n} {vdd} {14*period+1n}
+ {vdd} {14*period+1.1n} 0 {15*period+1n} 0 {15*period+1.1n} {vdd})
vcode1 code1_s 0 pwl(0 0 {2*period+1n} 0 {2*period+1.1n} {vdd} {4*period+1n} {vdd}
+ {4*period+1.1n} 0 {6*period+1n} 0 {6*period+1.1n} {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0
+ {10*period+1n} 0 {10*period+1.1n} {vdd} {12*period+1n} {vdd} {12*period+1.1n} 0 {14*period+1n}
+ 0 {14*period+1.1n} {vdd})
vcode2 code2_s 0 pwl(0 0 {4*period+1n} 0 {4*period+1.1n} {vdd} {8*period+1n} {vdd}
+ {8*period+1.1n} 0 {12*period+1n} 0 {12*period+1.1n} {vdd})
vcode3 code3_s 0 pwl(0 0 {8*period+1n} 0 {8*period+1.1n} {vdd})
xbuf_code0 code0_s c0 cb0 vpwr 0 rf_code_buf
xbuf_code1 code1_s c1 cb1 vpwr 0 rf_code_buf
xbuf_code2 code2_s c2 cb2 vpwr 0 rf_code_buf
xbuf_code3 code3_s c3 cb3 vpwr 0 rf_code_buf
* the other line's tree on the same code wires
xother_code0 c0 cb0 vpwr 0 code_load
xother_code1 c1 cb1 vpwr 0 code_load
xother_code2 c2 cb2 vpwr 0 code_load
xother_code3 c3 cb3 vpwr 0 code_load
.subckt code_load c cb vpwr vgnd
cgate_c c vgnd 12f
cgate_cb cb vgnd 12f
.ends

* LINE
xbias vbp vbias 0 rf_bias
xdl clk c0 cb0 c1 cb1 c2 cb2 c3 cb3 vbp sae saeb
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 vpwr 0 rf_delay_line

* SAE LOAD
* the other 14 columns' amplifiers on balanced inputs, the flag and the read clock gate
xsa2 vpwr vpwr sl2 o2 ob2 vpwr 0 rf_sense_amp
xsa3 vpwr vpwr sl3 o3 ob3 vpwr 0 rf_sense_amp
xsa4 vpwr vpwr sl4 o4 ob4 vpwr 0 rf_sense_amp
xsa5 vpwr vpwr sl5 o5 ob5 vpwr 0 rf_sense_amp
xsa6 vpwr vpwr sl6 o6 ob6 vpwr 0 rf_sense_amp
xsa7 vpwr vpwr sl7 o7 ob7 vpwr 0 rf_sense_amp
xsa8 vpwr vpwr sl8 o8 ob8 vpwr 0 rf_sense_amp
xsa9 vpwr vpwr sl9 o9 ob9 vpwr 0 rf_sense_amp
xsa10 vpwr vpwr sl10 o10 ob10 vpwr 0 rf_sense_amp
xsa11 vpwr vpwr sl11 o11 ob11 vpwr 0 rf_sense_amp
xsa12 vpwr vpwr sl12 o12 ob12 vpwr 0 rf_sense_amp
xsa13 vpwr vpwr sl13 o13 ob13 vpwr 0 rf_sense_amp
xsa14 vpwr vpwr sl14 o14 ob14 vpwr 0 rf_sense_amp
xsa15 vpwr vpwr sl15 o15 ob15 vpwr 0 rf_sense_amp
xflag sae clk done flag vpwr 0 rf_sae_flag
xrclk clk saeb vbp rclk vpwr 0 rf_wl_delay
cw_rclk rclk 0 15f

* CLOCKS
xclock clk ck ckb pcb pcb_b vpwr 0 rf_clock
xpins_ck ck vpwr 0 clock_pins
xpins_ckb ckb vpwr 0 clock_pins
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_pcb pcb 0 20f
xprecharge_b pcb_b vpwr precharge_row
xprecharge_b15 pcb_b vpwr vpwr vpwr rf_precharge
cw_pcb_b pcb_b 0 20f
* 8 address latches and 21 flip-flops, 21 um of nfet and of pfet gate on each clock
.subckt clock_pins c vpwr vgnd
xn vgnd c vgnd vgnd sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94
xp vpwr c vpwr vpwr sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94
.ends
.subckt precharge_row pcb vpwr
xp0 pcb vpwr vpwr vpwr rf_precharge
xp1 pcb vpwr vpwr vpwr rf_precharge
xp2 pcb vpwr vpwr vpwr rf_precharge
xp3 pcb vpwr vpwr vpwr rf_precharge
xp4 pcb vpwr vpwr vpwr rf_precharge
xp5 pcb vpwr vpwr vpwr rf_precharge
xp6 pcb vpwr vpwr vpwr rf_precharge
xp7 pcb vpwr vpwr vpwr rf_precharge
xp8 pcb vpwr vpwr vpwr rf_precharge
xp9 pcb vpwr vpwr vpwr rf_precharge
xp10 pcb vpwr vpwr vpwr rf_precharge
xp11 pcb vpwr vpwr vpwr rf_precharge
xp12 pcb vpwr vpwr vpwr rf_precharge
xp13 pcb vpwr vpwr vpwr rf_precharge
xp14 pcb vpwr vpwr vpwr rf_precharge
.ends
* port A's other 14 columns
.subckt other_precharges pcb vpwr
xp1 pcb vpwr vpwr vpwr rf_precharge
xp2 pcb vpwr vpwr vpwr rf_precharge
xp3 pcb vpwr vpwr vpwr rf_precharge
xp4 pcb vpwr vpwr vpwr rf_precharge
xp5 pcb vpwr vpwr vpwr rf_precharge
xp6 pcb vpwr vpwr vpwr rf_precharge
xp7 pcb vpwr vpwr vpwr rf_precharge
xp8 pcb vpwr vpwr vpwr rf_precharge
xp9 pcb vpwr vpwr vpwr rf_precharge
xp10 pcb vpwr vpwr vpwr rf_precharge
xp11 pcb vpwr vpwr vpwr rf_precharge
xp12 pcb vpwr vpwr vpwr rf_precharge
xp13 pcb vpwr vpwr vpwr rf_precharge
xp14 pcb vpwr vpwr vpwr rf_precharge
.ends

* ADDRESS
* Word 0 is read on even cycles and word 1 on odd ones. The predecoded lines
* change with the code, and ra_hi0 stays high.
vword0 word0_s 0 pulse({vdd} 0 {period+1n} 100p 100p {period-100p} {2*period})
vword1 word1_s 0 pulse(0 {vdd} {period+1n} 100p 100p {period-100p} {2*period})
xbuf_word0 word0_s 0 0 vbench vbench lo0 sky130_fd_sc_hd__buf_2
xbuf_word1 word1_s 0 0 vbench vbench lo1 sky130_fd_sc_hd__buf_2

* WORDLINES
xrw0 lo0 vpwr rclk word0 vpwr 0 rf_wordline
xrw1 lo1 vpwr rclk word1 vpwr 0 rf_wordline
xidle rclk vpwr 0 idle_gates
cw_word0 word0 0 12f
cw_word1 word1 0 12f
xrow0 word0 vpwr 0 row_load
xrow1 word1 vpwr 0 row_load
* the port's other 14 final gates, unselected
.subckt idle_gates en vpwr vgnd
xrw2 vgnd vgnd en wl2 vpwr vgnd rf_wordline
xrw3 vgnd vgnd en wl3 vpwr vgnd rf_wordline
xrw4 vgnd vgnd en wl4 vpwr vgnd rf_wordline
xrw5 vgnd vgnd en wl5 vpwr vgnd rf_wordline
xrw6 vgnd vgnd en wl6 vpwr vgnd rf_wordline
xrw7 vgnd vgnd en wl7 vpwr vgnd rf_wordline
xrw8 vgnd vgnd en wl8 vpwr vgnd rf_wordline
xrw9 vgnd vgnd en wl9 vpwr vgnd rf_wordline
xrw10 vgnd vgnd en wl10 vpwr vgnd rf_wordline
xrw11 vgnd vgnd en wl11 vpwr vgnd rf_wordline
xrw12 vgnd vgnd en wl12 vpwr vgnd rf_wordline
xrw13 vgnd vgnd en wl13 vpwr vgnd rf_wordline
xrw14 vgnd vgnd en wl14 vpwr vgnd rf_wordline
xrw15 vgnd vgnd en wl15 vpwr vgnd rf_wordline
.ends
* the row's other 14 cells, their read bitlines held at the precharge level
.subckt row_load wl vpwr vgnd
xc1 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc2 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc3 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc4 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc5 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc6 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc7 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc8 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc9 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc10 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc11 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc12 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc13 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
xc14 vgnd vpwr vpwr wl vpwr vpwr vgnd vpwr vpwr vpwr vgnd rf_cell
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}
.ends

* COLUMN
xcell0 0 wbl wblb word0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell1 0 wbl wblb word1 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell2 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell3 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell4 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell5 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell6 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell7 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell8 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell9 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell10 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell11 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell12 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell13 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell14 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xcell15 0 wbl wblb 0 rbl rblb 0 vpwr vpwr vpwr 0 rf_cell
xprecharge pcb rbl rblb vpwr rf_precharge
xprecharge_a pcb vpwr other_precharges
xsense rbl rblb sl0 outp outn vpwr 0 rf_sense_amp
xlatch outp outn rdata vpwr 0 rf_out_latch
xdone outp outn done 0 rf_done_stack
cw_rbl rbl 0 7.4f
cw_rblb rblb 0 7.4f
cw_wbl wbl 0 8f
cw_wblb wblb 0 8f

* OPPOSITE COLUMN
* A second column holds the opposite data on the same words, so that every
* cycle gives the split of a one and of a zero at the same sense enable. The
* column's leakage moves the bitlines the same way whatever the data, so the
* two differ most before the wordline rises.
xcellz0 0 wblz wblbz word0 rblz rblbz 0 vpwr vpwr vpwr 0 rf_cell
xcellz1 0 wblz wblbz word1 rblz rblbz 0 vpwr vpwr vpwr 0 rf_cell
xcellz_idle wblz wblbz rblz rblbz vpwr 0 idle_cells
xprecharge_z pcb rblz rblbz vpwr rf_precharge
xsense_z rblz rblbz sl1 outpz outnz vpwr 0 rf_sense_amp
xlatch_z outpz outnz rdataz vpwr 0 rf_out_latch
xdone_z outpz outnz done 0 rf_done_stack
xload_z rdataz 0 0 vbench vbench rdataz_load sky130_fd_sc_hd__inv_1
cw_rdataz rdataz 0 10f
cw_rblz rblz 0 7.4f
cw_rblbz rblbz 0 7.4f
cw_wblz wblz 0 8f
cw_wblbz wblbz 0 8f
.subckt idle_cells wbl wblb rbl rblb vpwr vgnd
xc2 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc3 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc4 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc5 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc6 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc7 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc8 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc9 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc10 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc11 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc12 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc13 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc14 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
xc15 vgnd wbl wblb vgnd rbl rblb vgnd vpwr vpwr vpwr vgnd rf_cell
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ends

* DONE LINE
* The other 14 columns' stacks are held off, because their amplifiers on
* balanced inputs would never release the line.
xdone_idle done 0 idle_stacks
cw_done done 0 9f
.subckt idle_stacks done vgnd
xd1 vgnd vgnd done vgnd rf_done_stack
xd2 vgnd vgnd done vgnd rf_done_stack
xd3 vgnd vgnd done vgnd rf_done_stack
xd4 vgnd vgnd done vgnd rf_done_stack
xd5 vgnd vgnd done vgnd rf_done_stack
xd6 vgnd vgnd done vgnd rf_done_stack
xd7 vgnd vgnd done vgnd rf_done_stack
xd8 vgnd vgnd done vgnd rf_done_stack
xd9 vgnd vgnd done vgnd rf_done_stack
xd10 vgnd vgnd done vgnd rf_done_stack
xd11 vgnd vgnd done vgnd rf_done_stack
xd12 vgnd vgnd done vgnd rf_done_stack
xd13 vgnd vgnd done vgnd rf_done_stack
xd14 vgnd vgnd done vgnd rf_done_stack
.ends

* OUTPUT LOAD
xload rdata 0 0 vbench vbench rdata_load sky130_fd_sc_hd__inv_1
cw_rdata rdata 0 10f

* STORED DATA
* Word 0 holds a one and word 1 a zero, so a right read toggles rdata every
* cycle, and the opposite column the reverse. The idle cells start at zero,
* as in the macro.
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd} v(rdata)=0
.ic v(xcellz0.q)=0 v(xcellz0.qb)={vdd} v(xcellz1.q)={vdd} v(xcellz1.qb)=0 v(rdataz)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

.option chgtol=2e-16
.csparam vhalf={vdd/2}
.csparam clock_period={period}
.csparam stop_time={16.5*period}
.save clk sae sl0 done flag rdata rbl rblb rblz rblbz word0 word1 i(vbias_supply)

.control
tran 10p $&stop_time 0 100p

* ONE READ
* Written for the datasheet's plot of one read, which picks its cycle.
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(clk) v(word0) v(word1) v(rbl) v(rblb) v(sae) v(sl0) v(done) v(flag) v(rdata)

* BIAS
meas tran bias_current avg i(vbias_supply) from=2n to=4n
let bias_ua = -bias_current*1e6

* EACH CODE
* Cycle k reads word 0 on even k and word 1 on odd k. At the short codes
* the output can glitch through vhalf and back, so a read counts only by its
* last crossing in the high phase and its level at the falling edge. The
* crossing and the flag may be missing, so each is cleared before its measure.
* The sense enable is the column's own, sl0, which trails the line's sae
* output by the load of its amplifier tail (about 80 ps at ss_cold), and the
* split is taken there, where the amplifier sees it.
let split = v(rbl) - v(rblb)
let split_other = v(rblz) - v(rblbz)
let k = 0
while k lt 16
  let start = (k + 0.5)*clock_period - 1e-9
  meas tran clock_rise when v(clk)=$&vhalf rise=1 td=$&start
  meas tran clock_fall when v(clk)=$&vhalf fall=1 td=$&clock_rise
  meas tran sense_rise when v(sl0)=$&vhalf rise=1 td=$&clock_rise
  let sae_ns = (sense_rise - clock_rise)*1e9
  let odd = k - 2*floor(k/2)
  let cycle_end = clock_rise + clock_period

  let data_cross = 0
  if odd
    meas tran data_cross when v(rdata)=$&vhalf fall=last from=$&clock_rise to=$&clock_fall
  else
    meas tran data_cross when v(rdata)=$&vhalf rise=last from=$&clock_rise to=$&clock_fall
  end
  meas tran data_level find v(rdata) at=$&clock_fall
  let out_ns = -1
  if (data_cross gt clock_rise) and ((data_level gt vhalf) ne odd)
    let out_ns = (data_cross - clock_rise)*1e9
  end

  let flag_rise = 0
  meas tran flag_rise when v(flag)=$&vhalf rise=1 from=$&clock_rise to=$&cycle_end
  let flag_ns = -1
  if flag_rise gt clock_rise
    let flag_ns = (flag_rise - clock_rise)*1e9
  end

  meas tran split_at find split at=$&sense_rise
  meas tran split_other_at find split_other at=$&sense_rise
  let split_mv = (1 - 2*odd)*split_at*1e3
  let split_other_mv = (2*odd - 1)*split_other_at*1e3

  echo "sae_ns_{$&k} = $&sae_ns"
  echo "out_ns_{$&k} = $&out_ns"
  echo "flag_ns_{$&k} = $&flag_ns"
  echo "split_mv_{$&k} = $&split_mv"
  echo "split_other_mv_{$&k} = $&split_other_mv"
  let k = k + 1
end

* WORDLINE AND BITLINE SLEW
* Taken in cycle 14, because at the short codes SAE ends rclk before the
* wordline rises.
let start = 14.5*clock_period - 1e-9
meas tran slew_clock when v(clk)=$&vhalf rise=1 td=$&start
meas tran word_rise when v(word0)=$&vhalf rise=1 td=$&slew_clock
meas tran split_80 when split=0.08 rise=1 td=$&word_rise
let wordline_ns = (word_rise - slew_clock)*1e9
let t80_ns = (split_80 - word_rise)*1e9
let slew_mv_per_ns = 80/t80_ns
echo "wordline_ns = $&wordline_ns"
echo "t80_ns = $&t80_ns"
echo "slew_mv_per_ns = $&slew_mv_per_ns"
echo "bias_ua = $&bias_ua"
.endc
