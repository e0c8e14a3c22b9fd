v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tree rebuffer
sized for two levels of 0.84 gates} 20 -110 0 0 0.3 0.3 {}
N 110 -50 110 -30 {lab=vpwr}
N 110 30 110 70 {lab=y}
N 110 70 110 110 {lab=y}
N 110 70 150 70 {lab=y}
N 110 170 110 190 {lab=vgnd}
N 110 0 180 0 {lab=vpwr}
N 110 140 180 140 {lab=vgnd}
N 50 0 70 0 {lab=a}
N 50 140 70 140 {lab=a}
N 50 0 50 70 {lab=a}
N 50 70 50 140 {lab=a}
N 30 70 50 70 {lab=a}
C {devices/iopin.sym} -50 0 0 1 {name=p7 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p8 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p9 lab=a}
C {devices/opin.sym} 270 120 0 0 {name=p10 lab=y}
C {devices/lab_pin.sym} 110 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 150 70 0 1 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 110 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 180 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 30 70 0 0 {name=l6 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 90 0 0 0 {name=p
L=0.15
W=2.52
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
C {sky130_fd_pr/nfet_01v8.sym} 90 140 0 0 {name=n
L=0.15
W=1.28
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
