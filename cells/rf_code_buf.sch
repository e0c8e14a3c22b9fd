v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter
also drives the complement wires
into both tap trees} 20 -150 0 0 0.3 0.3 {}
T {output inverter
both stages four times rf_buf's first:
the trees' code wires settle in 0.88 ns
at ss_cold, against 3.2 ns with rf_buf} 320 -170 0 0 0.3 0.3 {}
N 110 -50 110 -30 {lab=vpwr}
N 110 30 110 70 {lab=qb}
N 110 70 110 110 {lab=qb}
N 110 70 150 70 {lab=qb}
N 110 170 110 190 {lab=vgnd}
N 110 0 180 0 {lab=vpwr}
N 110 140 180 140 {lab=vgnd}
N 50 0 70 0 {lab=a}
N 50 140 70 140 {lab=a}
N 50 0 50 70 {lab=a}
N 50 70 50 140 {lab=a}
N 30 70 50 70 {lab=a}
N 420 -50 420 -30 {lab=vpwr}
N 420 30 420 70 {lab=q}
N 420 70 420 110 {lab=q}
N 420 70 460 70 {lab=q}
N 420 170 420 190 {lab=vgnd}
N 420 0 490 0 {lab=vpwr}
N 420 140 490 140 {lab=vgnd}
N 360 0 380 0 {lab=qb}
N 360 140 380 140 {lab=qb}
N 360 0 360 70 {lab=qb}
N 360 70 360 140 {lab=qb}
N 340 70 360 70 {lab=qb}
C {devices/iopin.sym} -50 0 0 1 {name=p13 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p14 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p15 lab=a}
C {devices/opin.sym} 580 120 0 0 {name=p16 lab=q}
C {devices/opin.sym} 580 160 0 0 {name=p17 lab=qb}
C {devices/lab_pin.sym} 110 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 150 70 0 1 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 110 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 180 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 30 70 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 460 70 0 1 {name=l8 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 190 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 490 0 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 490 140 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 340 70 0 0 {name=l12 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 90 0 0 0 {name=i1p
L=0.15
W=3.36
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
C {sky130_fd_pr/nfet_01v8.sym} 90 140 0 0 {name=i1n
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=i2p
L=0.15
W=3.36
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
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=i2n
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
