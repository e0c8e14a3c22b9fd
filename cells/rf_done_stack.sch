v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulls the port's done line low
while both outputs are still high} 20 -150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=done}
C {devices/iopin.sym} -200 -60 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 110 0 0 0 {name=top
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
C {sky130_fd_pr/nfet_01v8.sym} 110 60 0 0 {name=bottom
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
C {devices/lab_pin.sym} 90 0 0 0 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 130 -30 0 1 {name=l2 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 130 0 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 90 60 0 0 {name=l4 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 60 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 130 90 0 1 {name=l6 sig_type=std_logic lab=vgnd}
T {0.84 um against the flag cell's 0.55 um pull-up,
so one open column holds the line below the done inverter's threshold} 200 0 0 0 0.3 0.3 {}
