poise_rf timing core: drawn sense amplifier offset with the diffusion stress of its drawing

.param split_drawn=0
.param split_stress=0
.param common={vdd-0.05}

* The stress column's amplifier is the same drawing, extracted by
* layout/rf_sense_amp.tcl with sa and sb on every device.
.include $ROOT/build/layout/rf_sense_amp_lod.spice

* SUPPLY
vsource vpwr 0 {vdd}
vbench vbench 0 {vdd}

* SENSE ENABLE
* One kit buffer drives the local inverter of each column, as in the macro.
vsae sae_in 0 pulse({vdd} 0 5n 100p 100p 10n 20n)
xbuf_sae sae_in 0 0 vbench vbench saeb sky130_fd_sc_hd__buf_2
.subckt local_inverter a y vpwr vgnd
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends

* COLUMNS
* Each column is that of the core_sense_offset bench: bitlines set through
* 20 kohm, 16 read access devices off on each, the drawn precharge, and kit
* inverters in place of the output latch.
vtrue_drawn true_drawn 0 {common+split_drawn/2}
vcomp_drawn comp_drawn 0 {common-split_drawn/2}
rtrue_drawn true_drawn rbl_drawn 20k
rcomp_drawn comp_drawn rblb_drawn 20k
xprecharge_drawn vpwr rbl_drawn rblb_drawn vpwr rf_precharge
xaccess_drawn0 rbl_drawn 0 na_drawn0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn0 na_drawn0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn0 rblb_drawn 0 nb_drawn0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn0 nb_drawn0 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn1 rbl_drawn 0 na_drawn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn1 na_drawn1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn1 rblb_drawn 0 nb_drawn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn1 nb_drawn1 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn2 rbl_drawn 0 na_drawn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn2 na_drawn2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn2 rblb_drawn 0 nb_drawn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn2 nb_drawn2 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn3 rbl_drawn 0 na_drawn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn3 na_drawn3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn3 rblb_drawn 0 nb_drawn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn3 nb_drawn3 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn4 rbl_drawn 0 na_drawn4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn4 na_drawn4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn4 rblb_drawn 0 nb_drawn4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn4 nb_drawn4 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn5 rbl_drawn 0 na_drawn5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn5 na_drawn5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn5 rblb_drawn 0 nb_drawn5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn5 nb_drawn5 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn6 rbl_drawn 0 na_drawn6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn6 na_drawn6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn6 rblb_drawn 0 nb_drawn6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn6 nb_drawn6 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn7 rbl_drawn 0 na_drawn7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn7 na_drawn7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn7 rblb_drawn 0 nb_drawn7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn7 nb_drawn7 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn8 rbl_drawn 0 na_drawn8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn8 na_drawn8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn8 rblb_drawn 0 nb_drawn8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn8 nb_drawn8 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn9 rbl_drawn 0 na_drawn9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn9 na_drawn9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn9 rblb_drawn 0 nb_drawn9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn9 nb_drawn9 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn10 rbl_drawn 0 na_drawn10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn10 na_drawn10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn10 rblb_drawn 0 nb_drawn10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn10 nb_drawn10 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn11 rbl_drawn 0 na_drawn11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn11 na_drawn11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn11 rblb_drawn 0 nb_drawn11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn11 nb_drawn11 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn12 rbl_drawn 0 na_drawn12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn12 na_drawn12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn12 rblb_drawn 0 nb_drawn12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn12 nb_drawn12 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn13 rbl_drawn 0 na_drawn13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn13 na_drawn13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn13 rblb_drawn 0 nb_drawn13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn13 nb_drawn13 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn14 rbl_drawn 0 na_drawn14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn14 na_drawn14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn14 rblb_drawn 0 nb_drawn14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn14 nb_drawn14 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_drawn15 rbl_drawn 0 na_drawn15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_drawn15 na_drawn15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_drawn15 rblb_drawn 0 nb_drawn15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_drawn15 nb_drawn15 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_rbl_drawn rbl_drawn 0 7.4f
cw_rblb_drawn rblb_drawn 0 7.4f
xlocal_drawn saeb sae_drawn vpwr 0 local_inverter
xsense_drawn rbl_drawn rblb_drawn sae_drawn outp_drawn outn_drawn vpwr 0 rf_sense_amp
xload_p_drawn outp_drawn 0 0 vpwr vpwr outp_load_drawn sky130_fd_sc_hd__inv_1
xload_n_drawn outn_drawn 0 0 vpwr vpwr outn_load_drawn sky130_fd_sc_hd__inv_1

