v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a leg
on while sel is low} 20 -130 0 0 0.3 0.3 {}
T {b leg
on while sel is high} 350 -130 0 0 0.3 0.3 {}
N 140 -50 140 -30 {lab=a}
N 140 30 140 70 {lab=y}
N 140 70 140 110 {lab=y}
N 140 70 180 70 {lab=y}
N 140 170 140 190 {lab=a}
N 140 0 210 0 {lab=vgnd}
N 140 140 210 140 {lab=vpwr}
N 60 0 100 0 {lab=selb}
N 60 140 100 140 {lab=sel}
N 470 -50 470 -30 {lab=b}
N 470 30 470 70 {lab=y}
N 470 70 470 110 {lab=y}
N 470 70 510 70 {lab=y}
N 470 170 470 190 {lab=b}
N 470 0 540 0 {lab=vgnd}
N 470 140 540 140 {lab=vpwr}
N 390 0 430 0 {lab=sel}
N 390 140 430 140 {lab=selb}
C {devices/iopin.sym} -50 0 0 1 {name=p15 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p16 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p17 lab=a}
C {devices/ipin.sym} -50 160 0 0 {name=p18 lab=b}
C {devices/ipin.sym} -50 200 0 0 {name=p19 lab=sel}
C {devices/ipin.sym} -50 240 0 0 {name=p20 lab=selb}
C {devices/opin.sym} 630 120 0 0 {name=p21 lab=y}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 140 190 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 140 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 60 140 0 0 {name=l7 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 510 70 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 470 190 0 1 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 540 140 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 390 0 0 0 {name=l13 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 390 140 0 0 {name=l14 sig_type=std_logic lab=selb}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=an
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=ap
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
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=bn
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 450 140 0 0 {name=bp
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
