v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 3400 160 0 0 {name=p5 lab=out}
C {rf_csinv_n.sym} 100 0 0 0 {name=x1}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 40 0 1 {name=l2 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 80 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {rf_csinv_p.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 320 40 0 0 {name=l5 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 60 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 40 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 100 0 1 {name=l9 sig_type=std_logic lab=vgnd}
