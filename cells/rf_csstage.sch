v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one tap
two inverters keep the tap polarity} 0 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 0 0 1 {name=p13 lab=vpwr}
C {devices/iopin.sym} -80 40 0 1 {name=p14 lab=vgnd}
C {devices/ipin.sym} -80 120 0 0 {name=p15 lab=in}
C {devices/ipin.sym} -80 160 0 0 {name=p16 lab=vbp}
C {devices/ipin.sym} -80 200 0 0 {name=p17 lab=vbn}
C {devices/opin.sym} 580 120 0 0 {name=p18 lab=out}
C {rf_csinv_n.sym} 100 0 0 0 {name=x1}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 40 0 1 {name=l2 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 140 0 1 {name=l6 sig_type=std_logic lab=vgnd}
C {rf_csinv_p.sym} 420 0 0 0 {name=x2}
C {devices/lab_pin.sym} 340 40 0 0 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 500 40 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 340 60 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
