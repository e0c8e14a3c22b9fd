v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage latch
pull-ups weak so a write wins at sf_hot
reads are decoupled, so the pull-downs
need no beta ratio} 20 -170 0 0 0.3 0.3 {}
T {write access
2x the pull-up for write margin} 570 -130 0 0 0.3 0.3 {}
T {read port a
rbl_a falls for q=0, rblb_a for q=1
minimum stacks, 16 cells per bitline} 20 310 0 0 0.3 0.3 {}
T {read port b
rbl_b falls for q=0, rblb_b for q=1} 670 330 0 0 0.3 0.3 {}
N 120 -50 120 -30 {lab=vpwr}
N 120 30 120 70 {lab=q}
N 120 70 120 110 {lab=q}
N 120 70 160 70 {lab=q}
N 120 170 120 190 {lab=vgnd}
N 120 0 190 0 {lab=vpwr}
N 120 140 190 140 {lab=vgnd}
N 60 0 80 0 {lab=qb}
N 60 140 80 140 {lab=qb}
N 60 0 60 70 {lab=qb}
N 60 70 60 140 {lab=qb}
N 40 70 60 70 {lab=qb}
N 360 -50 360 -30 {lab=vpwr}
N 360 30 360 70 {lab=qb}
N 360 70 360 110 {lab=qb}
N 360 70 400 70 {lab=qb}
N 360 170 360 190 {lab=vgnd}
N 360 0 430 0 {lab=vpwr}
N 360 140 430 140 {lab=vgnd}
N 300 0 320 0 {lab=q}
N 300 140 320 140 {lab=q}
N 300 0 300 70 {lab=q}
N 300 70 300 140 {lab=q}
N 280 70 300 70 {lab=q}
N 680 -50 680 -30 {lab=wbl}
N 680 30 680 50 {lab=q}
N 680 0 750 0 {lab=vgnd}
N 600 0 640 0 {lab=wwl}
N 940 -50 940 -30 {lab=wblb}
N 940 30 940 50 {lab=qb}
N 940 0 1010 0 {lab=vgnd}
N 860 0 900 0 {lab=wwl}
N 150 410 150 430 {lab=rbl_a}
N 150 490 150 530 {lab=na1}
N 150 530 150 570 {lab=na1}
N 150 530 190 530 {lab=na1}
N 150 630 150 650 {lab=vgnd}
N 150 460 220 460 {lab=vgnd}
N 150 600 220 600 {lab=vgnd}
N 70 460 110 460 {lab=rwl_a}
N 70 600 110 600 {lab=qb}
N 440 410 440 430 {lab=rblb_a}
N 440 490 440 530 {lab=na2}
N 440 530 440 570 {lab=na2}
N 440 530 480 530 {lab=na2}
N 440 630 440 650 {lab=vgnd}
N 440 460 510 460 {lab=vgnd}
N 440 600 510 600 {lab=vgnd}
N 360 460 400 460 {lab=rwl_a}
N 360 600 400 600 {lab=q}
N 800 410 800 430 {lab=rbl_b}
N 800 490 800 530 {lab=nb1}
N 800 530 800 570 {lab=nb1}
N 800 530 840 530 {lab=nb1}
N 800 630 800 650 {lab=vgnd}
N 800 460 870 460 {lab=vgnd}
N 800 600 870 600 {lab=vgnd}
N 720 460 760 460 {lab=rwl_b}
N 720 600 760 600 {lab=qb}
N 1090 410 1090 430 {lab=rblb_b}
N 1090 490 1090 530 {lab=nb2}
N 1090 530 1090 570 {lab=nb2}
N 1090 530 1130 530 {lab=nb2}
N 1090 630 1090 650 {lab=vgnd}
N 1090 460 1160 460 {lab=vgnd}
N 1090 600 1160 600 {lab=vgnd}
N 1010 460 1050 460 {lab=rwl_b}
N 1010 600 1050 600 {lab=q}
C {devices/iopin.sym} -50 0 0 1 {name=p49 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p50 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p51 lab=wwl}
C {devices/ipin.sym} -50 160 0 0 {name=p52 lab=rwl_a}
C {devices/ipin.sym} -50 200 0 0 {name=p53 lab=rwl_b}
C {devices/iopin.sym} 1250 120 0 0 {name=p54 lab=wbl}
C {devices/iopin.sym} 1250 160 0 0 {name=p55 lab=wblb}
C {devices/iopin.sym} 1250 200 0 0 {name=p56 lab=rbl_a}
C {devices/iopin.sym} 1250 240 0 0 {name=p57 lab=rblb_a}
C {devices/iopin.sym} 1250 280 0 0 {name=p58 lab=rbl_b}
C {devices/iopin.sym} 1250 320 0 0 {name=p59 lab=rblb_b}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 160 70 0 1 {name=l2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 190 0 1 {name=l3 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 190 0 0 1 {name=l4 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 190 140 0 1 {name=l5 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 40 70 0 0 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 70 0 1 {name=l8 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 360 190 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 430 0 0 1 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 430 140 0 1 {name=l11 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 280 70 0 0 {name=l12 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l13 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 680 50 0 1 {name=l14 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 750 0 0 1 {name=l15 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l16 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l17 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 940 50 0 1 {name=l18 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l19 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l20 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 150 410 0 1 {name=l21 sig_type=std_logic lab=rbl_a}
C {devices/lab_pin.sym} 190 530 0 1 {name=l22 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 150 650 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 220 460 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 70 460 0 0 {name=l26 sig_type=std_logic lab=rwl_a}
C {devices/lab_pin.sym} 70 600 0 0 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 410 0 1 {name=l28 sig_type=std_logic lab=rblb_a}
C {devices/lab_pin.sym} 480 530 0 1 {name=l29 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 440 650 0 1 {name=l30 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 510 460 0 1 {name=l31 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 510 600 0 1 {name=l32 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 360 460 0 0 {name=l33 sig_type=std_logic lab=rwl_a}
C {devices/lab_pin.sym} 360 600 0 0 {name=l34 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 800 410 0 1 {name=l35 sig_type=std_logic lab=rbl_b}
C {devices/lab_pin.sym} 840 530 0 1 {name=l36 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 800 650 0 1 {name=l37 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 870 460 0 1 {name=l38 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 870 600 0 1 {name=l39 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 720 460 0 0 {name=l40 sig_type=std_logic lab=rwl_b}
C {devices/lab_pin.sym} 720 600 0 0 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1090 410 0 1 {name=l42 sig_type=std_logic lab=rblb_b}
C {devices/lab_pin.sym} 1130 530 0 1 {name=l43 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1090 650 0 1 {name=l44 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1160 460 0 1 {name=l45 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l46 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1010 460 0 0 {name=l47 sig_type=std_logic lab=rwl_b}
C {devices/lab_pin.sym} 1010 600 0 0 {name=l48 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=pu1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=pd1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=pu2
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
C {sky130_fd_pr/nfet_01v8.sym} 340 140 0 0 {name=pd2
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
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=ax1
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
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=ax2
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
C {sky130_fd_pr/nfet_01v8.sym} 130 460 0 0 {name=ra1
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
C {sky130_fd_pr/nfet_01v8.sym} 130 600 0 0 {name=rd1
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
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=ra2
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
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=rd2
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
C {sky130_fd_pr/nfet_01v8.sym} 780 460 0 0 {name=rb1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=rb3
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
C {sky130_fd_pr/nfet_01v8.sym} 1070 460 0 0 {name=rb2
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
C {sky130_fd_pr/nfet_01v8.sym} 1070 600 0 0 {name=rb4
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
