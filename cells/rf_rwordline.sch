v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {final gate
nmos 3x minimum for a stack of three} 20 -130 0 0 0.3 0.3 {}
T {wordline driver
sized for 16 cells on the line} 830 -130 0 0 0.3 0.3 {}
N 120 -50 120 -30 {lab=vpwr}
N 120 30 120 70 {lab=wlb}
N 120 70 120 110 {lab=wlb}
N 120 70 160 70 {lab=wlb}
N 120 170 120 210 {lab=n1}
N 120 210 120 250 {lab=n1}
N 120 210 160 210 {lab=n1}
N 120 310 120 350 {lab=n2}
N 120 350 120 390 {lab=n2}
N 120 350 160 350 {lab=n2}
N 120 450 120 470 {lab=vgnd}
N 120 0 190 0 {lab=vpwr}
N 120 140 190 140 {lab=vgnd}
N 120 280 190 280 {lab=vgnd}
N 120 420 190 420 {lab=vgnd}
N 60 0 80 0 {lab=pa}
N 60 140 80 140 {lab=pa}
N 60 0 60 70 {lab=pa}
N 60 70 60 140 {lab=pa}
N 40 70 60 70 {lab=pa}
N 40 280 80 280 {lab=pb}
N 40 420 80 420 {lab=en}
N 370 -50 370 -30 {lab=vpwr}
N 370 30 370 50 {lab=wlb}
N 370 0 440 0 {lab=vpwr}
N 290 0 330 0 {lab=pb}
N 620 -50 620 -30 {lab=vpwr}
N 620 30 620 50 {lab=wlb}
N 620 0 690 0 {lab=vpwr}
N 540 0 580 0 {lab=en}
N 940 -50 940 -30 {lab=vpwr}
N 940 30 940 70 {lab=wl}
N 940 70 940 110 {lab=wl}
N 940 70 980 70 {lab=wl}
N 940 170 940 190 {lab=vgnd}
N 940 0 1010 0 {lab=vpwr}
N 940 140 1010 140 {lab=vgnd}
N 880 0 900 0 {lab=wlb}
N 880 140 900 140 {lab=wlb}
N 880 0 880 70 {lab=wlb}
N 880 70 880 140 {lab=wlb}
N 860 70 880 70 {lab=wlb}
C {devices/iopin.sym} -50 0 0 1 {name=p27 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p28 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p29 lab=pa}
C {devices/ipin.sym} -50 160 0 0 {name=p30 lab=pb}
C {devices/ipin.sym} -50 200 0 0 {name=p31 lab=en}
C {devices/opin.sym} 1140 120 0 0 {name=p32 lab=wl}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 160 70 0 1 {name=l2 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 160 210 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 160 350 0 1 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 470 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 0 0 1 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 190 140 0 1 {name=l7 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 280 0 1 {name=l8 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 420 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 40 70 0 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 40 280 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 40 420 0 0 {name=l12 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l13 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 370 50 0 1 {name=l14 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 440 0 0 1 {name=l15 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 290 0 0 0 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 620 50 0 1 {name=l18 sig_type=std_logic lab=wlb}
C {devices/lab_pin.sym} 690 0 0 1 {name=l19 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 540 0 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l21 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 980 70 0 1 {name=l22 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 940 190 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l24 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1010 140 0 1 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 860 70 0 0 {name=l26 sig_type=std_logic lab=wlb}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=n1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=n2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=n3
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
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=dp
L=0.15
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 920 140 0 0 {name=dn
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
C {devices/ipin.sym} -50 240 0 0 {name=p33 lab=stop}
T {stop
pulls wlb up as soon as saeb falls, so the
wordline ends with SAE instead of after the
rclk gate, the NAND stack fights it for the
few stages until rclk falls} 400 -450 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l40 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l41 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l42 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l43 sig_type=std_logic lab=wlb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=st
L=0.15
W=4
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
