v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clear pulse delay
long L sets the pulse width} 20 -130 0 0 0.3 0.3 {}
T {clear pulse
clrb low for three delays
after clk rises} 840 -150 0 0 0.3 0.3 {}
T {sae inverter} 20 490 0 0 0.3 0.3 {}
T {set-reset latch
set by doneb, cleared by clrb} 340 470 0 0 0.3 0.3 {}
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
N 630 30 630 70 {lab=c3}
N 630 70 630 110 {lab=c3}
N 630 70 670 70 {lab=c3}
N 630 170 630 190 {lab=vgnd}
N 630 0 700 0 {lab=vpwr}
N 630 140 700 140 {lab=vgnd}
N 570 0 590 0 {lab=c2}
N 570 140 590 140 {lab=c2}
N 570 0 570 70 {lab=c2}
N 570 70 570 140 {lab=c2}
N 550 70 570 70 {lab=c2}
N 950 -50 950 -30 {lab=vpwr}
N 950 30 950 70 {lab=clrb}
N 950 70 950 110 {lab=clrb}
N 950 70 990 70 {lab=clrb}
N 950 170 950 210 {lab=clr_s}
N 950 210 950 250 {lab=clr_s}
N 950 210 990 210 {lab=clr_s}
N 950 310 950 330 {lab=vgnd}
N 950 0 1020 0 {lab=vpwr}
N 950 140 1020 140 {lab=vgnd}
N 950 280 1020 280 {lab=vgnd}
N 890 0 910 0 {lab=clk}
N 890 140 910 140 {lab=clk}
N 890 0 890 70 {lab=clk}
N 890 70 890 140 {lab=clk}
N 870 70 890 70 {lab=clk}
N 870 280 910 280 {lab=c3}
N 1210 -50 1210 -30 {lab=vpwr}
N 1210 30 1210 50 {lab=clrb}
N 1210 0 1280 0 {lab=vpwr}
N 1130 0 1170 0 {lab=c3}
N 130 550 130 570 {lab=vpwr}
N 130 630 130 670 {lab=saeb}
N 130 670 130 710 {lab=saeb}
N 130 670 170 670 {lab=saeb}
N 130 770 130 790 {lab=vgnd}
N 130 600 200 600 {lab=vpwr}
N 130 740 200 740 {lab=vgnd}
N 70 600 90 600 {lab=sae}
N 70 740 90 740 {lab=sae}
N 70 600 70 670 {lab=sae}
N 70 670 70 740 {lab=sae}
N 50 670 70 670 {lab=sae}
N 470 550 470 570 {lab=vpwr}
N 470 630 470 670 {lab=flag}
N 470 670 470 710 {lab=flag}
N 470 670 510 670 {lab=flag}
N 470 770 470 810 {lab=l1_s}
N 470 810 470 850 {lab=l1_s}
N 470 810 510 810 {lab=l1_s}
N 470 910 470 930 {lab=vgnd}
N 470 600 540 600 {lab=vpwr}
N 470 740 540 740 {lab=vgnd}
N 470 880 540 880 {lab=vgnd}
N 410 600 430 600 {lab=doneb}
N 410 740 430 740 {lab=doneb}
N 410 600 410 670 {lab=doneb}
N 410 670 410 740 {lab=doneb}
N 390 670 410 670 {lab=doneb}
N 390 880 430 880 {lab=flagb}
N 750 550 750 570 {lab=vpwr}
N 750 630 750 650 {lab=flag}
N 750 600 820 600 {lab=vpwr}
N 670 600 710 600 {lab=flagb}
N 1020 550 1020 570 {lab=vpwr}
N 1020 630 1020 670 {lab=flagb}
N 1020 670 1020 710 {lab=flagb}
N 1020 670 1060 670 {lab=flagb}
N 1020 770 1020 810 {lab=l2_s}
N 1020 810 1020 850 {lab=l2_s}
N 1020 810 1060 810 {lab=l2_s}
N 1020 910 1020 930 {lab=vgnd}
N 1020 600 1090 600 {lab=vpwr}
N 1020 740 1090 740 {lab=vgnd}
N 1020 880 1090 880 {lab=vgnd}
N 960 600 980 600 {lab=clrb}
N 960 740 980 740 {lab=clrb}
N 960 600 960 670 {lab=clrb}
N 960 670 960 740 {lab=clrb}
N 940 670 960 670 {lab=clrb}
N 940 880 980 880 {lab=flag}
N 1300 550 1300 570 {lab=vpwr}
N 1300 630 1300 650 {lab=flagb}
N 1300 600 1370 600 {lab=vpwr}
N 1220 600 1260 600 {lab=flag}
C {devices/iopin.sym} -50 0 0 1 {name=p64 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p65 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p66 lab=sae}
C {devices/ipin.sym} -50 160 0 0 {name=p67 lab=clk}
C {devices/opin.sym} 1460 120 0 0 {name=p68 lab=flag}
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
C {devices/lab_pin.sym} 670 70 0 1 {name=l14 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 630 190 0 1 {name=l15 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 700 140 0 1 {name=l17 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 550 70 0 0 {name=l18 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 950 -50 0 1 {name=l19 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 990 70 0 1 {name=l20 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 990 210 0 1 {name=l21 sig_type=std_logic lab=clr_s}
C {devices/lab_pin.sym} 950 330 0 1 {name=l22 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 870 70 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 870 280 0 0 {name=l27 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1210 -50 0 1 {name=l28 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1210 50 0 1 {name=l29 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l30 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l31 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 130 550 0 1 {name=l32 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 170 670 0 1 {name=l33 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 130 790 0 1 {name=l34 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 200 600 0 1 {name=l35 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 200 740 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 50 670 0 0 {name=l37 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 470 550 0 1 {name=l38 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 510 670 0 1 {name=l39 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 510 810 0 1 {name=l40 sig_type=std_logic lab=l1_s}
C {devices/lab_pin.sym} 470 930 0 1 {name=l41 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l42 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 540 740 0 1 {name=l43 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 540 880 0 1 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 390 670 0 0 {name=l45 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 390 880 0 0 {name=l46 sig_type=std_logic lab=flagb}
C {devices/lab_pin.sym} 750 550 0 1 {name=l47 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 750 650 0 1 {name=l48 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 820 600 0 1 {name=l49 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 670 600 0 0 {name=l50 sig_type=std_logic lab=flagb}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l51 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l52 sig_type=std_logic lab=flagb}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l53 sig_type=std_logic lab=l2_s}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l54 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1090 600 0 1 {name=l55 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1090 740 0 1 {name=l56 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1090 880 0 1 {name=l57 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 940 670 0 0 {name=l58 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 940 880 0 0 {name=l59 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l60 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1300 650 0 1 {name=l61 sig_type=std_logic lab=flagb}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l62 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l63 sig_type=std_logic lab=flag}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=d1_p
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 110 140 0 0 {name=d1_n
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=d2_p
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 360 140 0 0 {name=d2_n
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 610 0 0 0 {name=d3_p
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 610 140 0 0 {name=d3_n
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 930 0 0 0 {name=clr_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 1190 0 0 0 {name=clr_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 930 140 0 0 {name=clr_na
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
C {sky130_fd_pr/nfet_01v8.sym} 930 280 0 0 {name=clr_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 110 600 0 0 {name=set_p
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
C {sky130_fd_pr/nfet_01v8.sym} 110 740 0 0 {name=set_n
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
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=l1_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 730 600 0 0 {name=l1_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 450 740 0 0 {name=l1_na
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
C {sky130_fd_pr/nfet_01v8.sym} 450 880 0 0 {name=l1_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=l2_pa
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=l2_pb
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 740 0 0 {name=l2_na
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=l2_nb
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
T {done pull-up, on while sae is high
0.55 um, so one open column's stack holds the line
near 0.5 V and the flag trails the slowest data bit} 20 1000 0 0 0.3 0.3 {}
T {done inverter, weak NMOS for a threshold above
mid-rail, so a half-open stack does not set the flag} 340 1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -50 200 0 1 {name=p69 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 110 1150 0 0 {name=pull
L=0.15
W=0.55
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
C {devices/lab_pin.sym} 90 1150 0 0 {name=l101 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 130 1120 0 1 {name=l102 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 1150 0 1 {name=l103 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 1180 0 1 {name=l104 sig_type=std_logic lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 450 1150 0 0 {name=done_p
L=0.15
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 450 1290 0 0 {name=done_n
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
C {devices/lab_pin.sym} 430 1150 0 0 {name=l105 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 470 1120 0 1 {name=l106 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 470 1150 0 1 {name=l107 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 470 1180 0 1 {name=l108 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 430 1290 0 0 {name=l109 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 470 1260 0 1 {name=l110 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 470 1290 0 1 {name=l111 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 470 1320 0 1 {name=l112 sig_type=std_logic lab=vgnd}
