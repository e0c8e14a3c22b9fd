v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 80 60 80 {}
L 4 -60 0 -60 80 {}
L 4 60 0 60 80 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 40 80 40 {}
L 4 0 -20 0 0 {}
L 4 0 80 0 100 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in sim_pinnumber=1}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in sim_pinnumber=2}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out sim_pinnumber=3}
B 5 -2.5 -22.5 2.5 -17.5 {name=vpwr dir=inout sim_pinnumber=4}
B 5 -2.5 97.5 2.5 102.5 {name=vgnd dir=inout sim_pinnumber=5}
T {in} -55 40 0 0 0.2 0.2 {vcenter=true}
T {vbp} -55 60 0 0 0.2 0.2 {vcenter=true}
T {out} 55 40 0 1 0.2 0.2 {vcenter=true}
T {vpwr} 5 5 0 0 0.2 0.2 {}
T {vgnd} 5 63 0 0 0.2 0.2 {}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
