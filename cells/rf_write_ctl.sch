v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk inverter} 20 -110 0 0 0.3 0.3 {}
T {web gate
wide, web drives 16 write drivers} 340 -130 0 0 0.3 0.3 {}
T {we driver} 930 -110 0 0 0.3 0.3 {}
T {wclk delay
wclk waits two gate delays after we} 20 470 0 0 0.3 0.3 {}
T {wclk gate
nmos 3x minimum for a stack of three} 580 470 0 0 0.3 0.3 {}
T {wclk driver} 1450 490 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 70 {lab=clkb}
N 130 70 130 110 {lab=clkb}
N 130 70 170 70 {lab=clkb}
N 130 170 130 190 {lab=vgnd}
N 130 0 200 0 {lab=vpwr}
N 130 140 200 140 {lab=vgnd}
N 70 0 90 0 {lab=clk}
N 70 140 90 140 {lab=clk}
N 70 0 70 70 {lab=clk}
N 70 70 70 140 {lab=clk}
N 50 70 70 70 {lab=clk}
N 460 -50 460 -30 {lab=vpwr}
N 460 30 460 70 {lab=web}
N 460 70 460 110 {lab=web}
N 460 70 500 70 {lab=web}
N 460 170 460 210 {lab=n1}
N 460 210 460 250 {lab=n1}
N 460 210 500 210 {lab=n1}
N 460 310 460 330 {lab=vgnd}
N 460 0 530 0 {lab=vpwr}
N 460 140 530 140 {lab=vgnd}
N 460 280 530 280 {lab=vgnd}
N 400 0 420 0 {lab=clkb}
N 400 140 420 140 {lab=clkb}
N 400 0 400 70 {lab=clkb}
N 400 70 400 140 {lab=clkb}
N 380 70 400 70 {lab=clkb}
N 380 280 420 280 {lab=wen}
N 720 -50 720 -30 {lab=vpwr}
N 720 30 720 50 {lab=web}
N 720 0 790 0 {lab=vpwr}
N 640 0 680 0 {lab=wen}
N 1040 -50 1040 -30 {lab=vpwr}
N 1040 30 1040 70 {lab=we}
N 1040 70 1040 110 {lab=we}
N 1040 70 1080 70 {lab=we}
N 1040 170 1040 190 {lab=vgnd}
N 1040 0 1110 0 {lab=vpwr}
N 1040 140 1110 140 {lab=vgnd}
N 980 0 1000 0 {lab=web}
N 980 140 1000 140 {lab=web}
N 980 0 980 70 {lab=web}
N 980 70 980 140 {lab=web}
N 960 70 980 70 {lab=web}
N 120 550 120 570 {lab=vpwr}
N 120 630 120 670 {lab=d1}
N 120 670 120 710 {lab=d1}
N 120 670 160 670 {lab=d1}
N 120 770 120 790 {lab=vgnd}
N 120 600 190 600 {lab=vpwr}
N 120 740 190 740 {lab=vgnd}
N 60 600 80 600 {lab=we}
N 60 740 80 740 {lab=we}
N 60 600 60 670 {lab=we}
N 60 670 60 740 {lab=we}
N 40 670 60 670 {lab=we}
N 370 550 370 570 {lab=vpwr}
N 370 630 370 670 {lab=d2}
N 370 670 370 710 {lab=d2}
N 370 670 410 670 {lab=d2}
N 370 770 370 790 {lab=vgnd}
N 370 600 440 600 {lab=vpwr}
N 370 740 440 740 {lab=vgnd}
N 310 600 330 600 {lab=d1}
N 310 740 330 740 {lab=d1}
N 310 600 310 670 {lab=d1}
N 310 670 310 740 {lab=d1}
N 290 670 310 670 {lab=d1}
N 700 550 700 570 {lab=vpwr}
N 700 630 700 670 {lab=wclkb}
N 700 670 700 710 {lab=wclkb}
N 700 670 740 670 {lab=wclkb}
N 700 770 700 810 {lab=g1}
N 700 810 700 850 {lab=g1}
N 700 810 740 810 {lab=g1}
N 700 910 700 950 {lab=g2}
N 700 950 700 990 {lab=g2}
N 700 950 740 950 {lab=g2}
N 700 1050 700 1070 {lab=vgnd}
N 700 600 770 600 {lab=vpwr}
N 700 740 770 740 {lab=vgnd}
N 700 880 770 880 {lab=vgnd}
N 700 1020 770 1020 {lab=vgnd}
N 640 600 660 600 {lab=clkb}
N 640 740 660 740 {lab=clkb}
N 640 600 640 670 {lab=clkb}
N 640 670 640 740 {lab=clkb}
N 620 670 640 670 {lab=clkb}
N 620 880 660 880 {lab=wen}
N 620 1020 660 1020 {lab=d2}
N 970 550 970 570 {lab=vpwr}
N 970 630 970 650 {lab=wclkb}
N 970 600 1040 600 {lab=vpwr}
N 890 600 930 600 {lab=wen}
N 1230 550 1230 570 {lab=vpwr}
N 1230 630 1230 650 {lab=wclkb}
N 1230 600 1300 600 {lab=vpwr}
N 1150 600 1190 600 {lab=d2}
N 1580 550 1580 570 {lab=vpwr}
N 1580 630 1580 670 {lab=wclk}
N 1580 670 1580 710 {lab=wclk}
N 1580 670 1620 670 {lab=wclk}
N 1580 770 1580 790 {lab=vgnd}
N 1580 600 1650 600 {lab=vpwr}
N 1580 740 1650 740 {lab=vgnd}
N 1520 600 1540 600 {lab=wclkb}
N 1520 740 1540 740 {lab=wclkb}
N 1520 600 1520 670 {lab=wclkb}
N 1520 670 1520 740 {lab=wclkb}
N 1500 670 1520 670 {lab=wclkb}
C {devices/iopin.sym} -50 0 0 1 {name=p64 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p65 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p66 lab=clk}
C {devices/ipin.sym} -50 160 0 0 {name=p67 lab=wen}
C {devices/opin.sym} 1740 120 0 0 {name=p68 lab=we}
C {devices/opin.sym} 1740 160 0 0 {name=p69 lab=web}
C {devices/opin.sym} 1740 200 0 0 {name=p70 lab=wclk}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 130 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 70 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 500 70 0 1 {name=l8 sig_type=std_logic lab=web}
C {devices/lab_pin.sym} 500 210 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 460 330 0 1 {name=l10 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 530 0 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 530 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 530 280 0 1 {name=l13 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 380 70 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 380 280 0 0 {name=l15 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l16 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 720 50 0 1 {name=l17 sig_type=std_logic lab=web}
C {devices/lab_pin.sym} 790 0 0 1 {name=l18 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 640 0 0 0 {name=l19 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l20 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l21 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l22 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1110 0 0 1 {name=l23 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1110 140 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 960 70 0 0 {name=l25 sig_type=std_logic lab=web}
C {devices/lab_pin.sym} 120 550 0 1 {name=l26 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 160 670 0 1 {name=l27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 790 0 1 {name=l28 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 600 0 1 {name=l29 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 190 740 0 1 {name=l30 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 40 670 0 0 {name=l31 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 370 550 0 1 {name=l32 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 410 670 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 370 790 0 1 {name=l34 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 440 600 0 1 {name=l35 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 440 740 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 290 670 0 0 {name=l37 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 700 550 0 1 {name=l38 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 670 0 1 {name=l39 sig_type=std_logic lab=wclkb}
C {devices/lab_pin.sym} 740 810 0 1 {name=l40 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 740 950 0 1 {name=l41 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l42 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 770 600 0 1 {name=l43 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 770 740 0 1 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 770 880 0 1 {name=l45 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 770 1020 0 1 {name=l46 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 620 670 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 880 0 0 {name=l48 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 970 550 0 1 {name=l50 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 970 650 0 1 {name=l51 sig_type=std_logic lab=wclkb}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l52 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 890 600 0 0 {name=l53 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1230 550 0 1 {name=l54 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1230 650 0 1 {name=l55 sig_type=std_logic lab=wclkb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l56 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1150 600 0 0 {name=l57 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l58 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l59 sig_type=std_logic lab=wclk}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l60 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1650 600 0 1 {name=l61 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1650 740 0 1 {name=l62 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l63 sig_type=std_logic lab=wclkb}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=ck_p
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
C {sky130_fd_pr/nfet_01v8.sym} 110 140 0 0 {name=ck_n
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
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=n1p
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
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=n2p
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
C {sky130_fd_pr/nfet_01v8.sym} 440 140 0 0 {name=n1n
L=0.15
W=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 440 280 0 0 {name=n2n
L=0.15
W=2.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=we_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=we_n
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
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=d1_p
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
C {sky130_fd_pr/nfet_01v8.sym} 100 740 0 0 {name=d1_n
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
C {sky130_fd_pr/pfet_01v8.sym} 350 600 0 0 {name=d2_p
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
C {sky130_fd_pr/nfet_01v8.sym} 350 740 0 0 {name=d2_n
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
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=g1p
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
C {sky130_fd_pr/pfet_01v8.sym} 950 600 0 0 {name=g2p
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
C {sky130_fd_pr/pfet_01v8.sym} 1210 600 0 0 {name=g3p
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
C {sky130_fd_pr/nfet_01v8.sym} 680 740 0 0 {name=g1n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=g2n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1020 0 0 {name=g3n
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=wc_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 740 0 0 {name=wc_n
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
