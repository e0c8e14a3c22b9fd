v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica branch
two series devices with gates at
vpwr, as the read stack, at L 2.64 so
that both branches stay within 30 uA
at ff_cold and 1.98 V with the drawn
line's wiring on its taps} 20 -150 0 0 0.3 0.3 {}
T {mirror to vbn
L 0.6 for matching, the vbn branch
at half the replica current} 350 -150 0 0 0.3 0.3 {}
N 140 -50 140 -30 {lab=vpwr}
N 140 30 140 70 {lab=vbp}
N 140 70 140 110 {lab=vbp}
N 140 70 180 70 {lab=vbp}
N 140 170 140 210 {lab=r1}
N 140 210 140 250 {lab=r1}
N 140 210 180 210 {lab=r1}
N 140 310 140 330 {lab=vgnd}
N 140 0 210 0 {lab=vpwr}
N 140 140 210 140 {lab=vgnd}
N 140 280 210 280 {lab=vgnd}
N 60 0 100 0 {lab=vbp}
N 80 140 100 140 {lab=vpwr}
N 80 280 100 280 {lab=vpwr}
N 80 140 80 210 {lab=vpwr}
N 80 210 80 280 {lab=vpwr}
N 60 210 80 210 {lab=vpwr}
N 460 -50 460 -30 {lab=vpwr}
N 460 30 460 70 {lab=vbn}
N 460 70 460 110 {lab=vbn}
N 460 70 500 70 {lab=vbn}
N 460 170 460 190 {lab=vgnd}
N 460 0 530 0 {lab=vpwr}
N 460 140 530 140 {lab=vgnd}
N 380 0 420 0 {lab=vbp}
N 380 140 420 140 {lab=vbn}
C {devices/iopin.sym} -50 0 0 1 {name=p17 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p18 lab=vgnd}
C {devices/opin.sym} 620 120 0 0 {name=p19 lab=vbp}
C {devices/opin.sym} 620 160 0 0 {name=p20 lab=vbn}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 210 0 1 {name=l3 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 140 330 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 0 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 210 140 0 1 {name=l6 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 280 0 1 {name=l7 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 60 0 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 210 0 0 {name=l9 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 500 70 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 190 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 530 0 0 1 {name=l13 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 530 140 0 1 {name=l14 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 140 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 120 140 0 0 {name=rep1
L=2.64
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
C {sky130_fd_pr/nfet_01v8.sym} 120 280 0 0 {name=rep2
L=2.64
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
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=pd
L=0.6
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=pm
L=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 440 140 0 0 {name=nd
L=0.6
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
