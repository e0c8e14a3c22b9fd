v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outp inverter} 20 -110 0 0 0.3 0.3 {}
T {pin driver
up from outn, down from ob
pmos 2x for equal edges} 350 -150 0 0 0.3 0.3 {}
T {keeper
L=1 so the next read overrides it} 680 -130 0 0 0.3 0.3 {}
N 140 -50 140 -30 {lab=vpwr}
N 140 30 140 70 {lab=ob}
N 140 70 140 110 {lab=ob}
N 140 70 180 70 {lab=ob}
N 140 170 140 190 {lab=vgnd}
N 140 0 210 0 {lab=vpwr}
N 140 140 210 140 {lab=vgnd}
N 80 0 100 0 {lab=outp}
N 80 140 100 140 {lab=outp}
N 80 0 80 70 {lab=outp}
N 80 70 80 140 {lab=outp}
N 60 70 80 70 {lab=outp}
N 470 -50 470 -30 {lab=vpwr}
N 470 30 470 70 {lab=q}
N 470 70 470 110 {lab=q}
N 470 70 510 70 {lab=q}
N 470 170 470 190 {lab=vgnd}
N 470 0 540 0 {lab=vpwr}
N 470 140 540 140 {lab=vgnd}
N 390 0 430 0 {lab=outn}
N 390 140 430 140 {lab=ob}
N 770 -50 770 -30 {lab=vpwr}
N 770 30 770 70 {lab=qb}
N 770 70 770 110 {lab=qb}
N 770 70 810 70 {lab=qb}
N 770 170 770 190 {lab=vgnd}
N 770 0 840 0 {lab=vpwr}
N 770 140 840 140 {lab=vgnd}
N 710 0 730 0 {lab=q}
N 710 140 730 140 {lab=q}
N 710 0 710 70 {lab=q}
N 710 70 710 140 {lab=q}
N 690 70 710 70 {lab=q}
N 1020 -50 1020 -30 {lab=vpwr}
N 1020 30 1020 70 {lab=q}
N 1020 70 1020 110 {lab=q}
N 1020 70 1060 70 {lab=q}
N 1020 170 1020 190 {lab=vgnd}
N 1020 0 1090 0 {lab=vpwr}
N 1020 140 1090 140 {lab=vgnd}
N 960 0 980 0 {lab=qb}
N 960 140 980 140 {lab=qb}
N 960 0 960 70 {lab=qb}
N 960 70 960 140 {lab=qb}
N 940 70 960 70 {lab=qb}
C {devices/iopin.sym} -50 0 0 1 {name=p26 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p27 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p28 lab=outp}
C {devices/ipin.sym} -50 160 0 0 {name=p29 lab=outn}
C {devices/opin.sym} 1180 120 0 0 {name=p30 lab=q}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 140 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 210 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 60 70 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 510 70 0 1 {name=l8 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 470 190 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 540 140 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 390 0 0 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 390 140 0 0 {name=l13 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 770 -50 0 1 {name=l14 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 810 70 0 1 {name=l15 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 770 190 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 840 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 690 70 0 0 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l20 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l21 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l22 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l23 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1090 140 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 940 70 0 0 {name=l25 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=up
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=ib
L=0.15
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 120 140 0 0 {name=in
L=0.15
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 450 140 0 0 {name=dn
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=k1p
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
C {sky130_fd_pr/nfet_01v8.sym} 750 140 0 0 {name=k1n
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=k2p
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=k2n
L=1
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
