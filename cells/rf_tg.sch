v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-hot select, static while reading} 20 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=s}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=sb}
C {devices/opin.sym} 3400 200 0 0 {name=p6 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 110 140 0 0 {name=n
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
C {devices/lab_pin.sym} 90 140 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 130 110 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 130 170 0 1 {name=l3 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 130 140 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 110 280 0 0 {name=p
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
C {devices/lab_pin.sym} 90 280 0 0 {name=l5 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 130 250 0 1 {name=l6 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 130 310 0 1 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 130 280 0 1 {name=l8 sig_type=std_logic lab=vpwr}
