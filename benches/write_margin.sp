poise_rf write under mismatch: 16 cells, each with its own write driver

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* DATA AND ENABLE
* The drivers turn on 1 ns before the write wordline rises and stay on until
* 1 ns after it falls. Every cell holds a zero and is written with a one.
vdata d 0 {vdd}
vdatab db 0 0
venable enable_in 0 pulse(0 {vdd} 2n 100p 100p 6n 20n)
xbuf_we enable_in 0 0 vbench vbench we sky130_fd_sc_hd__buf_4
xinv_we we 0 0 vbench vbench web sky130_fd_sc_hd__inv_4
vword word_in 0 pulse(0 {vdd} 3n 100p 100p 4n 20n)
xbuf_word word_in 0 0 vbench vbench wwl sky130_fd_sc_hd__buf_4

* CELLS
* Each bitline carries 16 fF for the 15 unselected cells and the wire.
xwd0 d db we web wbl0 wblb0 vpwr 0 rf_write_driver
xcell0 wwl wbl0 wblb0 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl0 wbl0 0 16f
cw_wblb0 wblb0 0 16f
xwd1 d db we web wbl1 wblb1 vpwr 0 rf_write_driver
xcell1 wwl wbl1 wblb1 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl1 wbl1 0 16f
cw_wblb1 wblb1 0 16f
xwd2 d db we web wbl2 wblb2 vpwr 0 rf_write_driver
xcell2 wwl wbl2 wblb2 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl2 wbl2 0 16f
cw_wblb2 wblb2 0 16f
xwd3 d db we web wbl3 wblb3 vpwr 0 rf_write_driver
xcell3 wwl wbl3 wblb3 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl3 wbl3 0 16f
cw_wblb3 wblb3 0 16f
xwd4 d db we web wbl4 wblb4 vpwr 0 rf_write_driver
xcell4 wwl wbl4 wblb4 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl4 wbl4 0 16f
cw_wblb4 wblb4 0 16f
xwd5 d db we web wbl5 wblb5 vpwr 0 rf_write_driver
xcell5 wwl wbl5 wblb5 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl5 wbl5 0 16f
cw_wblb5 wblb5 0 16f
xwd6 d db we web wbl6 wblb6 vpwr 0 rf_write_driver
xcell6 wwl wbl6 wblb6 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl6 wbl6 0 16f
cw_wblb6 wblb6 0 16f
xwd7 d db we web wbl7 wblb7 vpwr 0 rf_write_driver
xcell7 wwl wbl7 wblb7 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl7 wbl7 0 16f
cw_wblb7 wblb7 0 16f
xwd8 d db we web wbl8 wblb8 vpwr 0 rf_write_driver
xcell8 wwl wbl8 wblb8 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl8 wbl8 0 16f
cw_wblb8 wblb8 0 16f
xwd9 d db we web wbl9 wblb9 vpwr 0 rf_write_driver
xcell9 wwl wbl9 wblb9 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl9 wbl9 0 16f
cw_wblb9 wblb9 0 16f
xwd10 d db we web wbl10 wblb10 vpwr 0 rf_write_driver
xcell10 wwl wbl10 wblb10 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl10 wbl10 0 16f
cw_wblb10 wblb10 0 16f
xwd11 d db we web wbl11 wblb11 vpwr 0 rf_write_driver
xcell11 wwl wbl11 wblb11 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl11 wbl11 0 16f
cw_wblb11 wblb11 0 16f
xwd12 d db we web wbl12 wblb12 vpwr 0 rf_write_driver
xcell12 wwl wbl12 wblb12 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl12 wbl12 0 16f
cw_wblb12 wblb12 0 16f
xwd13 d db we web wbl13 wblb13 vpwr 0 rf_write_driver
xcell13 wwl wbl13 wblb13 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl13 wbl13 0 16f
cw_wblb13 wblb13 0 16f
xwd14 d db we web wbl14 wblb14 vpwr 0 rf_write_driver
xcell14 wwl wbl14 wblb14 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl14 wbl14 0 16f
cw_wblb14 wblb14 0 16f
xwd15 d db we web wbl15 wblb15 vpwr 0 rf_write_driver
xcell15 wwl wbl15 wblb15 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_wbl15 wbl15 0 16f
cw_wblb15 wblb15 0 16f
cw_wwl wwl 0 20f
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.csparam vhalf={vdd/2}
.save wwl xcell0.q xcell1.q xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q
.save xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q

.control
tran 5p 9n 0 50p
meas tran word_rise when v(wwl)=$&vhalf rise=1
meas tran word_fall when v(wwl)=$&vhalf fall=1

* FLIPS AND THE SLOWEST
let flips = 0
let slowest = 0
let k = 0
while k lt 16
  meas tran final find v(xcell{$&k}.q) at=8.5n
  let flipped = final gt vhalf
  let flips = flips + flipped
  if flipped
    meas tran crossing when v(xcell{$&k}.q)=$&vhalf rise=1
    let taken = crossing - word_rise
    let slowest = slowest + (taken - slowest)*(taken gt slowest)
  end
  let k = k + 1
end
let slowest_ns = slowest*1e9
let word_ns = (word_fall - word_rise)*1e9
echo "flips = $&flips"
echo "write_ns = $&slowest_ns"
echo "word_ns = $&word_ns"
.endc
