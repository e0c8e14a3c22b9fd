v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {final gate
en on the device next to wlb, because the predecoded
lines settle first and leave n1 and n2 low
2.0 um nfets so that rclk pulls wlb down fast} 20 -200 0 0 0.3 0.3 {}
T {wordline driver
6 um pfet so that the line rises from a tenth to half
of vpwr in about 25 ps with 16 cells on it} 830 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pa}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/opin.sym} 3400 200 0 0 {name=p6 lab=wl}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=p1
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=p2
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
C {devices/lab_pin.sym} 330 0 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 370 30 0 1 {name=l7 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 370 0 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=p3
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=n1
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 80 200 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 170 0 1 {name=l14 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 120 230 0 1 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 200 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=n2
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 80 400 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 370 0 1 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 430 0 1 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=n3
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 80 600 0 0 {name=l21 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 570 0 1 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 630 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 120 600 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=dp
L=0.15
W=6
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
C {devices/lab_pin.sym} 900 0 0 0 {name=l25 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l26 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 940 30 0 1 {name=l27 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 940 0 0 1 {name=l28 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=dn
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 900 200 0 0 {name=l29 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 940 170 0 1 {name=l30 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 940 230 0 1 {name=l31 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 940 200 0 1 {name=l32 sig_type=std_logic lab=vgnd}
