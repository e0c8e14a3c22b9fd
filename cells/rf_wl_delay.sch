v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of the line's path to its tree output at code 0,
with one stage more, so that the wordline
follows D0 and T0 sits near code 3} -60 -300 0 0 0.3 0.3 {}
T {idle gates load u and x as in the tree} 1000 -150 0 0 0.3 0.3 {}
T {rclk = x and clk and saeb
saeb ends the wordline at sense enable} 1900 -150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=saeb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} 3400 200 0 0 {name=p6 lab=rclk}
C {rf_csstage.sym} 100 0 0 0 {name=xs0}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 40 0 1 {name=l3 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 100 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {rf_csinv_n.sym} 400 0 0 0 {name=xdum}
C {devices/lab_pin.sym} 320 40 0 0 {name=l6 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 480 40 0 1 {name=l7 sig_type=std_logic lab=tdum}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 80 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 700 0 0 0 {name=xb}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 700 40 0 1 {name=l13 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 1000 0 0 0 {name=xg1}
C {devices/lab_pin.sym} 920 40 0 0 {name=l14 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l15 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l16 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l17 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1000 200 0 0 {name=xu0}
C {devices/lab_pin.sym} 920 240 0 0 {name=l18 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l19 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l20 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 240 0 1 {name=l21 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l22 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1000 400 0 0 {name=xu1}
C {devices/lab_pin.sym} 920 440 0 0 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 460 0 0 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 480 0 0 {name=l26 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 440 0 1 {name=l27 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l28 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l29 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1000 600 0 0 {name=xu2}
C {devices/lab_pin.sym} 920 640 0 0 {name=l30 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 660 0 0 {name=l31 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 920 680 0 0 {name=l32 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l33 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l34 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l35 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 1300 0 0 0 {name=xi}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l36 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l37 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l38 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l39 sig_type=std_logic lab=vgnd}
C {rf_tgon.sym} 1600 0 0 0 {name=xg2}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l40 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1680 40 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l42 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l43 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1600 200 0 0 {name=xx0}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l45 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l46 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1680 240 0 1 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l48 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l49 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1600 400 0 0 {name=xx1}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l50 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l51 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l52 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 380 0 1 {name=l54 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 520 0 1 {name=l55 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1600 600 0 0 {name=xx2}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l56 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l57 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l58 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1680 640 0 1 {name=l59 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 580 0 1 {name=l60 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l61 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=p1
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
C {devices/lab_pin.sym} 1980 100 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l63 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l64 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l65 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=p2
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
C {devices/lab_pin.sym} 2180 100 0 0 {name=l66 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l67 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l68 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l69 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=p3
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
C {devices/lab_pin.sym} 2380 100 0 0 {name=l70 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l71 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l72 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l73 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=n1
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l75 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l76 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l77 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=n2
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
C {devices/lab_pin.sym} 1980 500 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l79 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l80 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l81 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=n3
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
C {devices/lab_pin.sym} 1980 700 0 0 {name=l82 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l84 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l85 sig_type=std_logic lab=vgnd}
C {rf_invbig.sym} 2700 100 0 0 {name=xd}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l86 sig_type=std_logic lab=rclk}
C {devices/lab_pin.sym} 2660 100 0 0 {name=l87 sig_type=std_logic lab=rclkb}
C {devices/lab_pin.sym} 2700 60 0 1 {name=l88 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2700 140 0 1 {name=l89 sig_type=std_logic lab=vgnd}
