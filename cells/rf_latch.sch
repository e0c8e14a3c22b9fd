v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input gate
open while clk is low} 20 -130 0 0 0.3 0.3 {}
T {inverters} 350 -110 0 0 0.3 0.3 {}
T {feedback gate
closes the loop while clk is high} 900 -130 0 0 0.3 0.3 {}
N 140 -50 140 -30 {lab=d}
N 140 30 140 70 {lab=m}
N 140 70 140 110 {lab=m}
N 140 70 180 70 {lab=m}
N 140 170 140 190 {lab=d}
N 140 0 210 0 {lab=vgnd}
N 140 140 210 140 {lab=vpwr}
N 60 0 100 0 {lab=clkb}
N 60 140 100 140 {lab=clk}
N 440 -50 440 -30 {lab=vpwr}
N 440 30 440 70 {lab=qb}
N 440 70 440 110 {lab=qb}
N 440 70 480 70 {lab=qb}
N 440 170 440 190 {lab=vgnd}
N 440 0 510 0 {lab=vpwr}
N 440 140 510 140 {lab=vgnd}
N 380 0 400 0 {lab=m}
N 380 140 400 140 {lab=m}
N 380 0 380 70 {lab=m}
N 380 70 380 140 {lab=m}
N 360 70 380 70 {lab=m}
N 690 -50 690 -30 {lab=vpwr}
N 690 30 690 70 {lab=q}
N 690 70 690 110 {lab=q}
N 690 70 730 70 {lab=q}
N 690 170 690 190 {lab=vgnd}
N 690 0 760 0 {lab=vpwr}
N 690 140 760 140 {lab=vgnd}
N 630 0 650 0 {lab=qb}
N 630 140 650 140 {lab=qb}
N 630 0 630 70 {lab=qb}
N 630 70 630 140 {lab=qb}
N 610 70 630 70 {lab=qb}
N 1020 -50 1020 -30 {lab=q}
N 1020 30 1020 70 {lab=m}
N 1020 70 1020 110 {lab=m}
N 1020 70 1060 70 {lab=m}
N 1020 170 1020 190 {lab=q}
N 1020 0 1090 0 {lab=vgnd}
N 1020 140 1090 140 {lab=vpwr}
N 940 0 980 0 {lab=clk}
N 940 140 980 140 {lab=clkb}
C {devices/iopin.sym} -50 0 0 1 {name=p27 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p28 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p29 lab=d}
C {devices/ipin.sym} -50 160 0 0 {name=p30 lab=clk}
C {devices/ipin.sym} -50 200 0 0 {name=p31 lab=clkb}
C {devices/opin.sym} 1237 120 0 0 {name=p32 lab=q}
C {devices/opin.sym} 1237 160 0 0 {name=p33 lab=qb}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 140 190 0 1 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 140 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 60 140 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 480 70 0 1 {name=l9 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 190 0 1 {name=l10 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 510 0 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 510 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 360 70 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 690 -50 0 1 {name=l14 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 730 70 0 1 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 690 190 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 760 0 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 760 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 610 70 0 0 {name=l19 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l20 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l22 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1090 140 0 1 {name=l24 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 940 0 0 0 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 940 140 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=t1n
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
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=t1p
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
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=i1p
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
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 0 {name=i1n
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
C {sky130_fd_pr/pfet_01v8.sym} 670 0 0 0 {name=i2p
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
C {sky130_fd_pr/nfet_01v8.sym} 670 140 0 0 {name=i2n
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=t2n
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=t2p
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