vtrue_stress true_stress 0 {common+split_stress/2}
vcomp_stress comp_stress 0 {common-split_stress/2}
rtrue_stress true_stress rbl_stress 20k
rcomp_stress comp_stress rblb_stress 20k
xprecharge_stress vpwr rbl_stress rblb_stress vpwr rf_precharge
xaccess_stress0 rbl_stress 0 na_stress0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress0 na_stress0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress0 rblb_stress 0 nb_stress0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress0 nb_stress0 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress1 rbl_stress 0 na_stress1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress1 na_stress1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress1 rblb_stress 0 nb_stress1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress1 nb_stress1 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress2 rbl_stress 0 na_stress2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress2 na_stress2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress2 rblb_stress 0 nb_stress2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress2 nb_stress2 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress3 rbl_stress 0 na_stress3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress3 na_stress3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress3 rblb_stress 0 nb_stress3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress3 nb_stress3 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress4 rbl_stress 0 na_stress4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress4 na_stress4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress4 rblb_stress 0 nb_stress4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress4 nb_stress4 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress5 rbl_stress 0 na_stress5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress5 na_stress5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress5 rblb_stress 0 nb_stress5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress5 nb_stress5 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress6 rbl_stress 0 na_stress6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress6 na_stress6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress6 rblb_stress 0 nb_stress6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress6 nb_stress6 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress7 rbl_stress 0 na_stress7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress7 na_stress7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress7 rblb_stress 0 nb_stress7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress7 nb_stress7 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress8 rbl_stress 0 na_stress8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress8 na_stress8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress8 rblb_stress 0 nb_stress8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress8 nb_stress8 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress9 rbl_stress 0 na_stress9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress9 na_stress9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress9 rblb_stress 0 nb_stress9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress9 nb_stress9 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress10 rbl_stress 0 na_stress10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress10 na_stress10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress10 rblb_stress 0 nb_stress10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress10 nb_stress10 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress11 rbl_stress 0 na_stress11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress11 na_stress11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress11 rblb_stress 0 nb_stress11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress11 nb_stress11 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress12 rbl_stress 0 na_stress12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress12 na_stress12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress12 rblb_stress 0 nb_stress12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress12 nb_stress12 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress13 rbl_stress 0 na_stress13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress13 na_stress13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress13 rblb_stress 0 nb_stress13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress13 nb_stress13 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress14 rbl_stress 0 na_stress14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress14 na_stress14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress14 rblb_stress 0 nb_stress14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress14 nb_stress14 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_stress15 rbl_stress 0 na_stress15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_stress15 na_stress15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccessb_stress15 rblb_stress 0 nb_stress15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstoreb_stress15 nb_stress15 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_rbl_stress rbl_stress 0 7.4f
cw_rblb_stress rblb_stress 0 7.4f
xlocal_stress saeb sae_stress vpwr 0 local_inverter
xsense_stress rbl_stress rblb_stress sae_stress outp_stress outn_stress vpwr 0 rf_sense_amp_lod
xload_p_stress outp_stress 0 0 vpwr vpwr outp_load_stress sky130_fd_sc_hd__inv_1
xload_n_stress outn_stress 0 0 vpwr vpwr outn_load_stress sky130_fd_sc_hd__inv_1

.save outp_drawn outn_drawn outp_stress outn_stress

.control
* Both bisections run side by side, one split for each column.
let low_drawn = -0.06
let high_drawn = 0.06
let low_stress = -0.06
let high_stress = 0.06
let trial = 0
while trial lt 11
  let middle_drawn = (low_drawn + high_drawn)/2
  let middle_stress = (low_stress + high_stress)/2
  alterparam split_drawn = $&middle_drawn
  alterparam split_stress = $&middle_stress
  reset
  tran 10p 6.5n 0 100p
  let difference_drawn = v(outp_drawn) - v(outn_drawn)
  let difference_stress = v(outp_stress) - v(outn_stress)
  meas tran decision_drawn find difference_drawn at=6.4n
  meas tran decision_stress find difference_stress at=6.4n
  if decision_drawn gt 0
    let high_drawn = middle_drawn
  else
    let low_drawn = middle_drawn
  end
  if decision_stress gt 0
    let high_stress = middle_stress
  else
    let low_stress = middle_stress
  end
  let trial = trial + 1
end
let drawn_mv = (low_drawn + high_drawn)/2*1e3
let offset_mv = (low_stress + high_stress)/2*1e3
let stress_shift_mv = offset_mv - drawn_mv
echo "drawn_mv = $&drawn_mv"
echo "offset_mv = $&offset_mv"
echo "stress_shift_mv = $&stress_shift_mv"
.endc
