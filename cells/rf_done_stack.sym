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
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 20 80 20 {}
L 4 0 80 0 100 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outp dir=in sim_pinnumber=1}
B 5 -82.5 37.5 -77.5 42.5 {name=outn dir=in sim_pinnumber=2}
B 5 77.5 17.5 82.5 22.5 {name=done dir=inout sim_pinnumber=3}
B 5 -2.5 97.5 2.5 102.5 {name=vgnd dir=inout sim_pinnumber=4}
T {outp} -55 20 0 0 0.2 0.2 {vcenter=true}
T {outn} -55 40 0 0 0.2 0.2 {vcenter=true}
T {done} 55 20 0 1 0.2 0.2 {vcenter=true}
T {vgnd} 5 63 0 0 0.2 0.2 {}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
