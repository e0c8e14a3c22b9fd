v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica branch
two series devices with gates at
vpwr, as the read stack, at L 2.64 so
that the branch stays well inside 30 uA
at ff_cold and 1.98 V} 20 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/opin.sym} 3400 80 0 0 {name=p3 lab=vbp}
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
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l2 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 140 30 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=rep1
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
C {devices/lab_pin.sym} 100 200 0 0 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 140 170 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 230 0 1 {name=l7 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 140 200 0 1 {name=l8 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=rep2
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
C {devices/lab_pin.sym} 100 400 0 0 {name=l9 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 140 370 0 1 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 140 430 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 140 400 0 1 {name=l12 sig_type=std_logic lab=vgnd}
