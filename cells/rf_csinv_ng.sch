v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-starved inverter with enable
en low holds out high, so the
line stops ahead of this stage
en sits above the starver: below it,
its node would kick vbn at every code change} 20 -190 0 0 0.3 0.3 {}
C {devices/iopin.sym} -50 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -50 160 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -50 200 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -50 240 0 0 {name=p6 lab=en}
C {devices/opin.sym} 339 120 0 0 {name=p7 lab=out}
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
C {devices/lab_pin.sym} 130 110 0 1 {name=l1a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 90 140 0 0 {name=l1b sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 170 0 1 {name=l1c sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 140 0 1 {name=l1d sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 410 140 0 0 {name=pk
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
C {devices/lab_pin.sym} 430 110 0 1 {name=l2a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 390 140 0 0 {name=l2b sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 430 170 0 1 {name=l2c sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 430 140 0 1 {name=l2d sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 110 300 0 0 {name=n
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
C {devices/lab_pin.sym} 130 270 0 1 {name=l3a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 90 300 0 0 {name=l3b sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 330 0 1 {name=l3c sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 130 300 0 1 {name=l3d sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 110 440 0 0 {name=ne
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
C {devices/lab_pin.sym} 130 410 0 1 {name=l4a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 90 440 0 0 {name=l4b sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 130 470 0 1 {name=l4c sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 130 440 0 1 {name=l4d sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 110 580 0 0 {name=ns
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
C {devices/lab_pin.sym} 130 550 0 1 {name=l5a sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 90 580 0 0 {name=l5b sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 130 610 0 1 {name=l5c sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 130 580 0 1 {name=l5d sig_type=std_logic lab=vgnd}
