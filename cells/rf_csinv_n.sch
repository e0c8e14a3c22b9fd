v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {falling output starved
only the rising clock edge is timed,
so the reset edge runs free
starving device 9/0.15, 21x the diode
switch 0.84 so that the starver sets the step} 20 -150 0 0 0.3 0.3 {}
N 130 70 130 110 {lab=vpwr}
N 130 70 170 70 {lab=vpwr}
N 130 170 130 210 {lab=out}
N 130 210 130 250 {lab=out}
N 130 210 170 210 {lab=out}
N 130 310 130 350 {lab=sn}
N 130 350 130 390 {lab=sn}
N 130 350 170 350 {lab=sn}
N 130 450 130 470 {lab=vgnd}
N 130 140 200 140 {lab=vpwr}
N 130 280 200 280 {lab=vgnd}
N 130 420 200 420 {lab=vgnd}
N 70 140 90 140 {lab=in}
N 70 280 90 280 {lab=in}
N 70 140 70 210 {lab=in}
N 70 210 70 280 {lab=in}
N 50 210 70 210 {lab=in}
N 50 420 90 420 {lab=vbn}
C {devices/iopin.sym} -50 0 0 1 {name=p13 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p14 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p15 lab=in}
C {devices/ipin.sym} -50 160 0 0 {name=p16 lab=vbp}
C {devices/ipin.sym} -50 200 0 0 {name=p17 lab=vbn}
C {devices/opin.sym} 339 120 0 0 {name=p18 lab=out}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 210 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 170 350 0 1 {name=l4 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 130 470 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 140 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 280 0 1 {name=l8 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 420 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 210 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 50 420 0 0 {name=l12 sig_type=std_logic lab=vbn}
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
C {sky130_fd_pr/nfet_01v8.sym} 110 420 0 0 {name=ns
L=0.15
W=9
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
