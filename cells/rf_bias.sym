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
L 4 -60 60 60 60 {}
L 4 -60 0 -60 60 {}
L 4 60 0 60 60 {}
L 4 60 40 80 40 {}
L 4 0 -20 0 0 {}
L 4 0 60 0 80 {}
B 5 77.5 37.5 82.5 42.5 {name=vbp dir=out sim_pinnumber=1}
B 5 -2.5 -22.5 2.5 -17.5 {name=vpwr dir=inout sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=vgnd dir=inout sim_pinnumber=3}
T {vbp} 55 40 0 1 0.2 0.2 {vcenter=true}
T {vpwr} 5 5 0 0 0.2 0.2 {}
T {vgnd} 5 43 0 0 0.2 0.2 {}
T {@symname} -60 90 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
