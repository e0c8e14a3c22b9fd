v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gated copy of rf_csinv_n
the enable sits between switch and starver
so that no node floats onto the starver
the keeper holds out high while disabled} 20 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} 3400 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 110 140 0 0 {name=p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 90 140 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 110 0 1 {name=l2 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 170 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 130 140 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 310 140 0 0 {name=k
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 290 140 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 330 110 0 1 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 330 170 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 330 140 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 110 280 0 0 {name=n
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 90 280 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 250 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 130 310 0 1 {name=l11 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 130 280 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 110 420 0 0 {name=e
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 90 420 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 130 390 0 1 {name=l14 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 130 450 0 1 {name=l15 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 130 420 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 110 560 0 0 {name=s1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 90 560 0 0 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 530 0 1 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 130 590 0 1 {name=l19 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 130 560 0 1 {name=l20 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 110 700 0 0 {name=s2
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 90 700 0 0 {name=l21 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 670 0 1 {name=l22 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 130 730 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 130 700 0 1 {name=l24 sig_type=std_logic lab=vgnd}
