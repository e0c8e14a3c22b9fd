v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always-on gate
matches one tgmux leg} 20 -130 0 0 0.3 0.3 {}
N 140 -50 140 -30 {lab=a}
N 140 30 140 70 {lab=y}
N 140 70 140 110 {lab=y}
N 140 70 180 70 {lab=y}
N 140 170 140 190 {lab=a}
N 140 0 210 0 {lab=vgnd}
N 140 140 210 140 {lab=vpwr}
N 60 0 100 0 {lab=vpwr}
N 60 140 100 140 {lab=vgnd}
C {devices/iopin.sym} -50 0 0 1 {name=p8 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p9 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p10 lab=a}
C {devices/opin.sym} 300 120 0 0 {name=p11 lab=y}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 140 190 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 140 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 140 0 0 {name=l7 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=an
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
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=ap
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
