v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset
output pair at L 0.3, its
mismatch sets when each side
lets go of the output
0.6 wide, which still precharges
in a fraction of the low phase,
to keep the sae load down} 20 -190 0 0 0.3 0.3 {}
T {strongarm latch
input pair 4/0.5, as short
kit devices mismatch badly
cross-coupled nmos 2.5/0.3, its
offset is barely divided down
with inputs near vpwr
tail sets the regeneration current
both trimmed from 3 and 4 um to pay
for the low-Vt pfets' energy} 1120 -230 0 0 0.3 0.3 {}
T {latch pfets low-Vt 1.5/0.35: with standard
pfets both latch devices sit below threshold
at the metastable point at 1.62 V, -40 C} 1620 -190 0 0 0.3 0.3 {}
T {dummies of the drawn input pair row, gates on vgnd
dl and dr at its ends, dcl and dcr in its middle,
whose strip between them is vgnd
their x1 and x2 strips are the fingers' own,
so ad and pd are counted on i1 and i2} 1780 420 0 0 0.3 0.3 {}
N 130 -50 130 -30 {lab=vpwr}
N 130 30 130 50 {lab=outn}
N 130 0 200 0 {lab=vpwr}
N 50 0 90 0 {lab=sae}
N 390 -50 390 -30 {lab=vpwr}
N 390 30 390 50 {lab=x1}
N 390 0 460 0 {lab=vpwr}
N 310 0 350 0 {lab=sae}
N 650 -50 650 -30 {lab=vpwr}
N 650 30 650 50 {lab=x2}
N 650 0 720 0 {lab=vpwr}
N 570 0 610 0 {lab=sae}
N 910 -50 910 -30 {lab=vpwr}
N 910 30 910 50 {lab=outp}
N 910 0 980 0 {lab=vpwr}
N 830 0 870 0 {lab=sae}
N 1240 -50 1240 -30 {lab=vpwr}
N 1240 30 1240 70 {lab=outn}
N 1240 70 1240 110 {lab=outn}
N 1240 70 1280 70 {lab=outn}
N 1240 170 1240 210 {lab=x1}
N 1240 210 1240 250 {lab=x1}
N 1240 210 1280 210 {lab=x1}
N 1240 310 1240 350 {lab=tail}
N 1240 350 1240 390 {lab=tail}
N 1240 350 1280 350 {lab=tail}
N 1240 450 1240 470 {lab=vgnd}
N 1240 0 1310 0 {lab=vpwr}
N 1240 140 1310 140 {lab=vgnd}
N 1240 280 1310 280 {lab=vgnd}
N 1240 420 1310 420 {lab=vgnd}
N 1180 0 1200 0 {lab=outp}
N 1180 140 1200 140 {lab=outp}
N 1180 0 1180 70 {lab=outp}
N 1180 70 1180 140 {lab=outp}
N 1160 70 1180 70 {lab=outp}
N 1160 280 1200 280 {lab=in}
N 1160 420 1200 420 {lab=sae}
N 1510 -50 1510 -30 {lab=vpwr}
N 1510 30 1510 70 {lab=outp}
N 1510 70 1510 110 {lab=outp}
N 1510 70 1550 70 {lab=outp}
N 1510 170 1510 210 {lab=x2}
N 1510 210 1510 250 {lab=x2}
N 1510 210 1550 210 {lab=x2}
N 1510 310 1510 330 {lab=tail}
N 1510 0 1580 0 {lab=vpwr}
N 1510 140 1580 140 {lab=vgnd}
N 1510 280 1580 280 {lab=vgnd}
N 1450 0 1470 0 {lab=outn}
N 1450 140 1470 140 {lab=outn}
N 1450 0 1450 70 {lab=outn}
N 1450 70 1450 140 {lab=outn}
N 1430 70 1450 70 {lab=outn}
N 1430 280 1470 280 {lab=inb}
C {devices/iopin.sym} -50 0 0 1 {name=p38 lab=vpwr}
C {devices/iopin.sym} -50 40 0 1 {name=p39 lab=vgnd}
C {devices/ipin.sym} -50 120 0 0 {name=p40 lab=in}
C {devices/ipin.sym} -50 160 0 0 {name=p41 lab=inb}
C {devices/ipin.sym} -50 200 0 0 {name=p42 lab=sae}
C {devices/opin.sym} 1670 120 0 0 {name=p43 lab=outp}
C {devices/opin.sym} 1670 160 0 0 {name=p44 lab=outn}
C {devices/lab_pin.sym} 130 -50 0 1 {name=l1 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 130 50 0 1 {name=l2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 0 0 1 {name=l3 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 390 50 0 1 {name=l6 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 460 0 0 1 {name=l7 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 310 0 0 0 {name=l8 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l9 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 650 50 0 1 {name=l10 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 570 0 0 0 {name=l12 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 910 -50 0 1 {name=l13 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 910 50 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 830 0 0 0 {name=l16 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1240 -50 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l21 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1310 0 0 1 {name=l22 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1310 140 0 1 {name=l23 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1310 280 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1310 420 0 1 {name=l25 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1160 280 0 0 {name=l27 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l28 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1510 -50 0 1 {name=l29 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1550 70 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1550 210 0 1 {name=l31 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1510 330 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l33 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l34 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l35 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1430 70 0 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1430 280 0 0 {name=l37 sig_type=std_logic lab=inb}
C {sky130_fd_pr/nfet_01v8.sym} 1220 420 0 0 {name=tail
L=0.15
W=3.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=i1
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1490 280 0 0 {name=i2
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 140 0 0 {name=n1
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 1490 140 0 0 {name=n2
L=0.3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 0 0 0 {name=p1
L=0.35
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1490 0 0 0 {name=p2
L=0.35
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 110 0 0 0 {name=r1
L=0.3
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 890 0 0 0 {name=r2
L=0.3
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 370 0 0 0 {name=r3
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
C {sky130_fd_pr/pfet_01v8.sym} 630 0 0 0 {name=r4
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
C {devices/lab_pin.sym} 1820 570 0 1 {name=l45 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l46 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l47 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l48 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=dl
L=0.5
W=2
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l49 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l50 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l51 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l52 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=dcl
L=0.5
W=2
nf=1
mult=1
ad=0
pd=0
as=0.29
ps=0.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l57 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l58 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l59 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l60 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=dcr
L=0.5
W=2
nf=1
mult=1
ad=0
pd=0
as=0.29
ps=0.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l53 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l54 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l55 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l56 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=dr
L=0.5
W=2
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
