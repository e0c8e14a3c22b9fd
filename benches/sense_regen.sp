poise_rf sense amplifier regeneration: resolve time against a static input split

.param split=0
.param common={vdd-0.05}
.param alternate=0

* SUPPLY
* The amplifier and its output latch have a source of their own, so that their
* charge per decision can be read.
vsource vpwr 0 {vdd}
vamp vpwr vpwr_amp 0
vbench vbench 0 {vdd}

* BITLINES
* Each bitline is set through 20 kohm and floats during the decision, as in
* the sense_offset bench, with the column's 16 cells and wires on it. With
* alternate set, the split changes sign before each of the three decisions.
vtrue true_set 0 pwl(0 {common+split/2} 20n {common+split/2} 20.1n {common+split/2-alternate*split}
+ 40n {common+split/2-alternate*split} 40.1n {common+split/2})
vcomp comp_set 0 pwl(0 {common-split/2} 20n {common-split/2} 20.1n {common-split/2+alternate*split}
+ 40n {common-split/2+alternate*split} 40.1n {common-split/2})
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

* SENSE ENABLE
* vsae_pin reads the charge that the local inverter puts into the amplifier's sae pin.
vsae sae_in 0 pulse({vdd} 0 5n 100p 100p 10n 20n)
xbuf_sae sae_in 0 0 vbench vbench saeb sky130_fd_sc_hd__buf_2
xlocal saeb sae_drive vpwr 0 local_inverter
vsae_pin sae_drive sae 0
.subckt local_inverter a y vpwr vgnd
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends

* AMPLIFIER, LATCH AND PIN
xsense rbl rblb sae outp outn vpwr_amp 0 rf_sense_amp
xlatch outp outn rdata vpwr_amp 0 rf_out_latch
xdone outp outn done 0 rf_done_stack
cw_done done 0 9f
xload rdata 0 0 vbench vbench rdata_load sky130_fd_sc_hd__inv_1
cw_rdata rdata 0 10f

* LATCH HOLD
* A second latch sees both outputs fall together, to 0 V and to 0.8 V, once
* holding a zero and once holding a one, between ordinary decisions.
vhold_p hold_p 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd}
+ 9n {vdd} 10n 0 14n 0 14.1n {vdd} 24n {vdd} 25n 0 29n 0 29.1n {vdd}
+ 33n {vdd} 34n 0.8 38n 0.8 38.1n {vdd})
vhold_n hold_n 0 pwl(0 {vdd} 9n {vdd} 10n 0 14n 0 14.1n {vdd}
+ 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 24n {vdd} 25n 0 29n 0 29.1n {vdd}
+ 33n {vdd} 34n 0.8 38n 0.8 38.1n {vdd})
xlatch_hold hold_p hold_n hold_q vpwr 0 rf_out_latch
xload_hold hold_q 0 0 vbench vbench hold_load sky130_fd_sc_hd__inv_1
cw_hold hold_q 0 10f

* NORMALISED PROBES
bdifference difference 0 v=(v(outp)-v(outn))/v(vpwr)
bsae_level sae_level 0 v=v(sae)/v(vpwr)
bdata_level data_level 0 v=v(rdata)/v(vpwr)
bhold_level hold_level 0 v=v(hold_q)/v(vpwr)

.save vpwr outp outn sae rbl rblb rdata difference sae_level data_level hold_level i(vamp) i(vsae_pin)

.control
* Vectors made before the first analysis stay visible from every later plot.
let splits = vector(3)
let times = vector(3)
let logs = vector(3)
let balance = 0
let index = 0
let tau_ns = 0
let hold_errors = 0

