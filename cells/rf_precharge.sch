v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge and equalize
pull-ups restore a full split
within the precharge phase
equalizer at minimum, it only
trims what the pull-ups leave} 20 -190 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 50 {lab=bl}
N 130 0 200 0 {lab=vpwr}
N 50 0 90 0 {lab=pcb}
N 390 -50 390 -30 {lab=blb}
N 390 30 390 50 {lab=bl}
N 390 0 460 0 {lab=vpwr}
N 310 0 350 0 {lab=pcb}
N 650 -50 650 -30 {lab=vpwr}
N 650 30 650 50 {lab=blb}
N 650 0 720 0 {lab=vpwr}
N 570 0 610 0 {lab=pcb}
C {devices/iopin.sym} -50 0 0 1 {name=p13 lab=vpwr}
C {devices/ipin.sym} -50 80 0 0 {name=p14 lab=pcb}
C {devices/iopin.sym} 810 120 0 0 {name=p15 lab=bl}
C {devices/iopin.sym} 810 160 0 0 {name=p16 lab=blb}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 50 0 1 {name=l2 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 0 0 1 {name=l3 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=pcb}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l5 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 390 50 0 1 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 460 0 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 310 0 0 0 {name=l8 sig_type=std_logic lab=pcb}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l9 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 650 50 0 1 {name=l10 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 570 0 0 0 {name=l12 sig_type=std_logic lab=pcb}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=p1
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
C {sky130_fd_pr/pfet_01v8.sym} 630 0 0 0 {name=p2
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
C {sky130_fd_pr/pfet_01v8.sym} 370 0 0 0 {name=eq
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
