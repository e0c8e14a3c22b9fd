v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outp and outn each drive one inverter and the other side's gate,
so their loads are equal whatever bit is stored
small inverters and gates, as every gate here loads the amplifier} 20 -190 0 0 0.3 0.3 {}
T {dn and dnb overpower the cross-coupled pair
k2 drives the pin} 620 230 0 0 0.3 0.3 {}
T {gn and gnb let a side pull only while the other
output is still high, so the word holds when
both outputs fall together
they sit next to vgnd, where their channels
do not see the stored bit} 620 560 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l2 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 140 30 0 0 {name=l3 sig_type=std_logic lab=obp}
C {devices/lab_pin.sym} 140 0 0 0 {name=l4 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=ibp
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
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=obp}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=inp
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l10 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=ibn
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
C {devices/lab_pin.sym} 1000 0 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l14 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l15 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=inn
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 100 400 0 1 {name=l17 sig_type=std_logic lab=obp}
C {devices/lab_pin.sym} 140 370 0 0 {name=l18 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 140 430 0 0 {name=l19 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 140 400 0 0 {name=l20 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=dn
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
C {devices/lab_pin.sym} 400 400 0 1 {name=l21 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 440 370 0 0 {name=l22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 430 0 0 {name=l23 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 440 400 0 0 {name=l24 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=dnb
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
C {devices/lab_pin.sym} 700 400 0 1 {name=l25 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 370 0 0 {name=l26 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 430 0 0 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 400 0 0 {name=l28 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=k1p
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
C {devices/lab_pin.sym} 1000 400 0 1 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l30 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l31 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l32 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 400 0 0 {name=k1n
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
C {devices/lab_pin.sym} 100 800 0 1 {name=l33 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 140 770 0 0 {name=l34 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 140 830 0 0 {name=l35 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 140 800 0 0 {name=l36 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 120 800 0 0 {name=k2p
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
C {devices/lab_pin.sym} 400 800 0 1 {name=l37 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 770 0 0 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 830 0 0 {name=l39 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 440 800 0 0 {name=l40 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=k2n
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
C {devices/iopin.sym} -250 0 0 1 {name=p26 lab=vpwr}
C {devices/iopin.sym} -250 40 0 1 {name=p27 lab=vgnd}
C {devices/ipin.sym} -250 120 0 0 {name=p28 lab=outp}
C {devices/ipin.sym} -250 160 0 0 {name=p29 lab=outn}
C {devices/opin.sym} -150 200 0 0 {name=p30 lab=q}
C {devices/lab_pin.sym} 140 570 0 0 {name=l41 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 100 600 0 1 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 140 630 0 0 {name=l43 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 140 600 0 0 {name=l44 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=gn
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 440 570 0 0 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 400 600 0 1 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 630 0 0 {name=l47 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 440 600 0 0 {name=l48 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=gnb
L=0.15
W=1.5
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
