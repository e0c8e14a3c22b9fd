v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y = a when s low, b when s high} 20 -110 0 0 0.3 0.3 {}
N 120 -50 120 -30 {lab=a}
N 120 30 120 70 {lab=y}
N 120 70 120 110 {lab=y}
N 120 70 160 70 {lab=y}
N 120 170 120 190 {lab=a}
N 120 0 190 0 {lab=vgnd}
N 120 140 190 140 {lab=vpwr}
N 40 0 80 0 {lab=sb}
N 40 140 80 140 {lab=s}
N 370 -50 370 -30 {lab=b}
N 370 30 370 70 {lab=y}
N 370 70 370 110 {lab=y}
N 370 70 410 70 {lab=y}
N 370 170 370 190 {lab=b}
N 370 0 440 0 {lab=vgnd}
N 370 140 440 140 {lab=vpwr}
N 290 0 330 0 {lab=s}
N 290 140 330 140 {lab=sb}
C {devices/iopin.sym} -50 0 0 1 {name=p15 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p16 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p17 lab=a}
C {devices/ipin.sym} -50 160 0 0 {name=p18 lab=b}
C {devices/ipin.sym} -50 200 0 0 {name=p19 lab=s}
C {devices/ipin.sym} -50 240 0 0 {name=p20 lab=sb}
C {devices/opin.sym} 530 120 0 0 {name=p21 lab=y}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 160 70 0 1 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 120 190 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 190 0 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 140 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 40 0 0 0 {name=l6 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 40 140 0 0 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 410 70 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 370 190 0 1 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 440 140 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 290 0 0 0 {name=l13 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 290 140 0 0 {name=l14 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=an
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
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=ap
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
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=bn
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
C {sky130_fd_pr/pfet_01v8.sym} 350 140 0 0 {name=bp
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
