v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed delay, six stages
xdum loads t5 like a line tap} -60 -160 0 0 0.3 0.3 {}
T {replica of the tap and tree path
always-on gates stand in for the mux levels} -60 270 0 0 0.3 0.3 {}
T {rclk = x and clk and not sae
wide, drives the large rclk inverter} 0 630 0 0 0.3 0.3 {}
T {rclk driver} 950 730 0 0 0.3 0.3 {}
N 120 700 120 720 {lab=vpwr}
N 120 780 120 820 {lab=rclkb}
N 120 820 120 860 {lab=rclkb}
N 120 820 160 820 {lab=rclkb}
N 120 920 120 960 {lab=n1}
N 120 960 120 1000 {lab=n1}
N 120 960 160 960 {lab=n1}
N 120 1060 120 1100 {lab=n2}
N 120 1100 120 1140 {lab=n2}
N 120 1100 160 1100 {lab=n2}
N 120 1200 120 1220 {lab=vgnd}
N 120 750 190 750 {lab=vpwr}
N 120 890 190 890 {lab=vgnd}
N 120 1030 190 1030 {lab=vgnd}
N 120 1170 190 1170 {lab=vgnd}
N 60 750 80 750 {lab=x}
N 60 890 80 890 {lab=x}
N 60 750 60 820 {lab=x}
N 60 820 60 890 {lab=x}
N 40 820 60 820 {lab=x}
N 40 1030 80 1030 {lab=clk}
N 40 1170 80 1170 {lab=saeb}
N 420 700 420 720 {lab=vpwr}
N 420 780 420 800 {lab=rclkb}
N 420 750 490 750 {lab=vpwr}
N 340 750 380 750 {lab=clk}
N 720 700 720 720 {lab=vpwr}
N 720 780 720 800 {lab=rclkb}
N 720 750 790 750 {lab=vpwr}
N 640 750 680 750 {lab=saeb}
C {devices/iopin.sym} -120 0 0 1 {name=p97 lab=vpwr}
C {devices/iopin.sym} -120 40 0 1 {name=p98 lab=vgnd}
C {devices/ipin.sym} -120 120 0 0 {name=p99 lab=clk}
C {devices/ipin.sym} -120 160 0 0 {name=p100 lab=saeb}
C {devices/ipin.sym} -120 200 0 0 {name=p101 lab=vbp}
C {devices/ipin.sym} -120 240 0 0 {name=p102 lab=vbn}
C {devices/opin.sym} 2510 120 0 0 {name=p103 lab=rclk}
C {rf_csstage.sym} 100 0 0 0 {name=xs0}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 180 40 0 1 {name=l2 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 140 0 1 {name=l6 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 420 0 0 0 {name=xs1}
C {devices/lab_pin.sym} 340 40 0 0 {name=l7 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 500 40 0 1 {name=l8 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 340 60 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 740 0 0 0 {name=xs2}
C {devices/lab_pin.sym} 660 40 0 0 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 820 40 0 1 {name=l14 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 660 60 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 80 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1060 0 0 0 {name=xs3}
C {devices/lab_pin.sym} 980 40 0 0 {name=l19 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l20 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 980 60 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 80 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l23 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1380 0 0 0 {name=xs4}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l25 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l26 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 -20 0 1 {name=l29 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l30 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1700 0 0 0 {name=xs5}
C {devices/lab_pin.sym} 1620 40 0 0 {name=l31 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l32 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l35 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {rf_csinv_n.sym} 2340 0 0 0 {name=xdum}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l43 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l44 sig_type=std_logic lab=tdum}
C {devices/lab_pin.sym} 2260 60 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2260 80 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2340 -20 0 1 {name=l47 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2340 140 0 1 {name=l48 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 100 400 0 0 {name=xb}
C {devices/lab_pin.sym} 140 400 0 1 {name=l49 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 60 400 0 0 {name=l50 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 100 360 0 1 {name=l51 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 440 0 1 {name=l52 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 380 400 0 0 {name=xg1}
C {devices/lab_pin.sym} 300 440 0 0 {name=l53 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 460 440 0 1 {name=l54 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 380 380 0 1 {name=l55 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 380 500 0 1 {name=l56 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 660 400 0 0 {name=xg2}
C {devices/lab_pin.sym} 580 440 0 0 {name=l57 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 740 440 0 1 {name=l58 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 660 380 0 1 {name=l59 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 660 500 0 1 {name=l60 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 940 400 0 0 {name=xi}
C {devices/lab_pin.sym} 980 400 0 1 {name=l61 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 900 400 0 0 {name=l62 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 940 360 0 1 {name=l63 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 940 440 0 1 {name=l64 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 1220 400 0 0 {name=xg3}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l65 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l66 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l67 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 1500 400 0 0 {name=xg4}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l69 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1500 380 0 1 {name=l71 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 500 0 1 {name=l72 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 120 700 0 1 {name=l73 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 160 820 0 1 {name=l74 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 160 960 0 1 {name=l75 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 160 1100 0 1 {name=l76 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l77 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 750 0 1 {name=l78 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 190 890 0 1 {name=l79 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 1030 0 1 {name=l80 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 1170 0 1 {name=l81 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 40 820 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l83 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 1170 0 0 {name=l84 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 420 700 0 1 {name=l85 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 800 0 1 {name=l86 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 490 750 0 1 {name=l87 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 340 750 0 0 {name=l88 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 700 0 1 {name=l89 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 720 800 0 1 {name=l90 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 790 750 0 1 {name=l91 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 640 750 0 0 {name=l92 sig_type=std_logic lab=saeb}
C {rf_invbig.sym} 1050 820 0 0 {name=xd}
C {devices/lab_pin.sym} 1090 820 0 1 {name=l93 sig_type=std_logic lab=rclk}
C {devices/lab_pin.sym} 1010 820 0 0 {name=l94 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 1050 780 0 1 {name=l95 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1050 860 0 1 {name=l96 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 100 750 0 0 {name=p1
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
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=p2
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
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=p3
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
C {sky130_fd_pr/nfet_01v8.sym} 100 890 0 0 {name=n1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1030 0 0 {name=n2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1170 0 0 {name=n3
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
