poise_rf sense amplifier offset: bisection on the input split of one amplifier

.param split=0
.param common={vdd-0.05}

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* BITLINES
* Each bitline is set through 20 kohm, which settles it in a few ns but leaves
* it floating during the 100 ps decision, as the precharged line is.
vtrue true_set 0 {common+split/2}
vcomp comp_set 0 {common-split/2}
rtrue true_set rbl 20k
rcomp comp_set rblb 20k
xprecharge vpwr rbl rblb vpwr rf_precharge
xcell0 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell1 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell2 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell3 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell4 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell5 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell6 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell7 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell8 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell9 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell10 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell11 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell12 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell13 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell14 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
xcell15 0 wbl wblb 0 rbl rblb 0 rbl_b rblb_b vpwr 0 rf_cell
cw_rbl rbl 0 7.4f
cw_rblb rblb 0 7.4f
cw_wbl wbl 0 8f
cw_wblb wblb 0 8f
cw_rbl_b rbl_b 0 8f
cw_rblb_b rblb_b 0 8f

* AMPLIFIER
* The tail is driven as in the macro, by a local inverter from a kit buffer.
vsae sae_in 0 pulse({vdd} 0 5n 100p 100p 10n 20n)
xbuf_sae sae_in 0 0 vbench vbench saeb sky130_fd_sc_hd__buf_2
xlocal saeb sae vpwr 0 local_inverter
.subckt local_inverter a y vpwr vgnd
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends
xsense rbl rblb sae outp outn vpwr 0 rf_sense_amp
xlatch outp outn rdata vpwr 0 rf_out_latch
xdone outp outn done 0 rf_done_stack
cw_done done 0 9f
xload rdata 0 0 vbench vbench rdata_load sky130_fd_sc_hd__inv_1
cw_rdata rdata 0 10f

.save outp outn rbl rblb

.control
* A decision for rbl means the offset lies below the split tried.
let low = -0.06
let high = 0.06
let trial = 0
while trial lt 11
  let middle = (low + high)/2
  alterparam split = $&middle
  reset
  tran 10p 6.5n 0 100p
  let difference = v(outp) - v(outn)
  meas tran decision find difference at=6.4n
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
