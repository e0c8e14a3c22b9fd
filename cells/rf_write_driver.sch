v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wbl driver
tristate inverter from db
stacked pmos 2x the nmos} 20 -150 0 0 0.3 0.3 {}
T {wblb driver
tristate inverter from d} 340 -130 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 70 {lab=a1}
N 130 70 130 110 {lab=a1}
N 130 70 170 70 {lab=a1}
N 130 170 130 210 {lab=wbl}
N 130 210 130 250 {lab=wbl}
N 130 210 170 210 {lab=wbl}
N 130 310 130 350 {lab=a3}
N 130 350 130 390 {lab=a3}
N 130 350 170 350 {lab=a3}
N 130 450 130 470 {lab=vgnd}
N 130 0 200 0 {lab=vpwr}
N 130 140 200 140 {lab=vpwr}
N 130 280 200 280 {lab=vgnd}
N 130 420 200 420 {lab=vgnd}
N 50 0 90 0 {lab=web}
N 70 140 90 140 {lab=db}
N 70 280 90 280 {lab=db}
N 70 140 70 210 {lab=db}
N 70 210 70 280 {lab=db}
N 50 210 70 210 {lab=db}
N 50 420 90 420 {lab=we}
N 450 -50 450 -30 {lab=vpwr}
N 450 30 450 70 {lab=b1}
N 450 70 450 110 {lab=b1}
N 450 70 490 70 {lab=b1}
N 450 170 450 210 {lab=wblb}
N 450 210 450 250 {lab=wblb}
N 450 210 490 210 {lab=wblb}
N 450 310 450 350 {lab=b3}
N 450 350 450 390 {lab=b3}
N 450 350 490 350 {lab=b3}
N 450 450 450 470 {lab=vgnd}
N 450 0 520 0 {lab=vpwr}
N 450 140 520 140 {lab=vpwr}
N 450 280 520 280 {lab=vgnd}
N 450 420 520 420 {lab=vgnd}
N 370 0 410 0 {lab=web}
N 390 140 410 140 {lab=d}
N 390 280 410 280 {lab=d}
N 390 140 390 210 {lab=d}
N 390 210 390 280 {lab=d}
N 370 210 390 210 {lab=d}
N 370 420 410 420 {lab=we}
C {devices/iopin.sym} -50 0 0 1 {name=p25 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p26 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p27 lab=d}
C {devices/ipin.sym} -50 160 0 0 {name=p28 lab=db}
C {devices/ipin.sym} -50 200 0 0 {name=p29 lab=we}
C {devices/ipin.sym} -50 240 0 0 {name=p30 lab=web}
C {devices/opin.sym} 610 120 0 0 {name=p31 lab=wbl}
C {devices/opin.sym} 610 160 0 0 {name=p32 lab=wblb}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 170 210 0 1 {name=l3 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 170 350 0 1 {name=l4 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 130 470 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 140 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 280 0 1 {name=l8 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 420 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 0 0 0 {name=l10 sig_type=std_logic lab=web}
C {devices/lab_pin.sym} 50 210 0 0 {name=l11 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 50 420 0 0 {name=l12 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l13 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 490 70 0 1 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 490 210 0 1 {name=l15 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 490 350 0 1 {name=l16 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 450 470 0 1 {name=l17 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l18 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 520 140 0 1 {name=l19 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 520 280 0 1 {name=l20 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 520 420 0 1 {name=l21 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 370 0 0 0 {name=l22 sig_type=std_logic lab=web}
C {devices/lab_pin.sym} 370 210 0 0 {name=l23 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 370 420 0 0 {name=l24 sig_type=std_logic lab=we}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=a1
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
C {sky130_fd_pr/pfet_01v8.sym} 110 140 0 0 {name=a2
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
C {sky130_fd_pr/nfet_01v8.sym} 110 280 0 0 {name=a3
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
C {sky130_fd_pr/nfet_01v8.sym} 110 420 0 0 {name=a4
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
C {sky130_fd_pr/pfet_01v8.sym} 430 0 0 0 {name=b1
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
C {sky130_fd_pr/pfet_01v8.sym} 430 140 0 0 {name=b2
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
C {sky130_fd_pr/nfet_01v8.sym} 430 280 0 0 {name=b3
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
C {sky130_fd_pr/nfet_01v8.sym} 430 420 0 0 {name=b4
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
