v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch clocks
two small stages ahead of
the large pair that drives ck and ckb} 20 -150 0 0 0.3 0.3 {}
T {precharge drive, port a
16 columns of precharge gates} 20 330 0 0 0.3 0.3 {}
T {precharge drive, port b} 600 350 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 70 {lab=c1}
N 130 70 130 110 {lab=c1}
N 130 70 170 70 {lab=c1}
N 130 170 130 190 {lab=vgnd}
N 130 0 200 0 {lab=vpwr}
N 130 140 200 140 {lab=vgnd}
N 70 0 90 0 {lab=clk}
N 70 140 90 140 {lab=clk}
N 70 0 70 70 {lab=clk}
N 70 70 70 140 {lab=clk}
N 50 70 70 70 {lab=clk}
N 380 -50 380 -30 {lab=vpwr}
N 380 30 380 70 {lab=c2}
N 380 70 380 110 {lab=c2}
N 380 70 420 70 {lab=c2}
N 380 170 380 190 {lab=vgnd}
N 380 0 450 0 {lab=vpwr}
N 380 140 450 140 {lab=vgnd}
N 320 0 340 0 {lab=c1}
N 320 140 340 140 {lab=c1}
N 320 0 320 70 {lab=c1}
N 320 70 320 140 {lab=c1}
N 300 70 320 70 {lab=c1}
N 630 -50 630 -30 {lab=vpwr}
N 630 30 630 70 {lab=ckb}
N 630 70 630 110 {lab=ckb}
N 630 70 670 70 {lab=ckb}
N 630 170 630 190 {lab=vgnd}
N 630 0 700 0 {lab=vpwr}
N 630 140 700 140 {lab=vgnd}
N 570 0 590 0 {lab=c2}
N 570 140 590 140 {lab=c2}
N 570 0 570 70 {lab=c2}
N 570 70 570 140 {lab=c2}
N 550 70 570 70 {lab=c2}
N 890 -50 890 -30 {lab=vpwr}
N 890 30 890 70 {lab=ck}
N 890 70 890 110 {lab=ck}
N 890 70 930 70 {lab=ck}
N 890 170 890 190 {lab=vgnd}
N 890 0 960 0 {lab=vpwr}
N 890 140 960 140 {lab=vgnd}
N 830 0 850 0 {lab=ckb}
N 830 140 850 140 {lab=ckb}
N 830 0 830 70 {lab=ckb}
N 830 70 830 140 {lab=ckb}
N 810 70 830 70 {lab=ckb}
N 130 410 130 430 {lab=vpwr}
N 130 490 130 530 {lab=pa}
N 130 530 130 570 {lab=pa}
N 130 530 170 530 {lab=pa}
N 130 630 130 650 {lab=vgnd}
N 130 460 200 460 {lab=vpwr}
N 130 600 200 600 {lab=vgnd}
N 70 460 90 460 {lab=clk}
N 70 600 90 600 {lab=clk}
N 70 460 70 530 {lab=clk}
N 70 530 70 600 {lab=clk}
N 50 530 70 530 {lab=clk}
N 380 410 380 430 {lab=vpwr}
N 380 490 380 530 {lab=pcb_a}
N 380 530 380 570 {lab=pcb_a}
N 380 530 420 530 {lab=pcb_a}
N 380 630 380 650 {lab=vgnd}
N 380 460 450 460 {lab=vpwr}
N 380 600 450 600 {lab=vgnd}
N 320 460 340 460 {lab=pa}
N 320 600 340 600 {lab=pa}
N 320 460 320 530 {lab=pa}
N 320 530 320 600 {lab=pa}
N 300 530 320 530 {lab=pa}
N 710 410 710 430 {lab=vpwr}
N 710 490 710 530 {lab=pb}
N 710 530 710 570 {lab=pb}
N 710 530 750 530 {lab=pb}
N 710 630 710 650 {lab=vgnd}
N 710 460 780 460 {lab=vpwr}
N 710 600 780 600 {lab=vgnd}
N 650 460 670 460 {lab=clk}
N 650 600 670 600 {lab=clk}
N 650 460 650 530 {lab=clk}
N 650 530 650 600 {lab=clk}
N 630 530 650 530 {lab=clk}
N 960 410 960 430 {lab=vpwr}
N 960 490 960 530 {lab=pcb_b}
N 960 530 960 570 {lab=pcb_b}
N 960 530 1000 530 {lab=pcb_b}
N 960 630 960 650 {lab=vgnd}
N 960 460 1030 460 {lab=vpwr}
N 960 600 1030 600 {lab=vgnd}
N 900 460 920 460 {lab=pb}
N 900 600 920 600 {lab=pb}
N 900 460 900 530 {lab=pb}
N 900 530 900 600 {lab=pb}
N 880 530 900 530 {lab=pb}
C {devices/iopin.sym} -50 0 0 1 {name=p49 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p50 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p51 lab=clk}
C {devices/opin.sym} 1120 120 0 0 {name=p52 lab=ck}
C {devices/opin.sym} 1120 160 0 0 {name=p53 lab=ckb}
C {devices/opin.sym} 1120 200 0 0 {name=p54 lab=pcb_a}
C {devices/opin.sym} 1120 240 0 0 {name=p55 lab=pcb_b}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 130 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 70 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 70 0 1 {name=l8 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 380 190 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 450 0 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 140 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 300 70 0 0 {name=l12 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 630 -50 0 1 {name=l13 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 670 70 0 1 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 630 190 0 1 {name=l15 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 700 140 0 1 {name=l17 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 550 70 0 0 {name=l18 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 890 -50 0 1 {name=l19 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 930 70 0 1 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 890 190 0 1 {name=l21 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l22 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 960 140 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 810 70 0 0 {name=l24 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 130 410 0 1 {name=l25 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 530 0 1 {name=l26 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 130 650 0 1 {name=l27 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 460 0 1 {name=l28 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 600 0 1 {name=l29 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 530 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 410 0 1 {name=l31 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 530 0 1 {name=l32 sig_type=std_logic lab=pcb_a}
C {devices/lab_pin.sym} 380 650 0 1 {name=l33 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 450 460 0 1 {name=l34 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 600 0 1 {name=l35 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 300 530 0 0 {name=l36 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 710 410 0 1 {name=l37 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 750 530 0 1 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 710 650 0 1 {name=l39 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 780 460 0 1 {name=l40 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 780 600 0 1 {name=l41 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 630 530 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 960 410 0 1 {name=l43 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l44 sig_type=std_logic lab=pcb_b}
C {devices/lab_pin.sym} 960 650 0 1 {name=l45 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1030 460 0 1 {name=l46 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1030 600 0 1 {name=l47 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 880 530 0 0 {name=l48 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=i1_p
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
C {sky130_fd_pr/nfet_01v8.sym} 110 140 0 0 {name=i1_n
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
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=i2_p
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
C {sky130_fd_pr/nfet_01v8.sym} 360 140 0 0 {name=i2_n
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
C {sky130_fd_pr/pfet_01v8.sym} 610 0 0 0 {name=i3_p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 610 140 0 0 {name=i3_n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 870 0 0 0 {name=i4_p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 870 140 0 0 {name=i4_n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 110 460 0 0 {name=pa1_p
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
C {sky130_fd_pr/nfet_01v8.sym} 110 600 0 0 {name=pa1_n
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
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=pa2_p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=pa2_n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 690 460 0 0 {name=pb1_p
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
C {sky130_fd_pr/nfet_01v8.sym} 690 600 0 0 {name=pb1_n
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
C {sky130_fd_pr/pfet_01v8.sym} 940 460 0 0 {name=pb2_p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=pb2_n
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
model=nfet_01v8
spiceprefix=X
}
