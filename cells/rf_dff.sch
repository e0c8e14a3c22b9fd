v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master gate
open while clk is low} 20 -130 0 0 0.3 0.3 {}
T {master inverter} 350 -110 0 0 0.3 0.3 {}
T {master feedback
weak inverter, minimum pmos} 650 -130 0 0 0.3 0.3 {}
T {slave gate
open while clk is high} 20 330 0 0 0.3 0.3 {}
T {slave inverters} 350 350 0 0 0.3 0.3 {}
T {slave feedback gate} 890 350 0 0 0.3 0.3 {}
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
N 440 30 440 70 {lab=mb}
N 440 70 440 110 {lab=mb}
N 440 70 480 70 {lab=mb}
N 440 170 440 190 {lab=vgnd}
N 440 0 510 0 {lab=vpwr}
N 440 140 510 140 {lab=vgnd}
N 380 0 400 0 {lab=m}
N 380 140 400 140 {lab=m}
N 380 0 380 70 {lab=m}
N 380 70 380 140 {lab=m}
N 360 70 380 70 {lab=m}
N 750 -50 750 -30 {lab=vpwr}
N 750 30 750 70 {lab=mf}
N 750 70 750 110 {lab=mf}
N 750 70 790 70 {lab=mf}
N 750 170 750 190 {lab=vgnd}
N 750 0 820 0 {lab=vpwr}
N 750 140 820 140 {lab=vgnd}
N 690 0 710 0 {lab=mb}
N 690 140 710 140 {lab=mb}
N 690 0 690 70 {lab=mb}
N 690 70 690 140 {lab=mb}
N 670 70 690 70 {lab=mb}
N 1020 -50 1020 -30 {lab=mf}
N 1020 30 1020 70 {lab=m}
N 1020 70 1020 110 {lab=m}
N 1020 70 1060 70 {lab=m}
N 1020 170 1020 190 {lab=mf}
N 1020 0 1090 0 {lab=vgnd}
N 1020 140 1090 140 {lab=vpwr}
N 940 0 980 0 {lab=clk}
N 940 140 980 140 {lab=clkb}
N 140 410 140 430 {lab=mb}
N 140 490 140 530 {lab=s}
N 140 530 140 570 {lab=s}
N 140 530 180 530 {lab=s}
N 140 630 140 650 {lab=mb}
N 140 460 210 460 {lab=vgnd}
N 140 600 210 600 {lab=vpwr}
N 60 460 100 460 {lab=clk}
N 60 600 100 600 {lab=clkb}
N 440 410 440 430 {lab=vpwr}
N 440 490 440 530 {lab=q}
N 440 530 440 570 {lab=q}
N 440 530 480 530 {lab=q}
N 440 630 440 650 {lab=vgnd}
N 440 460 510 460 {lab=vpwr}
N 440 600 510 600 {lab=vgnd}
N 380 460 400 460 {lab=s}
N 380 600 400 600 {lab=s}
N 380 460 380 530 {lab=s}
N 380 530 380 600 {lab=s}
N 360 530 380 530 {lab=s}
N 680 410 680 430 {lab=vpwr}
N 680 490 680 530 {lab=qb}
N 680 530 680 570 {lab=qb}
N 680 530 720 530 {lab=qb}
N 680 630 680 650 {lab=vgnd}
N 680 460 750 460 {lab=vpwr}
N 680 600 750 600 {lab=vgnd}
N 620 460 640 460 {lab=q}
N 620 600 640 600 {lab=q}
N 620 460 620 530 {lab=q}
N 620 530 620 600 {lab=q}
N 600 530 620 530 {lab=q}
N 1010 410 1010 430 {lab=qb}
N 1010 490 1010 530 {lab=s}
N 1010 530 1010 570 {lab=s}
N 1010 530 1050 530 {lab=s}
N 1010 630 1010 650 {lab=qb}
N 1010 460 1080 460 {lab=vgnd}
N 1010 600 1080 600 {lab=vpwr}
N 930 460 970 460 {lab=clkb}
N 930 600 970 600 {lab=clk}
C {devices/iopin.sym} -50 0 0 1 {name=p53 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p54 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p55 lab=d}
C {devices/ipin.sym} -50 160 0 0 {name=p56 lab=clk}
C {devices/ipin.sym} -50 200 0 0 {name=p57 lab=clkb}
C {devices/opin.sym} 1180 120 0 0 {name=p58 lab=q}
C {devices/opin.sym} 1180 160 0 0 {name=p59 lab=qb}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 180 70 0 1 {name=l2 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 140 190 0 1 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 140 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 60 140 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 480 70 0 1 {name=l9 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 440 190 0 1 {name=l10 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 510 0 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 510 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 360 70 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 750 -50 0 1 {name=l14 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 790 70 0 1 {name=l15 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 750 190 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 820 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 670 70 0 0 {name=l19 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l20 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l22 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1090 140 0 1 {name=l24 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 940 0 0 0 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 940 140 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 140 410 0 1 {name=l27 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 180 530 0 1 {name=l28 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 140 650 0 1 {name=l29 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 210 460 0 1 {name=l30 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 210 600 0 1 {name=l31 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 60 460 0 0 {name=l32 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 60 600 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 440 410 0 1 {name=l34 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 480 530 0 1 {name=l35 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 650 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 510 460 0 1 {name=l37 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 510 600 0 1 {name=l38 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 360 530 0 0 {name=l39 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 680 410 0 1 {name=l40 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 720 530 0 1 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 650 0 1 {name=l42 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 750 460 0 1 {name=l43 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 750 600 0 1 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 600 530 0 0 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1010 410 0 1 {name=l46 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1050 530 0 1 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1010 650 0 1 {name=l48 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 460 0 1 {name=l49 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l50 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 930 460 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 930 600 0 0 {name=l52 sig_type=std_logic lab=clk}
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
C {sky130_fd_pr/pfet_01v8.sym} 730 0 0 0 {name=i2p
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
C {sky130_fd_pr/nfet_01v8.sym} 730 140 0 0 {name=i2n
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
C {sky130_fd_pr/nfet_01v8.sym} 120 460 0 0 {name=t3n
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
C {sky130_fd_pr/pfet_01v8.sym} 120 600 0 0 {name=t3p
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
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=i3p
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
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=i3n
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
C {sky130_fd_pr/pfet_01v8.sym} 660 460 0 0 {name=i4p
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
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=i4n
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
C {sky130_fd_pr/nfet_01v8.sym} 990 460 0 0 {name=t4n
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
C {sky130_fd_pr/pfet_01v8.sym} 990 600 0 0 {name=t4p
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
