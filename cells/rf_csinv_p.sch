v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising output starved
only the rising clock edge is timed,
so the reset edge runs free
starving device 9/0.15, 21x the diode
switch 1.68 so that the starver sets the step} 20 -150 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 70 {lab=sp}
N 130 70 130 110 {lab=sp}
N 130 70 170 70 {lab=sp}
N 130 170 130 210 {lab=out}
N 130 210 130 250 {lab=out}
N 130 210 170 210 {lab=out}
N 130 310 130 350 {lab=vgnd}
N 130 350 170 350 {lab=vgnd}
N 130 0 200 0 {lab=vpwr}
N 130 140 200 140 {lab=vpwr}
N 130 280 200 280 {lab=vgnd}
N 50 0 90 0 {lab=vbp}
N 70 140 90 140 {lab=in}
N 70 280 90 280 {lab=in}
N 70 140 70 210 {lab=in}
N 70 210 70 280 {lab=in}
N 50 210 70 210 {lab=in}
C {devices/iopin.sym} -50 0 0 1 {name=p13 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p14 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p15 lab=in}
C {devices/ipin.sym} -50 160 0 0 {name=p16 lab=vbp}
C {devices/ipin.sym} -50 200 0 0 {name=p17 lab=vbn}
C {devices/opin.sym} 339 120 0 0 {name=p18 lab=out}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 170 210 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 170 350 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 140 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 280 0 1 {name=l8 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 50 210 0 0 {name=l11 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=ps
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 110 140 0 0 {name=p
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 110 280 0 0 {name=n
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
