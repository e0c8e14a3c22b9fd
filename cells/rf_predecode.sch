v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p0 = a0b and a1b
nand nmos 2x for the stack} 20 -130 0 0 0.3 0.3 {}
T {p1 = a0 and a1b} 860 -110 0 0 0.3 0.3 {}
T {p2 = a0b and a1} 20 490 0 0 0.3 0.3 {}
T {p3 = a0 and a1} 850 490 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 70 {lab=p0b}
N 130 70 130 110 {lab=p0b}
N 130 70 170 70 {lab=p0b}
N 130 170 130 210 {lab=n0_s}
N 130 210 130 250 {lab=n0_s}
N 130 210 170 210 {lab=n0_s}
N 130 310 130 330 {lab=vgnd}
N 130 0 200 0 {lab=vpwr}
N 130 140 200 140 {lab=vgnd}
N 130 280 200 280 {lab=vgnd}
N 70 0 90 0 {lab=a0b}
N 70 140 90 140 {lab=a0b}
N 70 0 70 70 {lab=a0b}
N 70 70 70 140 {lab=a0b}
N 50 70 70 70 {lab=a0b}
N 50 280 90 280 {lab=a1b}
N 390 -50 390 -30 {lab=vpwr}
N 390 30 390 50 {lab=p0b}
N 390 0 460 0 {lab=vpwr}
N 310 0 350 0 {lab=a1b}
N 650 -50 650 -30 {lab=vpwr}
N 650 30 650 70 {lab=p0}
N 650 70 650 110 {lab=p0}
N 650 70 690 70 {lab=p0}
N 650 170 650 190 {lab=vgnd}
N 650 0 720 0 {lab=vpwr}
N 650 140 720 140 {lab=vgnd}
N 590 0 610 0 {lab=p0b}
N 590 140 610 140 {lab=p0b}
N 590 0 590 70 {lab=p0b}
N 590 70 590 140 {lab=p0b}
N 570 70 590 70 {lab=p0b}
N 970 -50 970 -30 {lab=vpwr}
N 970 30 970 70 {lab=p1b}
N 970 70 970 110 {lab=p1b}
N 970 70 1010 70 {lab=p1b}
N 970 170 970 210 {lab=n1_s}
N 970 210 970 250 {lab=n1_s}
N 970 210 1010 210 {lab=n1_s}
N 970 310 970 330 {lab=vgnd}
N 970 0 1040 0 {lab=vpwr}
N 970 140 1040 140 {lab=vgnd}
N 970 280 1040 280 {lab=vgnd}
N 910 0 930 0 {lab=a0}
N 910 140 930 140 {lab=a0}
N 910 0 910 70 {lab=a0}
N 910 70 910 140 {lab=a0}
N 890 70 910 70 {lab=a0}
N 890 280 930 280 {lab=a1b}
N 1230 -50 1230 -30 {lab=vpwr}
N 1230 30 1230 50 {lab=p1b}
N 1230 0 1300 0 {lab=vpwr}
N 1150 0 1190 0 {lab=a1b}
N 1490 -50 1490 -30 {lab=vpwr}
N 1490 30 1490 70 {lab=p1}
N 1490 70 1490 110 {lab=p1}
N 1490 70 1530 70 {lab=p1}
N 1490 170 1490 190 {lab=vgnd}
N 1490 0 1560 0 {lab=vpwr}
N 1490 140 1560 140 {lab=vgnd}
N 1430 0 1450 0 {lab=p1b}
N 1430 140 1450 140 {lab=p1b}
N 1430 0 1430 70 {lab=p1b}
N 1430 70 1430 140 {lab=p1b}
N 1410 70 1430 70 {lab=p1b}
N 130 550 130 570 {lab=vpwr}
N 130 630 130 670 {lab=p2b}
N 130 670 130 710 {lab=p2b}
N 130 670 170 670 {lab=p2b}
N 130 770 130 810 {lab=n2_s}
N 130 810 130 850 {lab=n2_s}
N 130 810 170 810 {lab=n2_s}
N 130 910 130 930 {lab=vgnd}
N 130 600 200 600 {lab=vpwr}
N 130 740 200 740 {lab=vgnd}
N 130 880 200 880 {lab=vgnd}
N 70 600 90 600 {lab=a0b}
N 70 740 90 740 {lab=a0b}
N 70 600 70 670 {lab=a0b}
N 70 670 70 740 {lab=a0b}
N 50 670 70 670 {lab=a0b}
N 50 880 90 880 {lab=a1}
N 380 550 380 570 {lab=vpwr}
N 380 630 380 650 {lab=p2b}
N 380 600 450 600 {lab=vpwr}
N 300 600 340 600 {lab=a1}
N 640 550 640 570 {lab=vpwr}
N 640 630 640 670 {lab=p2}
N 640 670 640 710 {lab=p2}
N 640 670 680 670 {lab=p2}
N 640 770 640 790 {lab=vgnd}
N 640 600 710 600 {lab=vpwr}
N 640 740 710 740 {lab=vgnd}
N 580 600 600 600 {lab=p2b}
N 580 740 600 740 {lab=p2b}
N 580 600 580 670 {lab=p2b}
N 580 670 580 740 {lab=p2b}
N 560 670 580 670 {lab=p2b}
N 950 550 950 570 {lab=vpwr}
N 950 630 950 670 {lab=p3b}
N 950 670 950 710 {lab=p3b}
N 950 670 990 670 {lab=p3b}
N 950 770 950 810 {lab=n3_s}
N 950 810 950 850 {lab=n3_s}
N 950 810 990 810 {lab=n3_s}
N 950 910 950 930 {lab=vgnd}
N 950 600 1020 600 {lab=vpwr}
N 950 740 1020 740 {lab=vgnd}
N 950 880 1020 880 {lab=vgnd}
N 890 600 910 600 {lab=a0}
N 890 740 910 740 {lab=a0}
N 890 600 890 670 {lab=a0}
N 890 670 890 740 {lab=a0}
N 870 670 890 670 {lab=a0}
N 870 880 910 880 {lab=a1}
N 1200 550 1200 570 {lab=vpwr}
N 1200 630 1200 650 {lab=p3b}
N 1200 600 1270 600 {lab=vpwr}
N 1120 600 1160 600 {lab=a1}
N 1460 550 1460 570 {lab=vpwr}
N 1460 630 1460 670 {lab=p3}
N 1460 670 1460 710 {lab=p3}
N 1460 670 1500 670 {lab=p3}
N 1460 770 1460 790 {lab=vgnd}
N 1460 600 1530 600 {lab=vpwr}
N 1460 740 1530 740 {lab=vgnd}
N 1400 600 1420 600 {lab=p3b}
N 1400 740 1420 740 {lab=p3b}
N 1400 600 1400 670 {lab=p3b}
N 1400 670 1400 740 {lab=p3b}
N 1380 670 1400 670 {lab=p3b}
C {devices/iopin.sym} -50 0 0 1 {name=p77 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p78 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p79 lab=a0}
C {devices/ipin.sym} -50 160 0 0 {name=p80 lab=a0b}
C {devices/ipin.sym} -50 200 0 0 {name=p81 lab=a1}
C {devices/ipin.sym} -50 240 0 0 {name=p82 lab=a1b}
C {devices/opin.sym} 1650 120 0 0 {name=p83 lab=p0}
C {devices/opin.sym} 1650 160 0 0 {name=p84 lab=p1}
C {devices/opin.sym} 1650 200 0 0 {name=p85 lab=p2}
C {devices/opin.sym} 1650 240 0 0 {name=p86 lab=p3}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 70 0 1 {name=l2 sig_type=std_logic lab=p0b}
C {devices/lab_pin.sym} 170 210 0 1 {name=l3 sig_type=std_logic lab=n0_s}
C {devices/lab_pin.sym} 130 330 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 140 0 1 {name=l6 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 280 0 1 {name=l7 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 70 0 0 {name=l8 sig_type=std_logic lab=a0b}
C {devices/lab_pin.sym} 50 280 0 0 {name=l9 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 390 50 0 1 {name=l11 sig_type=std_logic lab=p0b}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 310 0 0 0 {name=l13 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l14 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 690 70 0 1 {name=l15 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 650 190 0 1 {name=l16 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 720 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 570 70 0 0 {name=l19 sig_type=std_logic lab=p0b}
C {devices/lab_pin.sym} 970 -50 0 1 {name=l20 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1010 70 0 1 {name=l21 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1010 210 0 1 {name=l22 sig_type=std_logic lab=n1_s}
C {devices/lab_pin.sym} 970 330 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l24 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l26 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 890 70 0 0 {name=l27 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 890 280 0 0 {name=l28 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 1230 -50 0 1 {name=l29 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1230 50 0 1 {name=l30 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l31 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l32 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 1490 -50 0 1 {name=l33 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1530 70 0 1 {name=l34 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1490 190 0 1 {name=l35 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l36 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1560 140 0 1 {name=l37 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1410 70 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 130 550 0 1 {name=l39 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 670 0 1 {name=l40 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 170 810 0 1 {name=l41 sig_type=std_logic lab=n2_s}
C {devices/lab_pin.sym} 130 930 0 1 {name=l42 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 600 0 1 {name=l43 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 740 0 1 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 880 0 1 {name=l45 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 670 0 0 {name=l46 sig_type=std_logic lab=a0b}
C {devices/lab_pin.sym} 50 880 0 0 {name=l47 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 550 0 1 {name=l48 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 380 650 0 1 {name=l49 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 450 600 0 1 {name=l50 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 300 600 0 0 {name=l51 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 640 550 0 1 {name=l52 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 680 670 0 1 {name=l53 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 640 790 0 1 {name=l54 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 710 600 0 1 {name=l55 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 710 740 0 1 {name=l56 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 560 670 0 0 {name=l57 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 950 550 0 1 {name=l58 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 990 670 0 1 {name=l59 sig_type=std_logic lab=p3b}
C {devices/lab_pin.sym} 990 810 0 1 {name=l60 sig_type=std_logic lab=n3_s}
C {devices/lab_pin.sym} 950 930 0 1 {name=l61 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l62 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l63 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l64 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 870 670 0 0 {name=l65 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 870 880 0 0 {name=l66 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l67 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l68 sig_type=std_logic lab=p3b}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l69 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l70 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l71 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l72 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1460 790 0 1 {name=l73 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1530 600 0 1 {name=l74 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1530 740 0 1 {name=l75 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l76 sig_type=std_logic lab=p3b}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=n0_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 370 0 0 0 {name=n0_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 110 140 0 0 {name=n0_na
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
C {sky130_fd_pr/nfet_01v8.sym} 110 280 0 0 {name=n0_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 630 0 0 0 {name=i0_p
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
C {sky130_fd_pr/nfet_01v8.sym} 630 140 0 0 {name=i0_n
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
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=n1_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 1210 0 0 0 {name=n1_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 950 140 0 0 {name=n1_na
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
C {sky130_fd_pr/nfet_01v8.sym} 950 280 0 0 {name=n1_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 1470 0 0 0 {name=i1_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1470 140 0 0 {name=i1_n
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
C {sky130_fd_pr/pfet_01v8.sym} 110 600 0 0 {name=n2_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=n2_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 110 740 0 0 {name=n2_na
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
C {sky130_fd_pr/nfet_01v8.sym} 110 880 0 0 {name=n2_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=i2_p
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
C {sky130_fd_pr/nfet_01v8.sym} 620 740 0 0 {name=i2_n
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
C {sky130_fd_pr/pfet_01v8.sym} 930 600 0 0 {name=n3_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 600 0 0 {name=n3_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 930 740 0 0 {name=n3_na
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
C {sky130_fd_pr/nfet_01v8.sym} 930 880 0 0 {name=n3_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=i3_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 740 0 0 {name=i3_n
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