* BALANCE POINT
* Bisection on the split finds where the decision changes side, and the
* splits below are taken from there. The tolerances are tightened after each
* reset, because at the project's options the balance wanders by about 0.1 mV.
* The step is held to 5 ps: at 50 ps the decision near balance followed the
* time points by more than 0.1 mV at ff_hot_low_supply, and the 0.1 mV run
* resolved to the wrong side (doc/notes/sense_amplifier_regeneration.md).
* Each run ends at 9 ns, about 3.8 ns after SAE: the slowest decision, 0.1 mV
* from balance, resolves 0.88 ns after SAE (sf_hot, doc/notes/run_costs.md).
let low = -0.06
let high = 0.06
let trial = 0
while trial lt 17
  let middle = (low + high)/2
  alterparam split = $&middle
  reset
  option reltol=1e-5 bypass=0
  tran 5p 9n 4.5n 5p
  meas tran decision find difference at=9n
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let balance = (low + high)/2
let balance_mv = balance*1e3
echo "balance_mv = $&balance_mv"

* RESOLVE TIMES
* Time from SAE at half supply to a difference of half the supply
let splits[0] = 1e-2
let splits[1] = 1e-3
let splits[2] = 1e-4
let index = 0
while index lt 3
  let applied = balance + splits[index]
  alterparam split = $&applied
  reset
  option reltol=1e-5 bypass=0
  tran 5p 9n 4.5n 5p
  meas tran sae_rise when sae_level=0.5 rise=1
  meas tran resolved when difference=0.5 rise=1
  let times[index] = (resolved - sae_rise)*1e9
  let index = index + 1
end
let resolve_10mv_ns = times[0]
let resolve_1mv_ns = times[1]
let resolve_100uv_ns = times[2]
echo "resolve_10mv_ns = $&resolve_10mv_ns"
echo "resolve_1mv_ns = $&resolve_1mv_ns"
echo "resolve_100uv_ns = $&resolve_100uv_ns"

* Least-squares slope of the resolve time against ln(split)
let logs = ln(splits)
let mean_log = mean(logs)
let mean_time = mean(times)
let tau_ns = -mean((logs - mean_log)*(times - mean_time))/mean((logs - mean_log)^2)
echo "tau_ns = $&tau_ns"

* 100 MV SPLIT
* Decisions at 5, 25 and 45 ns read a one, a zero and a one.
alterparam split = 0.1
alterparam alternate = 1
reset
option reltol=1e-5 bypass=0
tran 5p 62n 4.5n 50p
meas tran sae_rise when sae_level=0.5 rise=1
meas tran resolved when difference=0.5 rise=1
meas tran sae_second when sae_level=0.5 rise=2
meas tran data_fall when data_level=0.5 fall=1 td=25n
meas tran sae_third when sae_level=0.5 rise=3
meas tran data_rise when data_level=0.5 rise=1 td=45n
let resolve_ns = (resolved - sae_rise)*1e9
let data_zero_ns = (data_fall - sae_second)*1e9
let data_one_ns = (data_rise - sae_third)*1e9
echo "resolve_ns = $&resolve_ns"
echo "data_zero_ns = $&data_zero_ns"
echo "data_one_ns = $&data_one_ns"

* ENERGY AND SAE LOAD
* Energy is the mean of the second and third decisions, which both turn the latch over.
meas tran supply find v(vpwr) at=10n
meas tran amp_charge integ i(vamp) from=24.5n to=62n
meas tran sae_charge integ i(vsae_pin) from=4.5n to=14n
let energy_fj = amp_charge*supply*1e15/2
let sae_cap_ff = sae_charge/supply*1e15
echo "energy_fj = $&energy_fj"
echo "sae_cap_ff = $&sae_cap_ff"

* HOLD CHECKS
meas tran first_zero find hold_level at=8n
meas tran zero_high max hold_level from=9n to=17n
meas tran first_one find hold_level at=23n
meas tran one_low min hold_level from=24n to=42n
if first_zero gt 0.2
  let hold_errors = hold_errors + 1
end
if zero_high gt 0.2
  let hold_errors = hold_errors + 1
end
if first_one lt 0.8
  let hold_errors = hold_errors + 1
end
if one_low lt 0.8
  let hold_errors = hold_errors + 1
end
echo "hold_errors = $&hold_errors"
.endc
